* mirror_pmos on sky130A, written by nyatile.cells.spice
.subckt mirror_pmos ref out s b
XDL0 s s s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XMO1 out ref s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XMO2 out ref s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XMR1 ref ref s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XMR2 ref ref s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XDR0 s s s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
.ends mirror_pmos
