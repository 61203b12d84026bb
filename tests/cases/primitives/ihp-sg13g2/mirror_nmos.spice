* mirror_nmos on ihp-sg13g2, written by nyatile.cells.spice
.subckt mirror_nmos ref out s b
XDL0 s s s b sg13_lv_nmos w=1u l=1u
XMO1 out ref s b sg13_lv_nmos w=1u l=1u
XMO2 out ref s b sg13_lv_nmos w=1u l=1u
XMR1 ref ref s b sg13_lv_nmos w=1u l=1u
XMR2 ref ref s b sg13_lv_nmos w=1u l=1u
XMO3 out ref s b sg13_lv_nmos w=1u l=1u
XMO4 out ref s b sg13_lv_nmos w=1u l=1u
XDR0 s s s b sg13_lv_nmos w=1u l=1u
.ends mirror_nmos
