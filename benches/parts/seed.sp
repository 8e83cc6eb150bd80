* Start-up kick

* Kick one tank node with 1 fC, so the differential mode starts from an
* asymmetry and never from symmetry alone. ngspice 45 gives no current from a
* trrandom source with a delay, and a kick is zero at the operating point.
Ikick 0 xvco.tankp dc 0 pulse(0 10u 1n 10p 10p 100p)
