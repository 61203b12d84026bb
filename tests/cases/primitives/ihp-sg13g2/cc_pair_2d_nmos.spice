* cc_pair_2d_nmos on ihp-sg13g2, written by nyatile.cells.spice
.subckt cc_pair_2d_nmos da db ga gb s b
XDB0 s s s b sg13_lv_nmos w=1u l=0.5u
XDB1 s s s b sg13_lv_nmos w=1u l=0.5u
XDB2 s s s b sg13_lv_nmos w=1u l=0.5u
XDB3 s s s b sg13_lv_nmos w=1u l=0.5u
XDB4 s s s b sg13_lv_nmos w=1u l=0.5u
XDB5 s s s b sg13_lv_nmos w=1u l=0.5u
XDL00 s s s b sg13_lv_nmos w=1u l=0.5u
XMA1 da ga s b sg13_lv_nmos w=1u l=0.5u
XMA2 da ga s b sg13_lv_nmos w=1u l=0.5u
XMB1 db gb s b sg13_lv_nmos w=1u l=0.5u
XMB2 db gb s b sg13_lv_nmos w=1u l=0.5u
XDR00 s s s b sg13_lv_nmos w=1u l=0.5u
XDL10 s s s b sg13_lv_nmos w=1u l=0.5u
XMB3 db gb s b sg13_lv_nmos w=1u l=0.5u
XMB4 db gb s b sg13_lv_nmos w=1u l=0.5u
XMA3 da ga s b sg13_lv_nmos w=1u l=0.5u
XMA4 da ga s b sg13_lv_nmos w=1u l=0.5u
XDR10 s s s b sg13_lv_nmos w=1u l=0.5u
XDT0 s s s b sg13_lv_nmos w=1u l=0.5u
XDT1 s s s b sg13_lv_nmos w=1u l=0.5u
XDT2 s s s b sg13_lv_nmos w=1u l=0.5u
XDT3 s s s b sg13_lv_nmos w=1u l=0.5u
XDT4 s s s b sg13_lv_nmos w=1u l=0.5u
XDT5 s s s b sg13_lv_nmos w=1u l=0.5u
.ends cc_pair_2d_nmos
