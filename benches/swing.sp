Swing bench

.param vtune=0.8 b0=0 b1=0 b2=0 b3=1
.param ibias_scale=1
Vsupply vdd 0 {vdd}
Vload vdd_load 0 {vdd}
.include parts/vco_harness.sp
.include parts/seed.sp
.include parts/enabled.sp

.options method=trap gminsteps=0 rshunt=1e12
.control
save v(xvco.tankp) v(xvco.tankn) v(outp) v(outn)
set numdgt=12
op
tran 1p 100n 0 5.7p
wrdata swing.txt v(xvco.tankp) v(xvco.tankn) v(outp) v(outn)
.endc
.end
