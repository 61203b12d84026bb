* mos_array_nmos_long on sky130A, written by nyatile.cells.spice
.subckt mos_array_nmos_long d g s b
XDL0 s s s b sky130_fd_pr__nfet_01v8 w=5 l=2
XDL1 s s s b sky130_fd_pr__nfet_01v8 w=5 l=2
XM1 d g s b sky130_fd_pr__nfet_01v8 w=5 l=2
XM2 d g s b sky130_fd_pr__nfet_01v8 w=5 l=2
XM3 d g s b sky130_fd_pr__nfet_01v8 w=5 l=2
XM4 d g s b sky130_fd_pr__nfet_01v8 w=5 l=2
XM5 d g s b sky130_fd_pr__nfet_01v8 w=5 l=2
XM6 d g s b sky130_fd_pr__nfet_01v8 w=5 l=2
XDR0 s s s b sky130_fd_pr__nfet_01v8 w=5 l=2
XDR1 s s s b sky130_fd_pr__nfet_01v8 w=5 l=2
.ends mos_array_nmos_long
