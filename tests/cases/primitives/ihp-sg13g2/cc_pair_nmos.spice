* cc_pair_nmos on ihp-sg13g2, written by nyatile.cells.spice
.subckt cc_pair_nmos da db ga gb s b
XDL0 s s s b sg13_lv_nmos w=1u l=0.5u
XMA1 da ga s b sg13_lv_nmos w=1u l=0.5u
XMA2 da ga s b sg13_lv_nmos w=1u l=0.5u
XMB1 db gb s b sg13_lv_nmos w=1u l=0.5u
XMB2 db gb s b sg13_lv_nmos w=1u l=0.5u
XMB3 db gb s b sg13_lv_nmos w=1u l=0.5u
XMB4 db gb s b sg13_lv_nmos w=1u l=0.5u
XMA3 da ga s b sg13_lv_nmos w=1u l=0.5u
XMA4 da ga s b sg13_lv_nmos w=1u l=0.5u
XDR0 s s s b sg13_lv_nmos w=1u l=0.5u
.ends cc_pair_nmos
