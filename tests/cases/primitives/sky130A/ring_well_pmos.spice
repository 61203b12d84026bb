* ring_well_pmos on sky130A, written by nyatile.cells.spice
.subckt ring_well_pmos d g s b
XDL0 s s s b sky130_fd_pr__pfet_01v8 w=1 l=0.15
XM1 d g s b sky130_fd_pr__pfet_01v8 w=1 l=0.15
XM2 d g s b sky130_fd_pr__pfet_01v8 w=1 l=0.15
XM3 d g s b sky130_fd_pr__pfet_01v8 w=1 l=0.15
XM4 d g s b sky130_fd_pr__pfet_01v8 w=1 l=0.15
XDR0 s s s b sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends ring_well_pmos
