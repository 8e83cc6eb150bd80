Power-down bench

.param vtune=0.8 b0=0 b1=0 b2=0 b3=1
Vsupply vdd 0 {vdd}
.include parts/vco_harness.sp
.include $ROOT/build/rtl/wake_sequencer.spice

* Keep the reference clock running with en low
Vclock clock_set 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
Rclock clock_set clk 50
Vreset reset_set 0 {vdd}
Rreset reset_set rst_n 1k
Ven en_set 0 0
Ren en_set en 1k

Xsequencer clk rst_n en bias_en fast ready vdd 0 wake_sequencer

.options method=trap gminsteps=0
.control
tran 0.5n 2.2u
let supply_a = i(vbias_sense) - i(vsupply)
meas tran average_a avg supply_a from=0.2u to=2.2u
let idd_ua = average_a * 1e6
print idd_ua
.endc
.end
