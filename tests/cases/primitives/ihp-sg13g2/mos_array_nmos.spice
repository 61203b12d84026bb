* mos_array_nmos on ihp-sg13g2, written by nyatile.cells.spice
.subckt mos_array_nmos d g s b
XDL0 s s s b sg13_lv_nmos w=1u l=0.15u
XM1 d g s b sg13_lv_nmos w=1u l=0.15u
XM2 d g s b sg13_lv_nmos w=1u l=0.15u
XM3 d g s b sg13_lv_nmos w=1u l=0.15u
XM4 d g s b sg13_lv_nmos w=1u l=0.15u
XDR0 s s s b sg13_lv_nmos w=1u l=0.15u
.ends mos_array_nmos
