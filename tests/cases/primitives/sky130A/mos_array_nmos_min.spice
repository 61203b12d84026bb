* mos_array_nmos_min on sky130A, written by nyatile.cells.spice
.subckt mos_array_nmos_min d g s b
XDL0 s s s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDR0 s s s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends mos_array_nmos_min
