Power bench

.param vtune=0.8 b0=0 b1=0 b2=0 b3=1
.param ibias_scale=1
Vsupply vdd 0 {vdd}
Vload vdd_load 0 {vdd}
.include parts/vco_harness.sp
.include parts/seed.sp
.include parts/enabled.sp

.options method=trap gminsteps=0 rshunt=1e12
.control
save v(vdd) i(vsupply) i(vbias_sense) v(xvco.tankp) v(xvco.tankn)
op
tran 1p 100n 0 5.7p
let supply_w = (i(vbias_sense) - i(vsupply)) * v(vdd)
meas tran average_w avg supply_w from=50n to=100n
let total_mw = average_w * 1000
print total_mw

.endc
.end
