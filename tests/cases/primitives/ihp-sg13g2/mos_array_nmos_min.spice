* mos_array_nmos_min on ihp-sg13g2, written by nyatile.cells.spice
.subckt mos_array_nmos_min d g s b
XDL0 s s s b sg13_lv_nmos w=0.3u l=0.15u
XM1 d g s b sg13_lv_nmos w=0.3u l=0.15u
XM2 d g s b sg13_lv_nmos w=0.3u l=0.15u
XDR0 s s s b sg13_lv_nmos w=0.3u l=0.15u
.ends mos_array_nmos_min
