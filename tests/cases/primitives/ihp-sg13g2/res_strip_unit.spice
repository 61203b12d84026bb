* res_strip_unit on ihp-sg13g2, written by nyatile.cells.spice
.subckt res_strip_unit t0 t1 t2 t3 t4 b
XDL0 b b b rppd w=2u l=0.5u
XR1 t0 t1 b rppd w=2u l=0.5u
XR2 t1 t2 b rppd w=2u l=0.5u
XR3 t2 t3 b rppd w=2u l=0.5u
XR4 t3 t4 b rppd w=2u l=0.5u
XDR0 b b b rppd w=2u l=0.5u
.ends res_strip_unit
