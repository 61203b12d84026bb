* cc_pair_2d_nmos on sky130A, written by nyatile.cells.spice
.subckt cc_pair_2d_nmos da db ga gb s b
XDB0 s s s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XDB1 s s s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XDB2 s s s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XDB3 s s s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XDB4 s s s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XDB5 s s s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XDL00 s s s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XMA1 da ga s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XMA2 da ga s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XMB1 db gb s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XMB2 db gb s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XDR00 s s s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XDL10 s s s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XMB3 db gb s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XMB4 db gb s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XMA3 da ga s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XMA4 da ga s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XDR10 s s s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XDT0 s s s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XDT1 s s s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XDT2 s s s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XDT3 s s s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XDT4 s s s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
XDT5 s s s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends cc_pair_2d_nmos
