* res_strip_unit on sky130A, written by nyatile.cells.spice
.subckt res_strip_unit t0 t1 t2 t3 t4 b
XDL0 b b b sky130_fd_pr__res_high_po_5p73 l=0.51
XR1 t0 t1 b sky130_fd_pr__res_high_po_5p73 l=0.51
XR2 t1 t2 b sky130_fd_pr__res_high_po_5p73 l=0.51
XR3 t2 t3 b sky130_fd_pr__res_high_po_5p73 l=0.51
XR4 t3 t4 b sky130_fd_pr__res_high_po_5p73 l=0.51
XDR0 b b b sky130_fd_pr__res_high_po_5p73 l=0.51
.ends res_strip_unit
