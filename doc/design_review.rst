Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete failing cases through it. A second review of the plan added cases S1 to S3, the review of the first cut added cases from T1 on, the review of the signed-off VCO added U1 to U6, and the review of the close-in noise work added V1 to V3. Each case below holds for the plan as it was reviewed. The last column says where the case stands in the design as built, and names the bench or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and where it stands
   * - R1
     - With uncoupled inductor halves and a tail on each side, the common mode resonates near 2.3 GHz with more loop gain than the differential mode, so a symmetric enable starts the common mode.
     - serious
     - Each pair gate is AC-coupled to the opposite tank and biased at vdd through poly, so the differential mode is regenerative and the common mode degenerative.
     - The tank bench prints the differential and common-mode loop gains at codes 0, 8 and 15 at each corner, held by the rows loop_gain_dm (2 or more) and loop_gain_cm (one less the common-mode gain, 0.5 or more). In the sign-off run of commit 99e4fd0 on the extracted core, the lowest differential loop gain read 2.67, 3.05 and 2.27 at tt, ss and ff, and the common-mode loop gains −1.68 or lower. Every oscillating bench that starts from an operating point is started by a 1 fC kick into tankp, the wake bench starts from the supply ramp, and every oscillating bench prints vcm_pk_v beside the differential swing (about 0.05 V against about 0.9 V). Until commit 5c022c9 the kick was a trrandom source with a delay, which ngspice 45 runs silent (design notes, The start-up seed gave no current).
   * - R2
     - The enable reached the state only through the synchroniser, so with the reference stopped the core kept running, and with the reference running about ten flops drew 4.8 µA at ff against 2 µA.
     - serious
     - en low resets every flop asynchronously and closes a kit clock gate. Only the release is synchronised.
     - The logic bench drops en in every cycle of a wake at many phases of the reference, on the RTL and the gate netlist, and checks that every output is 0 within 10 ns, every flop within one reference period, and that the flop clock does not rise with en low (row logic_bench). The powerdown bench simulates the macro with the sequencer as the kit cells of its routed netlist and the clock running, at ff and 85 C, from a supply ramp with en low, averaged from 6 to 8 µs, and read 0.41 µA in all in the sign-off run of commit de01ffd on the extracted core.
   * - R3
     - The bank switch terminals had no DC path, so from a supply ramp an on switch stayed off, and from an operating point an off switch conducted at every negative peak.
     - serious
     - Both terminals of every switch return through 51 kohm of poly to the complement of the bit.
     - The wake bench starts from a supply ramp with no operating point. The tune bench prints each off switch's margin below its terminals (row bank_off_switch) and checks that frequency falls with code over the searched codes, two at least (row bank_monotonic). The wake bench met its rows at every corner, and the off switches stayed at least 0.508 V below their terminals, in the sign-off run of commit 99e4fd0 on the extracted core.
   * - R4
     - With the pair's body at vss its junctions move with vdd and push the frequency by 10 to 23 MHz/V at ss.
     - serious
     - Each pair device sits in an isolated p-well over deep n-well with its body tied to its source.
     - The push bench runs at every corner in CI and prints the total. `make push-split` runs it outside CI with `--split`, which steps the supply of one group of blocks at a time through a bench-side copy of the vco level (benches/parts/vco_split.sp). In the sign-off run of commit 99e4fd0 on the extracted core, where CI still ran the split, it read 1.07, 1.18 and 0.92 MHz/V in all at tt, ss and ff, of which the pair carries 1.19, 1.60 and 0.76 MHz/V. The parts add up to the total within 0.03 MHz/V at tt and ss and within 0.24 MHz/V at ff.
   * - R5
     - The local varactor gain at 0.8 V is 170 to 300 MHz/V, so vvar from an uncascoded source adds about 9 MHz/V of pushing, and an NMOS fast-charge switch is off at ss.
     - serious
     - vvar comes from a cascoded PMOS source, and the fast-charge switches are transmission gates.
     - The push bench prints dvvar/dvdd and the part of the pushing that comes through vvar (0.0037, 0.0061 and 0.0005 V/V, and −0.54, −0.68 and −0.83 MHz/V at tt, ss and ff), the noise bench the local gain at 0.8 V (149, 122 and 173 MHz/V), and the tune bench the largest local gain, all in the sign-off run of commit 99e4fd0 on the extracted core. A wake run at 0.7 V, near the steepest local gain, is made outside CI with `signoff sim signoff/vco.toml wake --corner CORNER --at vtune=0.7`. On commit 0d394f4 it read a frequency error of 0.0002% at tt, 0.0001% at ss and under 0.0001% at ff against 0.1%, and vvar stood 0.8 mV below its source at ready at tt.
   * - R6
     - The plan's swing was above the Colpitts current limit, the start-up margin ignored the source pole, and long varactor units have a Q near 1.
     - moderate
     - Budgets use the current-limited swing and the full start-up expression. Varactor units are 2 µm by 0.18 µm.
     - The tank bench prints Rp per side at codes 0, 8 and 15 and at 0.2, 0.8 and 1.4 V (265.6 ohm at the least, code 15 and 0.2 V at ss, in the sign-off run of commit 99e4fd0 on the extracted core). The crossing runs, recorded in Crossing runs, hold the bench current at 0.8 times nominal at ss and 1.2 times at ff. At ss with 0.8 times the current the swing reads 0.7774 V and the phase noise −119.13 dBc/Hz, and every row of the swing, tank, tune, wake and noise benches holds there, on commit ba81d0f.
   * - R7
     - No bench fixed its time step, so trapezoidal integration read frequency low by up to 0.37%, and no CPU budget existed.
     - serious
     - Frequency benches use trapezoidal integration with a maximum step of 5.7 ps. The tune bench searches at most four codes.
     - tests/test_ideal_tank.py runs an ideal 6.4 nH and 1.278 pF tank through the same options and measurement code and reads 1.760 GHz within 0.05%. CI prints each bench run's time.
   * - S1
     - Supply ripple at 16 MHz reaches the varactor gates through their coupling MIMs while the wells stay at vtune, giving a spur near −29 dBc against −45 dBc.
     - serious
     - Each varactor is split into equal halves, one with its gate and one with its well on the coupling MIM, both biased at vvar less vtune, so common-mode ripple raises one half and lowers the other.
     - The spur bench puts 10 mV at 16 MHz on the supply for 1.2 µs at every corner and reads the sideband (stretch row spur). With the split halves and 10 pF of MIM on vvar it read −49.19, −50.68 and −48.02 dBc at tt, ss and ff in the sign-off run of commit 99e4fd0 on the extracted core, so the stretch row is met.
   * - S2
     - Capacitance-only extraction leaves out the tank tracks' resistance, which can cut Rp by a fifth and pull the ss swing under 0.4 V while the extracted row passes.
     - serious
     - The tracks' resistance is calculated from the drawn geometry and added as kit metal resistors between the inductor and the extracted core.
     - `make layout` prints each tank track's width, length and squares (39.98 µm by 13.15 µm of met5, 0.329 squares), cells/tank.sp writes them as sky130_fd_pr__res_generic_m5 between each inductor half and the core, and the layout script stops when the two differ. Every bench that holds the core simulates the tracks.
   * - S3
     - A directly connected CML divider input is nearly off at the followers' DC level at ss, while the function row still passes.
     - moderate
     - The outputs are AC-coupled into the divider input, which has its own bias.
     - benches/parts/divider_input.sp holds the kit MIMs and input bias, and the wake bench fails unless the CML pair's output switches (80% of its full swing).
   * - T1
     - Both terminals of an off bank switch returned to vdd, and the tank swing coupled onto them through the bank MIM, so the off switches saw 2.21 V from gate to terminal at tt and 2.40 V at ff, above the 1.95 V range of the 1.8 V devices.
     - serious
     - The bank bit inverters run from vraw, the unfiltered varactor level of about 1 V from the bias block, so an off switch's terminals return to about 1 V and an on switch's to vss.
     - Row gate_stress, in the tune bench's oscillating runs at every corner, holds the largest gate-to-terminal voltage of any MOS in the core less the supply at 0.1 V or less. Row bank_off_switch stays. In the sign-off run of commit 99e4fd0 on the extracted core, gate_stress read 0.035, 0.041 and 0.029 V at tt, ss and ff, and bank_off_switch 0.571, 0.613 and 0.508 V.
   * - T2
     - The top cell vco has bias_en and fast as pins and no clk, en or ready, so the wake and power-down rows judge a bench assembly, not the macro.
     - serious
     - cells/islecolpittsvco.sp has the specification's pins and holds vco and the sequencer as the kit cells of the netlist that the sequencer's OpenROAD flow writes. bias_en and fast are inner nets.
     - The wake bench drives the macro's pins from a supply ramp with en held low and no bench reset, with the sequencer in d_cosim under its kit-cell subcircuit's name, and met its rows at every corner in the sign-off run of commit de01ffd (t_ready 2.425 µs, frequency error 0.0001%). The powerdown bench runs the macro with the routed kit-cell sequencer from a supply ramp with en low and the reference running, and read 0.41 µA at ff in the same run. The same wake on the macro with the sequencer as the routed kit cells (`make wake-cells`, outside CI, commit 94147d1) read t_ready 2.4234, 2.4241 and 2.4232 µs and a frequency error of 0.0001% at tt, ss and ff.
   * - T3
     - With en as the only control, en high while vdd ramps clears nothing, and the state can power up as READY.
     - serious
     - No power-on reset. The datasheet requires en low while vdd ramps, an unused state code returns to OFF, and one en low clears every flop from X.
     - The logic bench starts one sequencer from X with en low and one from X with en high, on the RTL and the gate netlist. With en high it judges nothing until en falls. The RTL then reads READY, because its case statement takes the unknown state as an unused code, while the gate netlist stays unknown. One en low clears every flop of both, and every state code outside the table returns to OFF. `signoff sim signoff/vco.toml logic --corner tt` on commit a2602cb read unknown_outputs = 0 (row logic_reset) and failures = 0 (row logic_bench). The datasheet requires en low while vdd ramps, and the wake and powerdown benches hold en low through their supply ramps.
   * - T4
     - A model whose capacitance comes from a small-signal .ac misses the oscillating transistors by 0.6 to 1.05%, against the 0.5% of model_track.
     - serious
     - The model's varactor charge depends on the instantaneous voltage across it, fitted from a bias-swept C-V of one half with its MIM in series. Each side is a Colpitts stage with its own source and gate, whose transistor current and capacitances are fitted to simulations of the pair transistor, so that the model makes the pulses and the harmonics of the pair itself.
     - model_track read 0.341% at tt, 0.420% at ss and 0.208% at ff (`signoff sim -j 1 --samples 0 signoff/vco.toml model --corner CORNER`, commit d0f1592, and the same in the sign-off run of commit de01ffd), the model low at every tuning voltage. The design notes (The model ran high against the transistors) give the three attempts.
   * - T5
     - The schematic wrote each varactor half as one cap_var_lvt with vm=170, which LVS compares as one unit and which leaves out 169 copies of the model's fixed gate-to-substrate capacitance. Magic extracts no p-well to deep n-well or n-well to substrate diode, so diodes in the LVS schematic never match.
     - serious
     - Each half is written as w=2 l=0.18 m=170, the drawn unit count. The pair's p-well to deep n-well junctions are at the tank level beside the extracted core, from the drawn area and perimeter, and the half-B wells' junctions are the plain capacitors that Magic already extracts, counted once.
     - LVS of vco_core at its corners (`signoff run signoff/vco_core.toml`). tests/test_varactor_multiplier.py compares one kit varactor with m = 2, with vm = 2 and as two instances at tt, and reads 4.7979 fF for m = 2 and for two instances and 0.1500 fF less for vm = 2.
   * - T6
     - 170 separate cap_var_lvt instances simulate about 270 times slower than one instance with m = 170, so an extracted core with 680 units would take the wake bench to hours a corner.
     - serious
     - layout/merge_units.py merges the identical parallel units of the extracted netlist into one instance each, the varactor units and the transistor fingers alike, and the benches simulate that netlist through signoff's `extracted` key. Signoff checks it against the schematic.
     - One half of 170 units took 78.2 s for a 20 ns transient at tt against 0.29 s for one kit instance with m = 170 (`PYTHONPATH=. python3 layout/simulation_time.py half`). The merged core in its tank takes 1.74 s for the same transient, against 2.04 s for the schematic core (`PYTHONPATH=. python3 layout/simulation_time.py core`). With the merged netlist, CI on a clean clone of commit 39c08f1 took 1356 s on 8 cores, and its longest bench run was the wake bench at 993 s.
   * - T7
     - In the wake run at tt the carrier still fell by about 0.6 MHz each microsecond at ready, and "settled at ready" rested on a drift that no row bounded.
     - moderate
     - The fast phase left vvar 34 mV short of its source, because the 10 pF of vvar decoupling had outgrown the varactor branch, and the filter (652 kohm and 14.7 pF) then pulled vvar up with a time constant of 9.6 µs. The branch now carries 200 µA, and fast charge sees 2.35 kohm and 16.1 pF, a time constant of 38 ns.
     - `make wake-long` runs the wake bench to 20 µs outside CI and tracks the carrier and the slow nodes. At tt the carrier fell by 0.69 MHz/µs after ready before the change and by 0.009 MHz/µs after it (0.0005% over the first microsecond).
   * - T8
     - The specification says that frequency and amplitude are settled at ready, and the wake bench measured only the frequency.
     - moderate
     - The wake bench measures the tank amplitude at ready against 1 µs later.
     - Row wake_amplitude, 2% or less at every corner. It read 0.050%, 0.247% and 0.031% at tt, ss and ff in the sign-off run of commit 99e4fd0 on the extracted core.
   * - U1
     - Every varactor half is steered by vvar less vtune, so vvar's noise is frequency noise at the full local gain (149 MHz/V at tt). vvar came from the bias block's reference through one RC filter (646 kohm, 14.7 pF, corner 16.7 kHz), and its .noise read 57.8 nV/√Hz at 100 kHz, mostly the flicker noise of xpsink and xref. The FM term was −84.3 dBc/Hz at 100 kHz, 15 dB above the datasheet's −99.5 dBc/Hz there, and the datasheet's loop bandwidth and RMS phase left it out, because the noise bench ran .noise at 1 MHz only.
     - serious
     - xref and xpsink are 16/4 fingers, 16 times the unit's area at its density. The filter is 14 Mohm of high poly into 8 pF of MOS capacitor beside the bank's capacitance on vvar, a corner of 0.54 kHz at tt. The four 21 kohm varactor bias resistors stay, because halving them costs Rp that has no margin at ff. The model bench builds the free-running curve from the Leeson term plus the FM term of the control line's .noise through the model's local gain, and takes the crossover and RMS phase from it.
     - The noise bench sweeps the control line's .noise from 1 kHz to 10 MHz at every corner and prints the control noise, the Leeson term and the FM term at 10 kHz, 100 kHz and 1 MHz. Row close_in_fm, the FM term at 100 kHz at most 3 dB above the Leeson term, read 0.86, −0.62 and 1.39 dB at tt, ss and ff in the sign-off run of commit 76d8c85, with control noise of 9.14 nV/√Hz at 100 kHz at tt. The model bench in the same run gave a crossover of 50.4, 41.4 and 61.7 kHz and an RMS phase of 0.777, 0.701 and 0.865° at tt, ss and ff. Design notes, The datasheet's loop bandwidth left out the noise of vvar.
   * - U2
     - The spur was frequency modulation from a pushing at 16 MHz eight times the static one. At tt the zero-crossing frequency swung 83 kHz for 10 mV of ripple at 16 MHz, an FM sideband of −51.7 dBc beside an AM sideband of −60.9 dBc, and the push bench cannot see that path.
     - moderate
     - The ripple split (`make push-ripple`) put the pushing at 16 MHz in the tank's own supply paths and not in the p-well junctions. A 1.46 pF MIM from vdd into each cascode source feeds the ripple current of the sources' capacitance to vss from the supply rather than from the pair, and 10 pF on vtune in the bias block makes vtune ripple as vvar does, so the varactor halves cancel.
     - The spur bench prints spur.fm_dbc, spur.am_dbc and spur.push_16mhz_mhz_per_v beside the spectrum's sidebands at every corner. Row spur_fm, −55 dBc or lower, read −60.39, −64.49 and −56.07 dBc at tt, ss and ff in the sign-off run of commit 76d8c85, with the pushing at 16 MHz 3.06, 1.91 and 5.03 at tt, ss and ff MHz/V. `make spur-mismatch` at ss on commit 76d8c85 read −57.82 to −41.27 dBc for the spectrum and −60.56 to −41.99 dBc for the FM sideband over 8 samples, which stays open in signoff/pending because each merged varactor half shares one mismatch draw. Design notes, The spur was frequency modulation from the tank's own supply paths.
   * - U3
     - The specification's model has a tanh transconductor and a varactor polynomial fitted per corner, while the model that tracked used an EKV device each side and the kit's two-tanh C(V). A differential tanh ran 0.64% high, because it makes none of the second harmonic of each side's pulses.
     - moderate
     - Each side's device current is a single-ended tanh of its own vgs, scaled to the tail current at the running bias, with the pair's output conductance at that bias from tank to source. Each varactor half is the charge of a polynomial C(V) fitted at the corner over the bias that the tuning and the swing reach. This form is now model/vco.va, the only model.
     - Three attempts at tt read 0.503%, 0.303% and 0.097% (design notes, The per-side tanh model ran low without the pair's output conductance). Row model_track read 0.185, 0.129 and 0.223% at tt, ss and ff in the sign-off run of commit 76d8c85.
   * - U4
     - .ci/run and the README's set-up called `python3 -m pip install`, which the distribution's python3 refuses outside a virtual environment.
     - minor
     - `make setup` installs requirements.txt into build/venv from the first python3 on PATH, and every make target runs from it. .ci/run installs python3-venv where the distribution leaves it out.
     - .ci/run passed on a clean clone of commit 76d8c85 with an empty HOME and a folder holding only /usr/bin/python3 first on PATH, so the virtual environment came from the distribution's Python 3.13. /usr/bin itself was not put first, because it also holds older Icarus Verilog, Verilator and KLayout than the ones that PATH gives.
   * - U5
     - A filter corner near 1 kHz behind 646 kohm needs about 250 pF on vvar, which the 200 µA branch cannot charge in the 8-cycle fast phase, and a slow creep afterwards would pass the 0.1%-in-1-µs row with the carrier far off.
     - serious
     - The filter takes its corner from 14 Mohm and keeps 21 pF on vvar at tt, so C·ΔV/I is 105 ns within the 0.5 µs fast phase. The fast-charge transmission gate is three times wider, and a second, small one precharges the filter's midpoint. Ready stays at 2.425 µs.
     - Row wake_vvar, vraw less vvar at ready at most 7 mV, read 1.603, 4.841 and 0.577 mV at tt, ss and ff in the sign-off run of commit 76d8c85, and the power-down current read 0.411 µA at ff. The 20 µs wake run at tt (`make wake-long`, commit 76d8c85) drifted by 0.0144 MHz/µs over the microsecond after ready and by 45 kHz, 0.0025%, in all, and vvar stood 1.60 mV below vraw at ready and 1.53 mV at the end. Design notes, A larger vvar filter could not be charged in the fast phase.
   * - U6
     - The clock gate's enable was en, so in READY the sequencer's flops and clock tree toggled at 16 MHz beside the tank for as long as the carrier ran.
     - moderate
     - The gate opens only while en is high and the state is not READY with ready high. en's fall clears the state asynchronously, which opens the gate again.
     - The logic bench holds READY for 200 reference cycles after every wake and fails on any edge of the gated clock, and wakes again through a 5 ns low pulse of en from READY, on the RTL and the gate netlist (row logic_bench, 0 failures in the sign-off run of commit 76d8c85). The planted fault tests/faults/sequencer_clock_in_ready.patch puts the enable back to en and is caught there. `make sequencer-current` read 5.405 µA in READY before, on the routed netlist of commit 39ab377, and 0.114 µA after, on commit 6a4e928, at tt, against 6.658 and 6.653 µA in SETTLE.
   * - V1
     - Each merged varactor half was one instance with m=170, which leaves the kit varactor's own multiplier vm at 1, and the kit scales the varactor's mismatch by 1/sqrt(vm), so every half mismatched as one unit, about 13 times too widely. The spur-mismatch item (1 of 8 samples at −41.3 dBc at ss) judged a spread that the drawn array does not have.
     - serious
     - The netlist that signoff compares keeps m=170, because signoff reads a vm half as one unit of w=2. `make core-vm` writes a simulation copy of the merged core (layout/varactor_scale.py) with vm=170 and 25.35 fF from each terminal to the substrate terminal, the fixed capacitors that vm leaves out. The spur and tank benches take that copy with `--core`, and `make mismatch-scaled` runs them with 8 samples at ss and at ff.
     - tests/test_varactor_scale.py compares one half with m=170 and in the vm form at 1.76 GHz and tt: 289.010 fF and Q 193.05 at −0.6 V, 407.021 fF and Q 23.23 at 0.2 V, 699.666 fF and Q 37.11 at 0.8 V in both. `make mismatch-scaled` (working tree of commit 1bbfe5d, the extracted core with the varactors' scaled mismatch) read the FM sideband at −63.12 dBc or lower at ss and −59.73 dBc or lower at ff, the spectrum's worst sideband at −53.59 dBc or lower, and the differential loop gain at 2.210 or more, over 16 samples. The spur-mismatch item is closed on these figures. signoff/pending keeps a tool: item that says why the CI mismatch rows still use the shared draw.
   * - V2
     - The pushing depended steeply on the ripple's frequency: 0.97 MHz/V static but 8.9 at 1 MHz and 6.6 at 4 MHz at tt, so 10 mV of ripple at 1 MHz from the shared rail gave an FM sideband near −27 dBc. The half-A coupling MIMs fed the supply ripple through their 21 kohm bias resistors into vvar, which only 20 pF held, while the half-B ones fed vtune, which the loop filter holds.
     - serious
     - An .ac of the control line per volt of supply confirmed the path: 7.10% from 100 kHz to about 1 MHz at tt on the schematic, vvar nearly all of it. vvar now holds 83 pF (70 pF of MOS capacitor in the bias block and the bank's 12 pF) and vtune 70 pF of MIM. The larger filter is charged in the fast phase by a 600 µA vvar branch behind a 50 µA PMOS reference, which settles the gate lines within the bias phase (U5), and its resistance fell to 4 Mohm for the same corner near 0.5 kHz (U1).
     - The push bench prints the worst pushing through the control line from 100 kHz to 100 MHz at every corner, held at 5 MHz/V by the own row ripple_pushing: 3.026, 2.734 and 3.155 MHz/V at tt, ss and ff in the sign-off run of the working tree of commit 1bbfe5d, with the curve in the datasheet. `make ripple-transients` on the same tree read 1.889 to 3.354 MHz/V at 1 and 16 MHz with 1 kohm on vtune and 0.665 to 2.647 MHz/V with 10 kohm. Row close_in_fm read 1.60, 0.08 and 2.12 dB and wake_vvar 1.288, 3.412 and 0.392 mV in the same run. Design notes, Supply ripple moved vvar less vtune by 7% below a few megahertz, and The PMOS gate lines were still settling when the fast phase ended.
   * - V3
     - The cancellation of the 16 MHz ripple rested on matching MIM against MOS, junction and wiring capacitance, and the kit moves MIM density by about 11% against the others. At ff the FM sideband read −56.07 dBc against the own row's −55.
     - moderate
     - With vvar and vtune each held by 70 pF or more (V2), the control line carries little of the ripple at 16 MHz, and an 11% change in one side of that balance moves little: in the .ac of the schematic at tt, 40 and 80 pF added to vtune beside 60 pF added to vvar gave 0.41% and 0.16% of the supply at 10 MHz. The feed MIMs at the cascode sources still balance against C2's MIM with the cascode drains and wiring, which were not rebuilt from like devices, and signoff/pending says so.
     - `make ripple-passives` (working tree of commit 1bbfe5d) read the FM sideband at −58.26 dBc at ss_low_passives and −60.16 dBc at ff_high_passives, and ripple_pushing at 2.296 and 3.613 MHz/V. With the scaled varactor mismatch of V1 the FM sideband stayed at −59.73 dBc or lower at ss and ff. Row spur_fm read −62.33, −64.56 and −59.59 dBc at tt, ss and ff in the sign-off run.
