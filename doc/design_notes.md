# Design notes

Each note records a design failure that was met while building the VCO, its cause and its fix.

## Wide varactor fingers had a Q near 1

The first varactor units were 10 µm wide and 0.18 µm long. At 1.76 GHz the kit model gave them a Q of 1 to 3, because the series resistance of the well and gate grows with the finger width. The units are now 2 µm by 0.18 µm, which gives a Q of 17 in the transition region and 40 in accumulation (ngspice .ac of one unit at tt).

## The varactor model overflowed during the operating point

The kit's cap_var_lvt charge expression takes log(cosh(x)) of its bias, and ngspice stopped with "out of range for cosh" when gmin stepping carried a varactor node to hundreds of volts. Every bench therefore uses source stepping (`gminsteps=0`), sets a node set at the varactors' bias levels, and runs an `op` before its transient. A transient that computed its own operating point failed the same way in one mismatch sample, and the `op` ahead of it converged there.

## The first pair started too weakly

With 0.3 pF gate coupling MIMs, the small-signal differential loop gain was 1.58 at code 15 and tt, and one mismatch sample at tt did not start (9 mV of differential swing after 100 ns, with the tail current 15% low in that sample). The coupling MIMs are now 0.8 pF, and the loop gain is 3.4 at code 15 and tt. C1 was reduced from 1.8 pF to 1.25 pF to bring the centre back to 1.77 GHz at code 8 and 0.8 V.

## The sequencer netlist lost its state without wire loads

The kit's standard-cell netlists have no wiring or junction capacitance, so the synthesised sequencer's flops captured wrong values in ngspice unless every node carried some capacitance. The SPICE writer now adds an estimated wire load to each net (1.5 fF plus 0.5 fF for each pin on it).

## The power-down bench could not finish in one deck

With the synthesised sequencer and the macro in one deck, the DC operating point left latch nodes of the sequencer at mid-rail (128 µA at ff), and the transient from it kept 40 µA of crowbar current for the whole 2 µs. The undamped tank also rang at the millivolt level and held the step near 40 ps, so 0.2 µs took five minutes. The power-down bench now runs the macro with bias_en and fast held low by kit buffers, from its operating point with a relaxed truncation-error tolerance, and the sequencer alone from a supply ramp with power-on reset and the reference running. It adds the sizes of the supply, bias-input and sequencer currents. This split was made before the deep n-well diodes were mended (see below), and one deck has not been tried again since.

## The followers raise the loaded tank Q

The passive-tank .ac, with the pair's tail off and the output buffers biased, reads a differential Rp of 780 ohm at code 8 and tt, above the 704 ohm of the inductor alone. A source follower that drives a capacitive load presents a negative input conductance, and the followers' loads are the divider's coupling MIMs. The phase-noise bench takes its tank Q from this .ac, so its Leeson term includes that effect.

## Supply ripple reached the varactors through vvar

With the varactor halves split, the spur bench at tt still read −38.4 dBc for 10 mV of ripple at 16 MHz, and the zero crossings showed 341 kHz of frequency deviation, so the spur was frequency modulation. The half-B gates sit on vvar, so they carry the tanks' common-mode ripple into the vvar line, whose only capacitance at 16 MHz was the bias filter's 1 pF and the bank. Two 5 pF MIMs on vvar inside the varactor bank now hold the line, and the spur bench reads −44.8 dBc at tt.

## The wake bench stopped at 2.135 µs

At every corner the wake bench stopped with a timestep too small at 2.135 µs, the 34th edge of the reference clock, while a deck without the macro and its seed ran through. The start-up seed's trrandom steps fell on whole nanoseconds, so half the clock edges shared a breakpoint with them, which is the likely cause. The seed's steps are now offset by 0.37 ns. The bench current source and the divider input also ran from a fixed supply while the macro's supply ramped, so the bench current flowed into the unpowered bias block during the ramp. They now ramp with the macro.

## The deep n-well diodes drew 128 µA

The pair's p-well to deep n-well diodes were given area=360 and perim=84 as if the kit's scale of 1 µm applied, as it does for MOS junctions. The diode model takes its area in square metres, so each diode drew 64 µA at 0.46 V of reverse bias, which showed as 60 µA in the power-down bench at ff. They now read 360p and 84u, and draw 0.5 pA at ff. The wake bench then took 530 s a corner in the sign-off run, where the runs before the fix had taken over 40 minutes of CPU, so the diodes' bad area had also been slowing every transient.

## The spur with mismatch missed by 11 dB

With 8 mismatch samples at ss, the spur bench read −48.7 to −34.1 dBc against −45 dBc, where the run without mismatch reads −45.9 dBc (`make spur-mismatch`). Each varactor half is written as one instance with m=170, and m copies share one mismatch draw, so a half mismatches like a single unit and the split halves no longer cancel the supply ripple. A copy with vm=170 on the halves, whose mismatch is that of 170 units, read −46.8 to −44.6 dBc. The spur with mismatch is to be judged on the extracted core, or on halves split into separate instances, and the halves keep m=170 for the nominal runs and LVS.

## The divider check failed at ff and low supply

The first crossing run failed the wake bench at ff, 85 °C and 1.62 V, with 0.288 V at the divider's CML output against the 0.29 V that the bench takes as switching. The divider input model's tail runs from a poly resistor to the supply, so its full swing is 0.40 V there against 0.49 V at tt (`make divider-swing`), and the fixed 0.29 V asks for 72% of it. After the bank switches were widened and the tank tracks shortened, the carrier grew and the check passes with 0.2939 V. A threshold taken as a fraction of the model's own full swing at each corner is the fix proposed for the bench.

## The core's Rp fell under its budget at ff with high passives

The core's passive Rp per side at code 8 and 0.8 V reads 254.5 ohm at ff, 85 °C and 1.98 V with high passives, against a 300 ohm budget that holds at tt, ss and ff. The high MIM capacitance moves the passive resonance from 1.790 to 1.656 GHz, and the inductor's fixed series resistance then costs Rp as the square of frequency. Loop gain (2.172), swing (0.7524 V) and phase noise (−114.43 dBc/Hz) still hold there, so no change was made. The tank tracks can't win it back, because they cost only about 9 ohm a side.
