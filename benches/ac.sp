receiver small-signal response at a 12 uA mean
.param imean=12u
.include benches/fixture.sp
vsupply vdd 0 {vdd}
.include benches/logic_idle.sp
iphoto 0 light dc {imean} ac 1

.control
op
* mc's gate against the ota's output range, 0.4 v to vdd - 0.3 v
let mc_gate_v = v(xdut.xcore.xbalance.hold)
let mc_gate_top_margin_v = v(vdd) - 0.3 - mc_gate_v
let mc_gate_bottom_margin_v = mc_gate_v - 0.4
echo "mc_gate_v = $&mc_gate_v"
echo "mc_gate_top_margin_v = $&mc_gate_top_margin_v"
echo "mc_gate_bottom_margin_v = $&mc_gate_bottom_margin_v"

ac dec 100 1e4 1e10
let zt = mag(v(outp) - v(outn))
set wr_singlescale
wrdata response.txt zt
meas ac zt_mid find zt at=50e6
let znorm = zt / zt_mid
meas ac zt_max max zt
meas ac f_high when znorm=0.70710678 fall=1 from=50e6
meas ac f_low when znorm=0.70710678 rise=1

* peaking counts the balancing loop's low-frequency bump too; the mid-band point itself
* belongs to the range, so a flat response reads 0 dB
if zt_max < zt_mid
  let zt_max = zt_mid
end
let zt_dbohm = db(zt_mid)
let bw_ghz = f_high / 1e9
let peaking_db = db(zt_max / zt_mid)
let lowcut_mhz = f_low / 1e6
echo "zt_dbohm = $&zt_dbohm"
echo "bw_ghz = $&bw_ghz"
echo "peaking_db = $&peaking_db"
echo "lowcut_mhz = $&lowcut_mhz"
.endc
.end
