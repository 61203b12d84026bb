* cc_pair_nmos on sky130A, written by nyatile.cells.spice
.subckt cc_pair_nmos da db ga gb s b
XDL0 s s s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XMA1 da ga s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XMA2 da ga s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XMB1 db gb s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XMB2 db gb s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XMB3 db gb s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XMB4 db gb s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XMA3 da ga s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XMA4 da ga s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XDR0 s s s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends cc_pair_nmos
