mean photocurrent that the balancing loop cancels, swept upward from the dark
.param imean=0
.include benches/fixture.sp
vsupply vdd 0 {vdd}
.include benches/logic_idle.sp
iphoto 0 light dc 0

.control
dc iphoto 0 100u 0.5u
let offset_mv = (v(outp) - v(outn)) * 1e3
let size_mv = abs(offset_mv)
* the first mean at which the offset leaves 5 mV ends the range
meas dc range_a when size_mv=5 rise=1
let range_ua = range_a * 1e6
echo "range_ua = $&range_ua"
let mc_gate_v = v(xdut.xcore.xbalance_hold)
meas dc mc_gate_at_range find mc_gate_v at=range_a
echo "mc_gate_at_range_v = $&mc_gate_at_range"
.endc
.end
