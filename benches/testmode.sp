test mode: sequencer in icarus steps the injector, dark photodiode
.param imean=0
.include benches/fixture.sp
vsupply vdd 0 {vdd}
iphoto 0 light dc 0 ac 1

* tester: reference current on at 0, test raised 5 us later and dropped at 5.6 us
xtester iref 0 tester_iref ion=5u ton=0
vclock clock_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclock clock_src clock 50
vreset reset_src 0 pwl(0 0 100n 0 100.1n {vdd})
rreset reset_src reset_n 50
vtest test_src 0 pwl(0 0 5u 0 5.0001u {vdd} 5.6u {vdd} 5.6001u 0)
rtest test_src test 50
cclock clock 0 5f
creset reset_n 0 5f
ctest test 0 5f

* sequencer; a single threshold keeps 0-x-1 from reading as two clock edges
* icarus runs once a process, so the mid-band .ac runs from the post in a second ngspice
ainputs [clock reset_n test] [clock_d reset_d test_d] logic_in
.model logic_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
asequencer [clock_d reset_d test_d] [freeze_d code1_d code0_d strobe_d] null sequencer_model
.model sequencer_model d_cosim(simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"])
aoutputs [freeze_d code1_d code0_d strobe_d] [freeze_drive code1_drive code0_drive strobe] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
rstrobe strobe 0 1meg

* the kit's standard-cell buffers drive the pins, as the synthesised sequencer would
xfreeze_buffer freeze_drive 0 0 vdd vdd freeze sky130_fd_sc_hd__buf_2
xcode0_buffer code0_drive 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xcode1_buffer code1_drive 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2

.control
set wr_singlescale
option numdgt=9
save outp outn strobe iref freeze xdut.xcore.xbalance_hold
* freeze falls about 65 ns after test, once the low-pass has settled from the last code
tran 0.2n 5.7u 4.9u 1n
let vdiff = v(outp) - v(outn)
let hold = v(xdut.xcore.xbalance_hold)
wrdata testmode.txt vdiff v(strobe) v(freeze) hold
meas tran iref_pin_v find v(iref) at=5u
.endc
.end
