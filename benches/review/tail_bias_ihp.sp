Preamp tail current at a held gate voltage, ihp-sg13g2 sg13_lv_nmos W/L = 2/0.5
* run_tail_bias.sh rewrites the tt section for the other corners and passes
* temperature and held on the command line. cornerMOSlv.lib is found through
* the sourcepath set by the kit's .spiceinit.
.lib cornerMOSlv.lib mos_tt
.temp 27

* TAIL DEVICE
Xm d g 0 0 sg13_lv_nmos w=2u l=0.5u
Vd d 0 0.3
Vg g 0 0

.control
set num_threads=1
if $?temperature
  option temp=$temperature
end

* GATE VOLTAGE FOR 0.4 UA
dc vg 0 1 0.1m
meas dc vgate find v(g) when i(vd)=-0.4u

* DRAIN CURRENT AT THE HELD GATE VOLTAGE
if $?held
  alter vg dc = $held
else
  alter vg dc = vgate
end
op
let id = -i(vd)
echo "id = $&id"
.endc
.end
