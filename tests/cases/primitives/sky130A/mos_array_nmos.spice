* mos_array_nmos on sky130A, written by nyatile.cells.spice
.subckt mos_array_nmos d g s b
XDL0 s s s b sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM2 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM3 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM4 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15
XDR0 s s s b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends mos_array_nmos
