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

## The carrier drifted after ready because vvar was left short by the fast phase

In the wake bench at tt the carrier still fell by 0.69 MHz each microsecond at ready, and over the 20 µs of a long wake run it fell from 1.786667 GHz at ready to 1.780664 GHz (`python3 benches/wake_long.py run --corner tt --stop 20u` on commit 350818d). The run's slow nodes showed the cause. vvar stood at 0.9654 V at ready against 0.9994 V on vraw, and rose by 3.4 mV/µs, while vtail_gate, vraw and the wells stayed within 0.1 mV. The varactor level had been sized for the bank's 5 pF, and after the 10 pF of vvar decoupling was added, its 50 µA branch and 8.3 kohm of source and switch charged vvar's 16 pF with a time constant of 133 ns after slewing (`SIGNOFF_CORNER=tt python3 benches/vvar_filter.py`). The 0.5 µs fast phase left vvar 34 mV short, and the filter, 652 kohm with 14.7 pF and a time constant of 9.6 µs, then pulled it up through the settle phase and long after. The varactor branch now carries 200 µA into a quarter of the resistance and a diode of 20 units, and the transmission gate is twice as wide. The fast-charge source is then 2.4 kohm and its time constant 38 ns, vvar ends the fast phase 0.7 mV below vraw, and the long run at tt drifts by 0.009 MHz/µs after ready (0.0005% over the first microsecond, commit ed24bab). The branch adds 0.15 mA to the bias block's current.

## Oscillation onset pulls charge from vvar

In a 2 µs oscillating run from the operating point at tt (`testbench.oscillate` with `stop=2e-6`, saving vvar), vvar drops by 4.4 mV within 30 ns of the oscillation starting and then recovers through the filter at about 0.5 mV/µs, so some 7 nA flow into vvar for tens of microseconds and the carrier falls by 0.11 MHz/µs. The varactors' charge depends on their swing as well as on their bias, and the half-B gates and the half-A gate resistors take that charge from vvar when the swing grows. In the wake sequence the swing grows while the fast-charge switches are closed, which replace the charge at once. Benches that start from an operating point must measure late enough, or in differences between runs.

## The push bench's split did not add up at 120 ns

The first per-node split of the push bench left 0.63 MHz/V of the 0.54 MHz/V total unaccounted for at tt. At 120 ns after the operating point the frequency still fell by over 1 MHz/µs, and how soon each run grew out of its seed moved its frequency by up to 40 kHz, which is 1 MHz/V for a 40 mV step. The bench now measures over 190 to 250 ns, where runs differ by about 3 kHz, and the parts add up to the total within 0.07 MHz/V at tt (`signoff sim signoff/vco.toml push --corner tt`).
