* mos_array_nmos_long on ihp-sg13g2, written by nyatile.cells.spice
.subckt mos_array_nmos_long d g s b
XDL0 s s s b sg13_lv_nmos w=5u l=2u
XDL1 s s s b sg13_lv_nmos w=5u l=2u
XM1 d g s b sg13_lv_nmos w=5u l=2u
XM2 d g s b sg13_lv_nmos w=5u l=2u
XM3 d g s b sg13_lv_nmos w=5u l=2u
XM4 d g s b sg13_lv_nmos w=5u l=2u
XM5 d g s b sg13_lv_nmos w=5u l=2u
XM6 d g s b sg13_lv_nmos w=5u l=2u
XDR0 s s s b sg13_lv_nmos w=5u l=2u
XDR1 s s s b sg13_lv_nmos w=5u l=2u
.ends mos_array_nmos_long
