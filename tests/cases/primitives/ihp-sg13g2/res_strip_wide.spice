* res_strip_wide on ihp-sg13g2, written by nyatile.cells.spice
.subckt res_strip_wide t0 t1 t2 t3 t4 t5 t6 t7 t8 b
XDL0 b b b rppd w=1u l=2u
XDL1 b b b rppd w=1u l=2u
XR1 t0 t1 b rppd w=1u l=2u
XR2 t1 t2 b rppd w=1u l=2u
XR3 t2 t3 b rppd w=1u l=2u
XR4 t3 t4 b rppd w=1u l=2u
XR5 t4 t5 b rppd w=1u l=2u
XR6 t5 t6 b rppd w=1u l=2u
XR7 t6 t7 b rppd w=1u l=2u
XR8 t7 t8 b rppd w=1u l=2u
XDR0 b b b rppd w=1u l=2u
XDR1 b b b rppd w=1u l=2u
.ends res_strip_wide
