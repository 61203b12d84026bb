* mirror_pmos on ihp-sg13g2, written by nyatile.cells.spice
.subckt mirror_pmos ref out s b
XDL0 s s s b sg13_lv_pmos w=2u l=0.5u
XMO1 out ref s b sg13_lv_pmos w=2u l=0.5u
XMO2 out ref s b sg13_lv_pmos w=2u l=0.5u
XMR1 ref ref s b sg13_lv_pmos w=2u l=0.5u
XMR2 ref ref s b sg13_lv_pmos w=2u l=0.5u
XDR0 s s s b sg13_lv_pmos w=2u l=0.5u
.ends mirror_pmos
