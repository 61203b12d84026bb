* mirror_nmos_1to4 on sky130A, written by nyatile.cells.spice
.subckt mirror_nmos_1to4 ref out s b
XDL0 s s s b sky130_fd_pr__nfet_01v8 w=1 l=1
XMO1 out ref s b sky130_fd_pr__nfet_01v8 w=1 l=1
XMO2 out ref s b sky130_fd_pr__nfet_01v8 w=1 l=1
XMO3 out ref s b sky130_fd_pr__nfet_01v8 w=1 l=1
XMO4 out ref s b sky130_fd_pr__nfet_01v8 w=1 l=1
XMR1 ref ref s b sky130_fd_pr__nfet_01v8 w=1 l=1
XMR2 ref ref s b sky130_fd_pr__nfet_01v8 w=1 l=1
XMO5 out ref s b sky130_fd_pr__nfet_01v8 w=1 l=1
XMO6 out ref s b sky130_fd_pr__nfet_01v8 w=1 l=1
XMO7 out ref s b sky130_fd_pr__nfet_01v8 w=1 l=1
XMO8 out ref s b sky130_fd_pr__nfet_01v8 w=1 l=1
XMO9 out ref s b sky130_fd_pr__nfet_01v8 w=1 l=1
XMO10 out ref s b sky130_fd_pr__nfet_01v8 w=1 l=1
XMO11 out ref s b sky130_fd_pr__nfet_01v8 w=1 l=1
XMO12 out ref s b sky130_fd_pr__nfet_01v8 w=1 l=1
XMR3 ref ref s b sky130_fd_pr__nfet_01v8 w=1 l=1
XMR4 ref ref s b sky130_fd_pr__nfet_01v8 w=1 l=1
XMO13 out ref s b sky130_fd_pr__nfet_01v8 w=1 l=1
XMO14 out ref s b sky130_fd_pr__nfet_01v8 w=1 l=1
XMO15 out ref s b sky130_fd_pr__nfet_01v8 w=1 l=1
XMO16 out ref s b sky130_fd_pr__nfet_01v8 w=1 l=1
XDR0 s s s b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends mirror_nmos_1to4
