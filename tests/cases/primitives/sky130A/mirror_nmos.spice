* mirror_nmos on sky130A, written by nyatile.cells.spice
.subckt mirror_nmos ref out s b
XDL0 s s s b sky130_fd_pr__nfet_01v8 w=1 l=1
XMO1 out ref s b sky130_fd_pr__nfet_01v8 w=1 l=1
XMO2 out ref s b sky130_fd_pr__nfet_01v8 w=1 l=1
XMR1 ref ref s b sky130_fd_pr__nfet_01v8 w=1 l=1
XMR2 ref ref s b sky130_fd_pr__nfet_01v8 w=1 l=1
XMO3 out ref s b sky130_fd_pr__nfet_01v8 w=1 l=1
XMO4 out ref s b sky130_fd_pr__nfet_01v8 w=1 l=1
XDR0 s s s b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends mirror_nmos
