Preamp tail current at a held gate voltage, sky130A nfet_01v8 W/L = 2/0.5
* run_tail_bias.sh rewrites the tt section for the other corners and passes
* temperature and held on the command line.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* TAIL DEVICE
Xm d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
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
