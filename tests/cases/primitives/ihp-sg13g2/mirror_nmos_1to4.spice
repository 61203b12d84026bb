* mirror_nmos_1to4 on ihp-sg13g2, written by nyatile.cells.spice
.subckt mirror_nmos_1to4 ref out s b
XDL0 s s s b sg13_lv_nmos w=1u l=1u
XMO1 out ref s b sg13_lv_nmos w=1u l=1u
XMO2 out ref s b sg13_lv_nmos w=1u l=1u
XMO3 out ref s b sg13_lv_nmos w=1u l=1u
XMO4 out ref s b sg13_lv_nmos w=1u l=1u
XMR1 ref ref s b sg13_lv_nmos w=1u l=1u
XMR2 ref ref s b sg13_lv_nmos w=1u l=1u
XMO5 out ref s b sg13_lv_nmos w=1u l=1u
XMO6 out ref s b sg13_lv_nmos w=1u l=1u
XMO7 out ref s b sg13_lv_nmos w=1u l=1u
XMO8 out ref s b sg13_lv_nmos w=1u l=1u
XMO9 out ref s b sg13_lv_nmos w=1u l=1u
XMO10 out ref s b sg13_lv_nmos w=1u l=1u
XMO11 out ref s b sg13_lv_nmos w=1u l=1u
XMO12 out ref s b sg13_lv_nmos w=1u l=1u
XMR3 ref ref s b sg13_lv_nmos w=1u l=1u
XMR4 ref ref s b sg13_lv_nmos w=1u l=1u
XMO13 out ref s b sg13_lv_nmos w=1u l=1u
XMO14 out ref s b sg13_lv_nmos w=1u l=1u
XMO15 out ref s b sg13_lv_nmos w=1u l=1u
XMO16 out ref s b sg13_lv_nmos w=1u l=1u
XDR0 s s s b sg13_lv_nmos w=1u l=1u
.ends mirror_nmos_1to4
