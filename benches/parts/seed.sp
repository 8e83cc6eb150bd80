* Start-up seed

* Seed the start with a few nA of fixed-seed noise into one tank node, so the
* differential mode starts from an asymmetry and never from symmetry alone.
Iseed 0 xvco.tankp dc 0 trrandom(2 1n 0 4n 0)
