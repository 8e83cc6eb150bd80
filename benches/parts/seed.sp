* Start-up seed

* Seed the start with a few nA of fixed-seed noise into one tank node, so the
* differential mode starts from an asymmetry and never from symmetry alone.
* Offset its steps by 0.37 ns so that they never meet a reference clock edge,
* whose breakpoint beside one of these stopped a run with a timestep too small.
Iseed 0 xvco.tankp dc 0 trrandom(2 1n 0.37n 4n 0)
