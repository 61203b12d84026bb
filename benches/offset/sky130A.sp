* comparator offset on sky130A, written by nyatile.comparator.decks
.options klu
.param vcm=1.17 ibias=7.5e-06
vdd vdda 0 {vdd}
ib vdda bias {ibias}
xbias bias 0 bias_reference
vip sp 0 dc 1.3575
vim sn 0 dc 0.9825
rip sp vinp 50
rim sn vinn 50
vclk clk 0 dc 0 pulse(0 {vdd} 0.5n 50p 50p 4.95n 10n)
vvss_read vss_read 0 0
* end_termination on sky130A, written by nyatile.cells.spice
.subckt end_termination p n vss
XR1 p r_p_n_1 vss sky130_fd_pr__res_high_po_0p35 l=45
XR2 r_p_n_1 r_p_n_2 vss sky130_fd_pr__res_high_po_0p35 l=45
XR3 r_p_n_2 r_p_n_3 vss sky130_fd_pr__res_high_po_0p35 l=45
XR4 r_p_n_3 n vss sky130_fd_pr__res_high_po_0p35 l=45
.ends end_termination

xend_top vdda a1n_32 0 end_termination
vrp26 rp26 0 {vcm - 0.2 + 0.325 + 0}
vrn26 rn26 0 {vcm + 0.2 - 0.325}
xc26 vinp vinn rp26 rn26 clk bias q26 qb26 vdda 0 a1p_26 a1n_26 a1p_25 a1n_25 comparator
vrp27 rp27 0 {vcm - 0.2 + 0.3375 + 0}
vrn27 rn27 0 {vcm + 0.2 - 0.3375}
xc27 vinp vinn rp27 rn27 clk bias q27 qb27 vdda 0 a1p_27 a1n_27 a1p_26 a1n_26 comparator
vrp28 rp28 0 {vcm - 0.2 + 0.35 + 0}
vrn28 rn28 0 {vcm + 0.2 - 0.35}
xc28 vinp vinn rp28 rn28 clk bias q28 qb28 vdda 0 a1p_28 a1n_28 a1p_27 a1n_27 comparator
vrp29 rp29 0 {vcm - 0.2 + 0.3625 + 0}
vrn29 rn29 0 {vcm + 0.2 - 0.3625}
xc29 vinp vinn rp29 rn29 clk bias q29 qb29 vdda 0 a1p_29 a1n_29 a1p_28 a1n_28 comparator
vrp30 rp30 0 {vcm - 0.2 + 0.375 + 0}
vrn30 rn30 0 {vcm + 0.2 - 0.375}
xc30 vinp vinn rp30 rn30 clk bias q30 qb30 vdda 0 a1p_30 a1n_30 a1p_29 a1n_29 comparator
vrp31 rp31 0 {vcm - 0.2 + 0.3875 + 0}
vrn31 rn31 0 {vcm + 0.2 - 0.3875}
xc31 vinp vinn rp31 rn31 clk bias q31 qb31 vdda vss_read a1p_31 a1n_31 a1p_30 a1n_30 comparator
vrp32 rp32 0 {vcm - 0.2 + 0.4 + 0}
vrn32 rn32 0 {vcm + 0.2 - 0.4}
xc32 vinp vinn rp32 rn32 clk bias q32 qb32 vdda 0 a1p_32 a1n_32 a1p_31 a1n_31 comparator
.nodeset v(xc26.lp)=0 v(xc26.ln)={vdd} v(xc27.lp)=0 v(xc27.ln)={vdd} v(xc28.lp)=0 v(xc28.ln)={vdd} v(xc29.lp)=0 v(xc29.ln)={vdd} v(xc30.lp)=0 v(xc30.ln)={vdd} v(xc31.lp)=0 v(xc31.ln)={vdd} v(xc32.lp)={vdd} v(xc32.ln)=0
.ic v(q26)={vdd} v(qb26)=0 v(q27)={vdd} v(qb27)=0 v(q28)={vdd} v(qb28)=0 v(q29)={vdd} v(qb29)=0 v(q30)={vdd} v(qb30)=0 v(q31)={vdd} v(qb31)=0 v(q32)=0 v(qb32)={vdd}
.control
set keep = $curplot
let lo_search = -0.04
let hi_search = 0.04
let trial = 0
while trial < 13
  let mid = (lo_search + hi_search) / 2
  let input = 0.375 + mid
  let plus = 1.17 + input / 2
  let minus = 1.17 - input / 2
  alter vip dc = $&plus
  alter vim dc = $&minus
  tran 10p 4.5e-09 0 100p
  meas tran vp find v(xc31.lp) at=4.4e-09
  meas tran vn find v(xc31.ln) at=4.4e-09
  let lean = vn - vp
  set lean = "$&lean"
  set vp0 = "$&vp"
  set vn0 = "$&vn"
  destroy $curplot
  setplot $keep
  echo "search $&trial $&mid $vp0 $vn0"
  if $lean > 0
    let hi_search = mid
  else
    let lo_search = mid
  end
  let trial = trial + 1
end
.endc
.end
