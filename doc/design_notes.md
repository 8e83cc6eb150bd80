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

## The deep n-well diodes stalled the operating point

The first cut gave the pair's p-well to deep n-well diodes area=360 and perim=84, saw 60 µA in the power-down bench at ff and a wake bench of over 40 minutes, and moved to area=360p and perim=84u, which ended both. The kit's diode models take area in µm² and perimeter in µm (an .ac of a pd2nw diode of 809.18 µm² and 114.46 µm reads 101.6 fF at 0.8 V and tt, and 5.3e-20 F when written with p and u), so the second form held no junction at all. The real cause was the model's series resistance, which the kit scales so that a junction of a few hundred µm² gets about 3e-12 ohm. ngspice then finds the diode's inner node singular: a pw2dn diode fed through 1 Mohm never finishes its operating point, and in the VCO the operating point fails and ngspice falls back on a transient one, which also explains the slow runs and the false current. The pair's p-well junctions are therefore written as their capacitance at the bias (123 fF each at tt, scaled by the kit's junction corner), and ngspice's fallback to a transient operating point now fails a run.

## The extracted varactors simulated 270 times slower

Magic extracts every drawn varactor unit as its own cap_var_lvt instance. One half of 170 units, drawn with `PYTHONPATH=. python3 layout/vco_core.py --half` and extracted by signoff, took 78.2 s for a 20 ns transient at tt with 5.7 ps steps, against 0.29 s for one kit instance with m = 170 (`PYTHONPATH=. python3 layout/simulation_time.py half`, one ngspice thread). The whole core holds four halves, so its extraction would take the wake bench to hours a corner. The netlist that the benches simulate therefore merges identical parallel units into one instance with m set to their count. With the units merged (`make merged`), the whole extracted core in its tank took 3.71 s for the same 20 ns transient, against 1.01 s for the schematic core (`PYTHONPATH=. python3 layout/simulation_time.py core`).

## The kit's MIM stops at 30 µm a side

Magic's cap_mim_m3_1 generator draws no side longer than 30 µm, so C2 (32 µm) and the vvar decoupling MIMs (50 µm) could not be drawn as one device each. Each is now four MIMs in parallel, 15.91 µm and 24.91 µm a side, whose area and edge give the capacitance of the single square within 0.1% at the kit's 2 fF/µm² and 0.19 fF/µm.

## The extracted core resonates 9% low

The passive-tank bench at code 8, 0.8 V and tt reads 1.619 GHz and 275.4 ohm per side on the merged extraction of the core, against 1.778 GHz and 311.6 ohm on the schematic core, both with the drawn tank tracks (`PYTHONPATH=. SIGNOFF_NETLIST=build/layout/vco_core.spice python3 benches/core_tank.py`). The extraction holds 3.04 pF of wiring capacitance. The largest parts on each side are 187 fF from the tank to the pair's source, where the drain straps and met5 run over the source straps and plate, 82 fF across each half's varactor from its gate wiring to its well wiring, 98 fF from each half-B well to the substrate, 75 fF from the tank to the far gate, and 50 fF at the edge of each varactor MIM. The lower frequency also lowers Rp, since the inductor's loss is fixed. The tank has to be centred again on the extracted core before the extraction replaces the schematic in the benches.

## The extracted core was centred again

The passive-tank bench then read 1.626 GHz at code 8 and 0.8 V on the extraction. Scaling the extracted MIMs in a copy of the merged netlist showed that the divider, the coupling MIMs, the varactor MIMs and the bank together had to lose about a fifth of their capacitance. C1 went from 1.25 to 0.78 pF and C2 from 2.05 to 1.25 pF, which keeps n near 0.4 with the wiring in parallel, the coupling MIMs from 0.8 to 0.64 pF, the varactor MIMs from 0.97 to 0.72 pF and the bank MIMs by a tenth. On the scaled copy this gave 1.765 GHz and 322 ohm per side at tt and a lowest differential loop gain of 2.24 at ff, against 2.23 before.

## The half-B well junctions are counted once

Magic holds each half-B well's capacitance to the substrate as a plain capacitor (97.5 fF), which a pd2nw diode of the drawn well (809.18 µm² and 114.46 µm) matches at 101.6 fF. Given the kit diode's singular series resistance, the tank level adds no diode there, and the extraction's capacitor is the junction. The schematic core, which is no longer what the benches judge, has no well junction.

## The spur with mismatch missed by 11 dB

With 8 mismatch samples at ss, the spur bench read −48.7 to −34.1 dBc against −45 dBc, where the run without mismatch reads −45.9 dBc (`make spur-mismatch`). Each varactor half is written as one instance with m=170, and m copies share one mismatch draw, so a half mismatches like a single unit and the split halves no longer cancel the supply ripple. A copy with vm=170 on the halves, whose mismatch is that of 170 units, read −46.8 to −44.6 dBc. The spur with mismatch is to be judged on the extracted core, or on halves split into separate instances, and the halves keep m=170 for the nominal runs and LVS.

## The divider check failed at ff and low supply

The first crossing run failed the wake bench at ff, 85 °C and 1.62 V, with 0.288 V at the divider's CML output against the 0.29 V that the bench takes as switching. The divider input model's tail runs from a poly resistor to the supply, so its full swing is 0.40 V there against 0.49 V at tt (`make divider-swing`), and the fixed 0.29 V asks for 72% of it. After the bank switches were widened and the tank tracks shortened, the carrier grew and the check passes with 0.2939 V. A threshold taken as a fraction of the model's own full swing at each corner is the fix proposed for the bench.

## The core's Rp fell under its budget at ff with high passives

The core's passive Rp per side at code 8 and 0.8 V reads 254.5 ohm at ff, 85 °C and 1.98 V with high passives, against a 300 ohm budget that holds at tt, ss and ff. The high MIM capacitance moves the passive resonance from 1.790 to 1.656 GHz, and the inductor's fixed series resistance then costs Rp as the square of frequency. Loop gain (2.172), swing (0.7524 V) and phase noise (−114.43 dBc/Hz) still hold there, so no change was made. The tank tracks can't win it back, because they cost only about 9 ohm a side.

## The smaller MIMs broke three joins

Drawn at the centred sizes, the core failed DRC and LVS in three places. Magic splits a MIM's top-plate via3 contact where via4 lands over it, and on the 19.7 µm C1 the via3 left outside the via4 array formed a ring 0.3 µm wide, under the 0.32 µm minimum of a MiM contact. The tank met5 shrank with C1 and no longer covered the via4 on the coupling MIM's strip. The gate lines ended where the larger coupling MIMs had been and left both gates open. Via4 now stays 0.6 µm inside every MIM top, the met5 over the coupling strip runs the strip's whole length, and the gate lines end on the coupling MIM tops wherever those are.

## The drawn tank loaded the source and the far gate

After the redraw at the centred sizes, the extraction still held 167 fF from each tank to its own source and 62 fF to the far gate. Every row of the quad had eight straps across both islands, so each strap crossed the fingers and ran 0.45 µm beside straps of the other net, even in the top row, where each island sits under its own plate. Met5 also covered each whole source plate and each coupling MIM's top. The quad now has one 0.6 µm strap a net in each row of islands, 2.5 µm apart, the top row's straps stay in their own column, met5 crosses the source plate only in fingers over the drain pads, and it keeps 1.5 µm clear of the coupling MIM tops. The table gives the extraction's pairs on each side (`make merged`, then `PYTHONPATH=. python3 layout/wiring.py build/extracted/vco_core.spice`).

| Pair, p side and n side | Old sizes (fF) | Centred sizes (fF) | Cut (fF) |
|---|---|---|---|
| Tank to own source | 186.7 and 186.3 | 167.4 and 167.1 | 132.6 and 132.5 |
| Tank to far gate | 74.7 and 71.7 | 61.9 and 58.8 | 37.9 and 36.6 |
| Tank to other source | 24.0 and 32.0 | 23.9 and 32.0 | 4.9 and 6.3 |
| Source to source | 21.3 | 21.3 | 8.7 |
| All wiring | 3041.5 | 2872.1 | 2687.6 |

What is left of the tank to own source is mostly the devices' own. Extracted alone in Magic (`extract all`, then `ext2spice cthresh 0`), a generated island holds 1.5 fF between each pair of neighbouring drain and source fingers, 60 fF a device, and a generated 19.7 µm MIM holds 35 fF between its plates besides the kit device. Of the tank to far gate, 29 fF is that edge term of the 17.9 µm coupling MIM.

The cut raised the passive tank's resonance above its target (`PYTHONPATH=. SIGNOFF_NETLIST=$PWD/build/layout/vco_core.spice python3 benches/core_tank.py` with SIGNOFF_CORNER at each corner, code 8 and 0.8 V).

| Corner | f0 (GHz) | Rp per side (ohm) |
|---|---|---|
| tt | 1.790 | 331.0 |
| ss | 1.761 | 328.9 |
| ff | 1.814 | 333.9 |

Scaling the MIMs in a copy of the merged netlist, C1 at 20.7 µm, the coupling MIMs at 18.3 µm and C2 at 12.9 µm give 1.770 GHz and 325.1 ohm at tt, 1.741 GHz and 322.3 ohm at ss, and 1.795 GHz and 328.5 ohm at ff. On that copy with the tail, bias and buffer cells, `benches/tank.py` reads a lowest differential loop gain of 2.27 at ff, against 2.23 on the cut drawing as it stands. The core is now drawn at those sizes, and `signoff sim signoff/vco_core.toml core_tank` reads 1.7697 GHz and 324.7 ohm at tt, 1.7404 GHz and 321.9 ohm at ss, and 1.7945 GHz and 328.1 ohm at ff.

## The carrier drifted after ready because vvar was left short by the fast phase

In the wake bench at tt the carrier still fell by 0.69 MHz each microsecond at ready, and over the 20 µs of a long wake run it fell from 1.786667 GHz at ready to 1.780664 GHz (`python3 benches/wake_long.py run --corner tt --stop 20u` on commit 350818d). The run's slow nodes showed the cause. vvar stood at 0.9654 V at ready against 0.9994 V on vraw, and rose by 3.4 mV/µs, while vtail_gate, vraw and the wells stayed within 0.1 mV. The varactor level had been sized for the bank's 5 pF, and after the 10 pF of vvar decoupling was added, its 50 µA branch and 8.3 kohm of source and switch charged vvar's 16 pF with a time constant of 133 ns after slewing (`SIGNOFF_CORNER=tt python3 benches/vvar_filter.py`). The 0.5 µs fast phase left vvar 34 mV short, and the filter, 652 kohm with 14.7 pF and a time constant of 9.6 µs, then pulled it up through the settle phase and long after. The varactor branch now carries 200 µA into a quarter of the resistance and a diode of 20 units, and the transmission gate is twice as wide. The fast-charge source is then 2.4 kohm and its time constant 38 ns, vvar ends the fast phase 0.7 mV below vraw, and the long run at tt drifts by 0.009 MHz/µs after ready (0.0005% over the first microsecond, commit ed24bab). The branch adds 0.15 mA to the bias block's current.

## Oscillation onset pulls charge from vvar

In a 2 µs oscillating run from the operating point at tt (`testbench.oscillate` with `stop=2e-6`, saving vvar), vvar drops by 4.4 mV within 30 ns of the oscillation starting and then recovers through the filter at about 0.5 mV/µs, so some 7 nA flow into vvar for tens of microseconds and the carrier falls by 0.11 MHz/µs. The varactors' charge depends on their swing as well as on their bias, and the half-B gates and the half-A gate resistors take that charge from vvar when the swing grows. In the wake sequence the swing grows while the fast-charge switches are closed, which replace the charge at once. Benches that start from an operating point must measure late enough, or in differences between runs.

## The push bench's split did not add up at 120 ns

The first per-node split of the push bench left 0.63 MHz/V of the 0.54 MHz/V total unaccounted for at tt. At 120 ns after the operating point the frequency still fell by over 1 MHz/µs, and how soon each run grew out of its seed moved its frequency by up to 40 kHz, which is 1 MHz/V for a 40 mV step. The bench now measures over 190 to 250 ns, where runs differ by about 3 kHz, and the parts add up to the total within 0.07 MHz/V at tt (`signoff sim signoff/vco.toml push --corner tt`).

## The extracted transistor fingers timed out the push bench

With only the varactor units merged, the extracted core still held 122 transistor fingers where the schematic has 14 instances, each finger a full kit transistor model. The wake bench then took 31 minutes at tt and the push bench passed its 25 minute limit (`signoff sim signoff/vco.toml wake --corner tt` and the same for push, one ngspice thread each). The merge step now also merges identical parallel fingers, with drain and source of mirrored fingers put in one order and their junction areas and perimeters averaged. It sets the kit's `mult` beside m, because the kit's transistor mismatch scales with `mult` and not with m, so the merged pair mismatches like its 40 separate fingers. Netgen's kit set-up deletes `mult`, and signoff's check of the merged netlist against the schematic passes. The 20 ns transient of the core in its tank now takes 1.74 s, against 7.21 s before and 2.04 s for the schematic core (`PYTHONPATH=. python3 layout/simulation_time.py core`, the two runs in turn on one machine).

The varactors keep one shared mismatch draw for each half, because the kit scales their mismatch with vm, which also scales their capacitance, and has no parameter that scales the mismatch alone. A merged half written with vm=170 and the 169 units' fixed capacitors beside it read the same 407.823 fF as m=170 in an ngspice .ac at tt and 0.8 V (a scratch deck, not kept), but signoff refuses it as an extraction of the cell, since it compares the varactor as one unit of w=2 against the schematic's 170. The spur with mismatch is therefore judged with the shared draw, which overstates the halves' mismatch (Crossing runs, Mismatch).

## The power-down current read high right after the supply ramp

With the macro on its own pins, the power-down bench runs the analog part and the kit-cell sequencer in one deck, from a supply ramp with en held low and the reference running, which the deep n-well mend above made possible. Averaged from 0.4 to 2.4 µs, as the split bench did, it read 0.55 µA at ff, because the macro's leakage was still settling from the ramp (0.63 µA from 0.4 to 1.4 µs, 0.41 µA from 4 to 6 µs and 0.40 µA from 6 to 8 µs, in one 8 µs run of the bench's deck at ff). The bench now averages from 6 to 8 µs.

## The model ran high against the transistors

The model bench as first built read a largest frequency error of 0.640% at tt, 0.650% at ss and 0.628% at ff against the 0.5% limit, with the model high at every tuning voltage, by 0.39 to 0.44% at 0.2 V and 0.63 to 0.65% at 1.4 V (`signoff sim -j 1 --samples 0 signoff/vco.toml model --corner CORNER`, commit f75b5a8). The bank codes were 9, 5 and 14, as in the tuning bench. Each step below was a run of the bench's fits at tt and code 9 with the model's parameters changed by hand, against the transistors' 1.7162, 1.7646 and 1.7988 GHz at 0.2, 0.8 and 1.4 V.

| Step | Model at 0.2, 0.8, 1.4 V (GHz) | Largest error |
|---|---|---|
| Fixed capacitance from the running circuit's .ac less the varactor branches, half wiring in the fixed capacitance | 1.7648, 1.8290, 1.8810 | +4.6% |
| Fixed capacitance from the passive tank, pair off | 1.6858, 1.7424, 1.7866 | −1.8% |
| As above, with each half's wiring (82 fF across the varactor, 15 and 96 fF to the substrate, 38 fF of MIM edge) in its branch | 1.6943, 1.7439, 1.7796 | −1.3% |
| As above, with the pair's capacitance in a charge that follows its current (the bench as built) | 1.7232, 1.7736, 1.8103 | +0.64% |
| As above, with that charge scaled by 0.7 by hand | 1.7146, 1.7647, 1.8012 | +0.13% |

The varactor's own large-signal charge lowers the model's frequency by 0.3% at 0.8 V against its small-signal resonance, while the transistors run 0.86% above the passive tank's. The rest comes from the pair. The running circuit's .ac resonates 5% above the passive tank, and the bench gives the pair's part of that a charge that follows the tanh current, so its capacitance shrinks with the swing exactly as the transconductance does. The transistors keep about 0.7 of what that charge keeps, at every tuning voltage. The scale of 0.7 was found against the very frequencies that the row compares, so the bench does not use it. It shows that the varactor charge tracks the tuning to ±0.13%, and that the error left is the pair's large-signal capacitance.

Two findings bear on the cause. The transistors' tank nodes each carry a second harmonic 21 to 22 dB below the carrier, from the Colpitts pulses, against 40 dB or more in the model, since a differential transconductor makes no even harmonics on a side. By Groszkowski's balance for a single tank, that harmonic alone would lower the transistors' frequency by about 1%. And with 0.2, 0.4 and 0.6 mA of each side's tail current returned by ideal current sources on srcp and srcn, added by hand to the bench's deck of the running circuit, the capacitance that its .ac leaves after the inductor and varactor branches reads 1.744, 1.805 and 1.862 pF a side against 1.683 pF. That is a curve rather than a line in the pair's transconductance, so the pair's capacitance is not a fixed part plus one proportional to gm.

The swing and the limit do not move the frequency. With the limit at 1.25, 1.20 and 1.10 mA the model's frequency at 0.8 V stays within 0.04% while its swing falls from 1.01 to 0.89 V, because the pair's charge follows its current. The bench limits the transconductor at the tail current, which puts the model's swing 2 to 9% above the transistors'.

The model now keeps each side's source and gate nodes, as the pair has them. C1, C2, the coupling MIM to the far tank and the gate resistor are the simulated netlist's own devices, measured by an .ac at the corner as the varactor half's MIM is, and an ideal sink draws the tail current from each source. The pair transistor is an EKV drain current fitted to a DC sweep of the netlist's tankp transistor and scaled to the tail current at the running bias. The passive tank, driven in antiphase at its tank, source and gate nodes in turn, gives a side's admittance over those three nodes at its resonance. What it holds beyond the inductor half, the varactor halves, the MIMs, the gate resistor and the transistor's own admittance at the passive tank's bias becomes a fixed capacitance and conductance at each node and between each pair of nodes. At tt that leaves 0.66 pF on the tank, 0.43 pF on the source (the tail's drain, the p-well junction and the wiring) and 0.13 pF from tank to source.

| Attempt | Commit | tt (%) | ss (%) | ff (%) |
|---|---|---|---|---|
| 1, tanh transconductor with a charge that follows its current | f75b5a8 | +0.640 | +0.650 | +0.628 |
| 2, a Colpitts stage each side, the pair's capacitances fixed at the running bias | 121109b | −0.832 | −1.144 | −0.560 |
| 3, the pair's capacitances as charges | 53c7d21 | −0.351 | −0.440 | no figure, the current fit failed |
| 3, with mobility reduction in the pair's current | ce8322a and d0f1592 | −0.341 | −0.420 | −0.208 |

Each figure is the largest frequency error of `signoff sim -j 1 --samples 0 signoff/vco.toml model --corner CORNER` on that commit, with its sign, and each run chose the bank codes 9, 5 and 14.

In attempt 2 the transistor's capacitances were fixed at their values at the running bias, 322 fF from gate to source, 136 fF from gate to drain and 93 fF from drain to source at tt. That turned the error over. The model ran low at every tuning voltage, by about the same amount, while its swing came within 3% of the transistors'. The pair works in class C. In a run of the transistors at tt, code 9 and 0.2 and 1.4 V, with probes added by hand to the tuning bench's oscillating deck on commit 53c7d21, its vgs swung from 0.09 to 0.83 V and its vds from 0.05 to 0.82 V. Over that range its gate-source capacitance falls to 238 fF near 0.2 V, its gate-drain capacitance to 99 fF, and its drain-source capacitance rises to 140 fF near 0 V, so capacitances held at the running bias misstate the charge over a cycle.

Attempt 3 gives each of the three a charge of its own voltage, in the varactor's two-step form, fitted to .ac runs of the transistor at the passive resonance. The gate-source and gate-drain capacitances come from a gate sweep from −0.4 to 1.6 V at the running vds, and the drain-source capacitance from a drain sweep from 0.2 to 1.6 V at the running vgs. The kit model's drain-source capacitance jumps by 45 fF at 50 mV, where it swaps source and drain, which is why that fit starts at 0.2 V. The first run of attempt 3 met the row at tt and ss, but at ff the pair's current fit missed its own 10% bound by 12.6% RMS. The current then gained a mobility-reduction term, and its fit now covers vgs from 0 to 1.0 V, the range that the swing reaches, with each error weighed against the bias current. That moved the figures at tt and ss by 0.02% at most, and the row is met at every corner.

The model still runs 0.13 to 0.42% low at every tuning voltage, and its swing up to 6.5% below the transistors'. Its transconductance at the running bias reads 21.4 mS at tt against the 20.8 mS of the transistor's .ac. The three capacitances are each a function of one voltage, while the kit model's charges depend on two and are not reciprocal, and the tail is an ideal sink. Those are the next candidates if the margin is needed.

OpenVAF gave wrong charges when the model's charge() function, which the varactor halves use, was called with a second set of coefficients for the pair. In a run of the model alone at tt, code 9 and 0.8 V, with the fits of commit 121109b and the pair's three charges given as calls of charge() with constant capacitances, the model ran at 1.6814 GHz, 3.9% below the 1.7499 GHz of the same model with plain capacitors. Writing the charges out in full gave 1.7499 GHz again. model/vco.va therefore writes the pair's charges out.

## The operating point stopped on a cosh overflow at tt with mismatch

`signoff sim signoff/vco.toml tank --corner tt` on commit 18b9d63, outside CI, gave no figure in 2 of its 8 mismatch samples. In samples 2 and 7, ngspice's source stepping carried the well-side varactor of half B past the range of cosh in the kit's cap_var_lvt charge, printed an error, and then completed the operating point with the bias at its usual levels. colpitts/spice.py fails any run whose log holds an error, so the bench stopped there. Nodesets on the tank and the pair's sources cured sample 2 but moved the failure to the tank's .ac in sample 7, and the fixed source stepping of `srcsteps=20` left the nominal run without an operating point, so both changes were taken back. The nominal runs and the 8 samples of the ss and ff mismatch rows pass in CI, and the loop gain with mismatch at tt stays unjudged.

## The long wake run named nets that the macro and the extraction had renamed

The first kit-cell wake runs on the macro would have failed only at their end, because ngspice's write found no vector v(fast), which became the macro's inner net xmacro.fast, and no xbank.gatep, which the extracted core flattens to xbank_gatep. A 30 ns run of benches/wake_long.py showed both in a minute. The script now probes those names, and each change of the deck's probes gets such a short run before a long one.

## The datasheet's loop bandwidth left out the noise of vvar

The noise bench ran its control line's .noise at 1 MHz alone, and the model bench built its free-running curve from the Leeson term alone, so neither saw the noise of vvar near a PLL's loop bandwidth. Swept from 1 kHz, the noise bench's own control-line deck from the sign-off run of commit b3c7f05 at tt read 2.27 µV/√Hz at 1 kHz, 57.8 nV/√Hz at 100 kHz and 8.50 nV/√Hz at 1 MHz. At 100 kHz, 56% of it was the flicker noise of the bias block's xpsink and 29% that of xref, both 4/1 NMOS units mirrored into the 200 µA vvar branch, and 8% the filter's own resistors. The filter was 646 kohm behind 14.7 pF, a corner of 16.7 kHz. Through the local gain of 149 MHz/V that gave an FM term of −84.3 dBc/Hz at 100 kHz against a Leeson term of −101.1 dBc/Hz, so the datasheet's crossover of 34.0 kHz and RMS phase of 0.653° at tt held for the Leeson term only.

The bias block now cuts the noise at its cause. xref and xpsink are 16/4 fingers, the 4/1 unit's density at 16 times its area, since flicker noise falls with W·L. The filter was first two 5.3 Mohm high-poly strips, 10.4 Mohm in all, into 15 pF of NMOS capacitor (nine 20/10 devices in inversion at vvar, about four times the MIM's density), 27 pF in all with the bank's own capacitance on vvar at tt. The wake budget later moved it to 14 Mohm and 8 pF (A larger vvar filter could not be charged in the fast phase). Its corner was 0.58 kHz at tt. The noise bench now sweeps the control line from 1 kHz to 10 MHz and prints the FM term beside the Leeson term at 10 kHz, 100 kHz and 1 MHz, and the model bench builds its free-running curve from both terms through the model's local gain. The figures at every corner are in the results of the README.

What is left at 100 kHz is the floor that the core sets. The four 21 kohm varactor bias resistors put 4.2, 4.2, 3.7 and 3.7 nV/√Hz on the control line and the 1 kohm vtune source 3.7 nV/√Hz. Halving those resistors would lower the FM term by about 2.4 dB at a cost of about 1% in the core's Rp, which has no margin at ff with high passives (signoff/pending, crossing-core-rp), so the core keeps them.

## A larger vvar filter could not be charged in the fast phase

A corner near 1 kHz behind the old 646 kohm needed about 250 pF on vvar, and the 200 µA varactor branch slews that by only 0.8 V/µs, so the 0.5 µs fast phase would have left vvar about 0.6 V short and the filter would have crept for a millisecond. The filter therefore takes its corner from a large resistance rather than a large capacitance, and the fast phase keeps the branch's own current, sized by C·ΔV/I. The transmission gate is three times wider (12/0.35 NMOS and 48/0.35 PMOS, about 0.2 kohm), so that the branch's own 2 kohm sets the last part of the charge. Three filters were run through the wake bench (`signoff sim signoff/vco.toml wake --corner CORNER` on the extracted core), against the 7 mV of the wake budget.

| Filter | vvar short of vraw at ready, tt | ss |
|---|---|---|
| 10.4 Mohm, 15 pF of MOS capacitor, 27 pF on vvar | 3.4 mV | 7.7 mV |
| 14 Mohm, 8 pF of MOS capacitor, 21 pF on vvar | not run | 6.8 mV |
| as above, with the filter's midpoint precharged | 0.8 mV | 3.3 mV |

Two causes showed in the waves. When the fast phase ended, vraw and vvar together were still some 5 mV below their final level, settling with a time constant near 100 ns at ss, and the smaller capacitance shortened that. After the fast phase vvar then fell steadily, by about 2.3 mV/µs at ss, while vraw stood still. Between the two 6.9 Mohm strips, the poly's capacitance at the filter's midpoint had lagged through the fast phase and drew about 50 nA from vvar until ready. A small transmission gate now precharges the midpoint with vvar, and vvar stays flat after the fast phase. The filter keeps its corner at 0.54 kHz at tt and 0.47 kHz at ss, C·ΔV/I is 21 pF × 1 V / 200 µA, 105 ns, and the fast-charge time constant is 46 ns at tt and 53 ns at ss (`SIGNOFF_CORNER=CORNER python3 benches/vvar_filter.py`). That midpoint, held only by the strips and two off switches, then stalled the operating point's source stepping in the noise and push benches at tt, where a varactor's cosh overflowed, so the bench harness sets a node set on it as it does on vvar.

A separate precharge from a replica of the branch was left out, because it would switch a second mirror on vp, which also biases the tail, at the fast phase's edges, and its ratio error to the branch would land on vvar.

## The start-up seed gave no current

Every oscillating bench that starts from an operating point took a fixed-seed trrandom current into tankp from benches/parts/seed.sp, written with a delay of 0.37 ns so that its steps kept off the reference's edges. ngspice 45 gives no current at all from a trrandom source whose delay is not zero. A 20 ns transient of that source into 1 kohm read 0 V, and the same source with no delay read 7.2 µV at its largest. The benches had started from the extracted core's own asymmetry. seed.sp now kicks tankp with 1 fC at 1 ns, which is zero at the operating point and the same in every run. The wake bench drives the reference and starts from a supply ramp, so it takes no seed and starts from the core's asymmetry. The model bench starts its symmetric model with the same kick.

## The per-side tanh model ran low without the pair's output conductance

The specification's model form, a single-ended tanh of each side's own vgs limited by the tail current and a polynomial C(V) for each varactor half, was tried at tt with the model bench (`signoff sim signoff/vco.toml model --corner tt --samples 0 -j 1`), bank code 9.

| Attempt | Form | Largest error at tt |
|---|---|---|
| 1 | tanh fitted at the running vds and scaled to the tail current, polynomial of degree 15 over −0.91 to 1.31 V | 0.503%, low at every tuning voltage |
| 2 | as 1, times (1 + clm vds), fitted over the whole vgs and vds sweep | 0.303%, low (0.414% at ss, 0.265% at ff) |
| 3 | as 1, with the pair's output conductance at the running bias from tank to source | 0.097%, 0.03 to 0.10% high |

A tanh of vgs alone has no output conductance, which the pair's .ac gives as 1.19 mS at the running bias at tt, 1.02 mS at ss and 1.57 mS at ff. Channel-length modulation in the tanh, attempt 2, also weakened the pulses at low vds and lowered the frequency. Attempt 3 puts the conductance beside the tanh as a fixed conductance behind the 1 nF block, so that the tanh alone carries the DC bias. It tracks within 0.164% at every corner and replaced the EKV form as model/vco.va. Changing the polynomial's degree between 10 and 16 moved the frequency by 0.05% at most. Even at degree 16 the polynomial fits the kit's C-V over a side's reach only to 0.78% of its largest value, against 0.07 fF for the kit's two-tanh form, and the fit's bound is 1%.

The tanh fits the kit's DC sweep at the running vds to 4.4% RMS at tt, 3.5% at ss and 5.3% at ff, weighted as the EKV fit was, so its refusal bound is 10% where the EKV fit's was 5%. The row that judges the model is its tracking. The fixed conductance damps the whole cycle, while the transistor's acts only while it conducts, so the model's swing runs 3 to 6% low at tt and 10 to 14% low at ff, and the model's phase noise at ff is pessimistic by about 0.8 dB.

The per-side model also needed two changes to its runs. Source stepping failed on its operating point, so its runs use gmin stepping. That operating point is exactly symmetric, and the trrandom seed gave no current (The start-up seed gave no current), so a 1 fC kick on tankp starts it.

## The logic bench's unused codes needed an edge that READY no longer gives

With the clock gate shut in READY, the logic bench's test of the unused state codes stopped working on the gate netlist. It forced next_state for one edge, and no edge comes while the state reads READY. The bench now forces the state flops' outputs. Bit 2 of the state is the ready flop, which is high in READY as every unused code needs, so the forced code opens the gate and the next edge returns the state to OFF.

## The spur was frequency modulation from the tank's own supply paths

The spur bench's sidebands were met, but the review read them as frequency modulation from a pushing at 16 MHz eight times the static one. The spur bench now fits the zero-crossing frequency and the swing of each cycle with a tone at 16 MHz, and on the design as it stood it read 82.1 kHz of deviation at tt, an FM sideband of −51.82 dBc and an AM sideband of −60.90 dBc, beside the spectrum's −49.19 and −54.89 dBc (`signoff sim signoff/vco.toml spur --corner tt`). With `--ripple`, the push bench ripples one group's supply at a time by 10 mV at 16 MHz through its split copy of the vco level (`make push-ripple`). At tt the inductor's supply, which carries the tank's common mode, gave 4.39 MHz/V and the core's, through the gate resistors, 3.89 MHz/V of the 8.30 MHz/V in all, and the p-well junctions only 0.33 MHz/V against the rest. That run stopped after the p-well part, so the tail, bank, vvar and buffer groups are known only as the rest, 0.73 MHz/V.

Two paths carried it. The pair's sources follow a supply ripple, because the gates are biased at vdd and the tank hangs from vdd, and each source's 1.5 pF to vss then draws about 1.5 µA at 16 MHz from the pair on top of the tail current. The amplitude swings by 0.18%, and the varactors turn that into frequency. A 1.46 pF MIM from vdd into each cascode source in the tail mirror now feeds that current from the supply. The varactor halves also cancel a ripple only while vtune and vvar ripple alike. Half A's wells inject the ripple into vtune, which only the loop filter's 1 kohm held, and half B's gates into vvar, which the bank's 10 pF holds, so at 16 MHz the two lines rippled about 80° apart. The bias block now puts 10 pF on vtune, which the loop filter sees as the vtune pin's capacitance. Returning C2 to vdd worked as well as the tail mirror's MIMs but changes the drawn core, and 10 pF from vvar to vtune in the bank needed about 5000 µm² in the drawn core, so neither was taken.

| Attempt | FM sideband at tt | ff |
|---|---|---|
| Design as signed off | −51.82 dBc | −50.36 dBc |
| 1.46 pF from vdd into each cascode source | −54.07 dBc | −52.21 dBc |
| as above, with 10 pF from vtune to vss | −60.07 dBc | −56.85 dBc |

Each figure is from `signoff sim signoff/vco.toml spur --corner CORNER` on the extracted core, except the first attempt at tt, which ran the same deck from a scratch copy. The static push bench cannot see either path, because the filters hold vvar, vtune and the tail at DC.

Both paths cancel between matched halves, so they come back with mismatch. With 8 mismatch samples at ss (`make spur-mismatch` on commit 76d8c85) the pushing at 16 MHz read 3.0 to 25.4 MHz/V against 1.91 MHz/V without mismatch, and the FM sideband −60.56 to −41.99 dBc, six samples above −55 dBc. Each varactor half is one instance of 170 units with one mismatch draw, which overstates the spread (Crossing runs, Mismatch breaks the cancellation of supply ripple). The spread stays an open item in signoff/pending.

## The sequencer's clock ran in READY

The clock gate's enable was en, so the sequencer's flops and clock tree toggled at 16 MHz beside the tank for as long as the carrier ran. The gate now opens only while en is high and the state is not READY with ready high. Only en's fall leaves READY, and it clears the state at once, which opens the gate again for the next rise of en. `make sequencer-current` runs the routed netlist as kit cells from a supply ramp through a wake at tt and averages its supply current over 16 whole reference cycles on each side of the edge into READY.

| Routed netlist | READY | SETTLE |
|---|---|---|
| Before the change (flow of commit 39ab377, in a scratch copy) | 5.405 µA | 6.658 µA |
| After (flow of commit 76d8c85) | 0.114 µA | 6.653 µA |

## The model's operating point settled at a source near −5e19 V

In the sign-off run of commit a27e950 the model bench stopped at tt and ss on its first model run, with a timestep too small at 10 fs. Its operating point had the sources at −5.3e19 V and 69 mA in the supply, where the ideal tail and the saturated tanh balance only in round-off. Newton had reached it directly, with no gmin stepping. Each source now returns to vss through 10 Mohm, which draws 50 nA beside the 1.25 mA tail and removes that solution, and the same deck then started from the tank at 1.796 V.

## Two mismatch samples overflowed a varactor's cosh in source stepping

In the same run, sample 3 of the swing bench and samples 3 and 5 of the tank bench at ss stopped on "out of range for cosh" in a half-B varactor, during the source stepping of the operating point, which then completed. With the filter at 14 Mohm, vvar is held so weakly in a source step that one Newton step moved it by tens of volts. The benches' options now tie every node to ground through 1 Tohm (`rshunt`), which moves vvar by about 14 µV, and the failing decks of swing sample 3 and tank sample 3 then ran with no error.

## Supply ripple moved vvar less vtune by 7% below a few megahertz

The pushing depended on the ripple's frequency, and the static push bench saw none of it. An .ac of the varactors' mean control voltage per volt of supply, at the operating point of the schematic VCO at tt, read 7.10% from 100 kHz up to about 1 MHz, falling to 2.5% at 10 MHz and 0.6% at 100 MHz, with vtune itself under 0.8% up to 1 MHz. Each half-A coupling MIM feeds the tank's supply ripple through its 21 kohm bias resistor into vvar, which only its 20 pF held, and each half-B MIM into vtune, which the loop filter's 1 kohm holds. So vvar rippled by about 2 × 0.72 pF / 20 pF of the supply and vtune barely at all, and at the local gain of 151 MHz/V that was 10.7 MHz/V, against the 8.9 MHz/V that the review measured at 1 MHz by transient.

The ripple on vvar is a capacitive divider, so only more capacitance on vvar lowers it, and vtune must then be held as firmly, or the lines part again above the loop filter's corner. With extra capacitance added to vvar and to vtune in the same deck, the worst transfer read 2.44% for 40 pF on each, 1.84% for 60 pF on each and 1.47% for 80 pF on each, and 2.65% for 60 pF on vvar alone, whose worst moved up to 6 MHz. The bias block now holds vvar with 70 pF of MOS capacitor beside the bank's 12 pF, and vtune with 70 pF of MIM. The push bench runs the .ac from 100 kHz to 100 MHz at every corner, and the row ripple_pushing holds its worst times the local gain at 5 MHz/V. A filter of 83 pF needs no 14 Mohm for its corner near 0.5 kHz, so the two filter strips are now 2 Mohm each.

## The PMOS gate lines were still settling when the fast phase ended

The 83 pF on vvar needs about four times the charge in the same 0.5 µs fast phase, so the vvar branch went from 20 to 60 PMOS units (600 µA) into a third of the resistance. In a quick transient of the enables from power-down at tt, without the sequencer, vraw then stood 53 mV below its final level when the fast phase ended, and vvar was 56 mV short at ready. The PMOS gate lines vp and vpc, about 11 pF of gate with the new units, were still falling from vdd through the whole fast phase, because the one 10 µA PMOS diode slewed them. The PMOS reference now runs at 50 µA (xpsink, xpref and xprefcas at five units each), and vp settles within the bias phase. The same transient then read vraw less vvar at ready of 2.1, 3.1 and 1.2 mV at tt, ss and ff, and the wake bench read 0.756 mV at tt on the extracted core with the other blocks as schematics (`signoff sim signoff/vco.toml wake --corner tt` on the bias block of commit 90de5b2, with the tail mirror's and buffer's wire loads already taken out). The power at tt rose from 6.126 to 6.92 mW.

## A stiffer vvar let the bias resistors' noise through

With vvar held by 83 pF, the FM term at 100 kHz rose towards the Leeson term. The noise bench at tt read the control line at 9.83 nV/√Hz at 100 kHz against 9.14 nV/√Hz before, and the row close_in_fm read 1.53 dB at tt and 2.09 dB at ff against its 3 dB (`signoff sim signoff/vco.toml noise --corner tt` and `--corner ff` on the bias block of commit 90de5b2). The largest parts at 100 kHz are now the four 21 kohm varactor bias resistors, 4.3 to 4.5 nV/√Hz each, and the 1 kohm vtune source, 3.97 nV/√Hz, while the filtered reference fell below them. By reading the netlist, a soft vvar moved with the half-A resistors' noise currents and carried part of that noise onto the half-B gates, which steer the other way, so the old figure sat below the resistors' own floor. The row still holds, and the floor is the core's, as the note on the datasheet's loop bandwidth says.

## The vvar filter's resistor did not set the bias block's size

The filter first needed 14 Mohm, about 14 mm of 0.35 µm high poly, because its capacitance had to stay small for the fast phase. Three kinds of resistor were weighed for it. The kit's extra-high poly is about six times as resistive a square, but in ngspice it loses its temperature coefficient, runs slowly and can give a false operating point of hundreds of volts. A MOS device in triode is small but nonlinear, and its value follows the process and the gate drive. High poly is linear, has a known temperature coefficient and makes only thermal noise, which the filter's own corner removes above it. Once vvar took 83 pF for the supply rejection, 4 Mohm gave the same corner, and the filter is drawn as 68 straight strips of 60 µm in 3672 µm², beside a MOS capacitor of 9561 µm². The bias block is 52771 µm² against the core's 42901 µm², and its size is set by the 70 pF of MIM on vtune, laid over its lower rows, and by the 142 PMOS units.

## The circuit faults moved to the levels that stay schematic

With every leaf block drawn, signoff simulates each block's extraction, so a planted fault that patches a block's schematic no longer matches its layout and voids the run instead of moving a row. The two circuit faults now patch the levels that stay schematic. tests/faults/inductor_loss_tenfold.patch writes the tankp inductor's loss as 35.4 ohm, which dropped the differential loop gain to 0.784 at tt, and tests/faults/buffer_bias_on_cascode_line.patch wires the buffer's bias pin to vcas, which raised the power at tt to 14.82 mW (`signoff sim signoff/vco.toml tank` and `power --corner tt` on patched copies of the design as it stood at commit 351dd2b, with the bias block still a schematic). A patch that gave the buffer's sinks a short channel in both the schematic and the layout broke the drawn row's metal spacing and LVS, so no layout-consistent sizing fault was kept.

## The tail mirror's odd finger counts

Fingers that share a drain come in twos, and the tail mirror's reference (5) and each sink (125) are odd. Each device therefore has one diffusion that ends on its own drain, the lone finger at the end of each segment of the centre row and the reference's last stripe, and no dummy can sit at such an end. Magic's latch-up rule LU.2 then flagged 332 n-diffusions more than 15 µm from a p-tap, since the only taps were the ring and two side strips, so tap strips now run below and above the array and above the cascodes. KLayout's psdm.1 found 0.35 µm of implant gap between the side tap strips and the ring, where 0.38 µm is needed, and the side strips now start 1.3 µm inside the ring with psdm bridging the joins. Before the MIMs were drawn, a 20 ns transient of the extracted mirror at tt took 30.39 s with its 520 instances and 0.38 s with its fingers merged (`PYTHONPATH=. python3 layout/simulation_time.py tail`).

## The output buffer's first drawing

A 1.6 µm square met5 pad at each tank entry failed the minimum metal-5 area of 4 µm² in both KLayout (m5.4) and Magic (met5.4), and the pads are now 2 µm square. The schematic's junction perimeters (pd=2 and ps=15 for a follower, pd=9 and ps=26 for a sink) were far below the drawn stripes', and the schematic now carries the drawn fingers' totals, which moved the buffer's gain by 0.0003 at tt.

## The bias block's first drawing

The separately generated resistor strips and their dummies left their psdm 0.26 µm apart, under KLayout's 0.38 µm (psdm.1), and one implant cover now spans each bank with its dummies. In the rows of small devices the only tap sat above the gate lines, more than 15 µm from the lowest diffusion (Magic's LU.2 and LU.3), and a vertical tap strip now stands before every small device. The two NMOS rows' straps ran into each other and now share one grid, and the vtune MIM array's met3 overlapped the PMOS rows' met3 until the rows moved 3.5 µm up.

## The drawn filter's strips stopped the operating point at ss

The first sign-off run with every block drawn (`signoff run signoff/vco.toml` in the working tree of commit 8069c28) failed every bench at ss that starts from an operating point, on "out of range for cosh" in a half-B varactor during source stepping. The extracted bias block carries the vvar filter as its 68 drawn strips, with 66 joints between them, and the same deck with the bias block's schematic in place of its extraction ran clean. The explicit op of each deck converged, and the transient's own op after it overflowed. Lowering the benches' shunt from 1 Tohm to 100 Gohm cleared the overflow, but it also lowered the passive tank's Rp per side at code 8, 0.8 V and tt from 323.5 to 296.8 ohm (300 Gohm gave 316.1, 1 Tohm 323.5, and no shunt 326.6 ohm, in the same .ac deck), so the shunt stays at 1 Tohm. layout/merge_units.py now folds each chain of series strips of one kit resistor into one instance of their total length, as LVS compares them, and moves the joints' wiring capacitance to the chain's first end. The failing deck then ran clean at ss with the 1 Tohm shunt.

## Runs recorded on the design before the close-in noise work

These runs were made on the design before the bias block's filter, the spur capacitors and the sequencer's clock gate changed, and only the long wake run and the push split at tt have been rerun since, as the paragraphs after each old figure give. They stay here as a record.

In a wake run of 20 µs at tt on the schematic core (`make wake-long` on commit 0d394f4), the carrier drifted by −0.0088 MHz/µs over the microsecond after ready and by −0.0033 MHz/µs 14 µs later. At 0.7 V of tuning, near the steepest varactor gain, the wake bench on the schematic core read a frequency error of 0.0002% at tt, 0.0001% at ss and under 0.0001% at ff (`signoff sim signoff/vco.toml wake --corner CORNER --at vtune=0.7`, commit 0d394f4), with vvar 0.8 mV below vraw at ready at tt and 2.6 mV at ss.

The same long run on the extracted core of commit 76d8c85 read a rise of 0.0144 MHz/µs over the microsecond after ready, and 45 kHz in all before the carrier stood still about 8 µs after ready. vvar stood 1.60 mV below vraw at ready and 1.53 mV at the end. The run took 45 minutes on one core. The doc/wake_tt.png curve now comes from it, in place of the kit-cell run of commit 94147d1.

`make wake-cells` runs the wake bench's deck on the macro with the sequencer as the kit cells of its routed netlist, stopped at 3.75 µs, and took 81 to 85 minutes a corner on one core. On commit 94147d1 it read the figures below, within 2 ns and 0.1 MHz of the wake bench of that commit's sign-off run. The ff corner's make step then exited non-zero, because `signoff sim --corner ff` judged the carrier against the band that the specification sets at tt. benches/wake_long.py now gives each run a copy of the limits without the rows that are set at other corners only, and a d_cosim run at ff with that change (`make wake-long WAKE_LONG_CORNER=ff WAKE_LONG_STOP=3.75u`) exited 0 with its four rows met.

| Figure | tt | ss | ff |
|---|---|---|---|
| Time from en to ready (µs) | 2.4234 | 2.4241 | 2.4232 |
| Frequency error at ready against 1 µs later (%) | 0.0001 | 0.0001 | 0.0001 |
| Tank amplitude error at ready against 1 µs later (%) | 0.051 | 0.248 | 0.032 |
| Carrier 1 µs after ready, code 8 and 0.8 V (GHz) | 1.7762 | 1.7329 | 1.8258 |
| Carrier at the divider input 1 µs after ready (V peak) | 0.704 | 0.670 | 0.715 |
| Drift over the microsecond after ready (MHz/µs) | −0.0015 | −0.0012 | +0.0025 |

The push bench's split by group (`make push-split`) read the table below in the sign-off run of commit de01ffd, in which CI still ran the split, and the split bench's own command at tt (commit d83f2c8) read the same.

| Group (MHz/V) | tt | ss | ff |
|---|---|---|---|
| Pair, inductor and the tank's DC level | 1.19 | 1.60 | 0.76 |
| Tail bias | 0.17 | 0.11 | 0.27 |
| Bank, through vraw | 0.02 | 0.01 | 0.01 |
| vvar | −0.54 | −0.68 | −0.83 |
| Output buffer and its bias | 0.26 | 0.17 | 0.48 |
| Not accounted for | −0.03 | −0.03 | 0.24 |
| Total | 1.07 | 1.18 | 0.92 |

On the current design the split at tt (`signoff sim benches/crossings.toml push_split --corner tt` on commit 6a4e928) read 1.19 MHz/V for the pair group, 0.159 for the tail bias, 0.006 for the bank, −0.594 for vvar, 0.252 for the buffer and −0.04 not accounted for, 0.973 MHz/V in all.
