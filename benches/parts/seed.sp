* Start-up seed

* Seed the start with a few nA of fixed-seed noise into one tank node, so the
* differential mode starts from an asymmetry and never from symmetry alone.
* Keep the delay at zero, because ngspice 45 gives no current at all from a
* trrandom source with a delay.
Iseed 0 xvco.tankp dc 0 trrandom(2 1n 0 4n 0)
