receiver small-signal response at a 12 uA mean
.param imean=12u
.include benches/fixture.sp
vsupply vdd 0 {vdd}
.include benches/logic_idle.sp
iphoto 0 light dc {imean} ac 1

.control
op
* mc's gate against the ota's output range, 0.4 v to vdd - 0.3 v; flat names, since core is extracted
let mc_gate_v = v(xdut.xcore.xbalance_hold)
let mc_gate_top_margin_v = v(vdd) - 0.3 - mc_gate_v
let mc_gate_bottom_margin_v = mc_gate_v - 0.4
echo "mc_gate_v = $&mc_gate_v"
echo "mc_gate_top_margin_v = $&mc_gate_top_margin_v"
echo "mc_gate_bottom_margin_v = $&mc_gate_bottom_margin_v"

let out_cm_v = (v(outp) + v(outn)) / 2
echo "out_cm_v = $&out_cm_v"

* the figures come from ac_post.py, which reads the response
ac dec 100 1e4 1e10
let zt = mag(v(outp) - v(outn))
set wr_singlescale
wrdata response.txt zt
.endc
.end
