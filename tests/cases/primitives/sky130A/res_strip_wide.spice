* res_strip_wide on sky130A, written by nyatile.cells.spice
.subckt res_strip_wide t0 t1 t2 t3 t4 t5 t6 t7 t8 b
XDL0 b b b sky130_fd_pr__res_high_po_2p85 l=2
XDL1 b b b sky130_fd_pr__res_high_po_2p85 l=2
XR1 t0 t1 b sky130_fd_pr__res_high_po_2p85 l=2
XR2 t1 t2 b sky130_fd_pr__res_high_po_2p85 l=2
XR3 t2 t3 b sky130_fd_pr__res_high_po_2p85 l=2
XR4 t3 t4 b sky130_fd_pr__res_high_po_2p85 l=2
XR5 t4 t5 b sky130_fd_pr__res_high_po_2p85 l=2
XR6 t5 t6 b sky130_fd_pr__res_high_po_2p85 l=2
XR7 t6 t7 b sky130_fd_pr__res_high_po_2p85 l=2
XR8 t7 t8 b sky130_fd_pr__res_high_po_2p85 l=2
XDR0 b b b sky130_fd_pr__res_high_po_2p85 l=2
XDR1 b b b sky130_fd_pr__res_high_po_2p85 l=2
.ends res_strip_wide
