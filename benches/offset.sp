output offset with the balancing loop settled, dark and at a 12 uA mean
.param imean=12u
.include benches/fixture.sp
vsupply vdd 0 {vdd}
.include benches/logic_idle.sp
iphoto 0 light dc 0

.control
* mc's gate against the ota's output range, 0.4 v to vdd - 0.3 v
op
let offset_dark_mv = (v(outp) - v(outn)) * 1e3
let mc_gate_dark_v = v(xdut.xcore.xbalance_hold)
echo "offset_dark_mv = $&offset_dark_mv"
let mc_gate_dark_top_margin_v = v(vdd) - 0.3 - mc_gate_dark_v
echo "mc_gate_dark_v = $&mc_gate_dark_v"
echo "mc_gate_dark_top_margin_v = $&mc_gate_dark_top_margin_v"
let dark = abs(offset_dark_mv)
set worst = $&dark

* mc must keep conducting in the dark, or the ota rails and the offset is lost
* read as the drop across each source resistor, since extraction renames the devices
let mc_drop_dark_mv = (v(vdd) - v(xdut.xcore.xbalance_mc_source)) * 1e3
let md_drop_dark_mv = (v(vdd) - v(xdut.xcore.xbalance_md_source)) * 1e3
echo "mc_drop_dark_mv = $&mc_drop_dark_mv"
echo "md_drop_dark_mv = $&md_drop_dark_mv"

alter iphoto dc = 12u
op
let offset_light_mv = (v(outp) - v(outn)) * 1e3
let mc_gate_light_v = v(xdut.xcore.xbalance_hold)
echo "offset_light_mv = $&offset_light_mv"
let mc_gate_light_bottom_margin_v = mc_gate_light_v - 0.4
echo "mc_gate_light_v = $&mc_gate_light_v"
echo "mc_gate_light_bottom_margin_v = $&mc_gate_light_bottom_margin_v"

let offset_mv = abs(offset_light_mv)
if offset_mv < $worst
  let offset_mv = $worst
end
let offset_ok = 0
if offset_mv <= 5
  let offset_ok = 1
end
echo "offset_mv = $&offset_mv"
echo "offset_ok = $&offset_ok"
.endc
.end
