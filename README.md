# islecolpittsvco

islecolpittsvco is a power-gated differential Colpitts LC VCO hard macro for SKY130, tuned around 1.76 GHz, with a SystemVerilog wake-up sequencer. It is the local oscillator of a wearable patch's body-area radio and shares a 1.8 V rail with the patch's logic. A lumped 6.4 nH inductor with a Q of 10 lies outside the macro.

```
 vdd ─┬───────────────┬────────────────────────────────────────────┐
    3.2 nH         3.2 nH          (lumped inductor, Q 10)         │
 tankp ┤               ├ tankn ──────────────┐                     │
 ┌─────┴─── vco_core ──┴───────────┐   output_buffer ─ outp, outn ─┼─> divider input (AC-coupled)
 │ colpitts_pair   varactor_bank   │<─ vtune, bank[3:0], vvar, vraw│
 └───── srcp ──────── srcn ────────┘                               │
      tail_mirror (cascoded sinks, RC gate filter) <─ vtail_gate, vcas
      bias (ibias in, fast-charge switches, 70 pF on vtune) ──> vtail_ref, vtail_gate, vcas, vbuf, vvar, vraw
         ^ bias_en, fast
 wake_sequencer <─ clk (16 MHz), en            ──> ready
 (islecolpittsvco: all of the above, pins vdd vss clk en ibias vtune bank[3:0] outp outn ready)
```

The pair's gates are AC-coupled to the opposite tank, so the differential mode is regenerative and the common mode degenerative. Each varactor is split into two equal halves biased at vvar less vtune, one with its gate and one with its well on the coupling MIM, so supply ripple on the tank raises one half and lowers the other. The tail current and vvar come from cascoded sources behind RC filters, which the sequencer bypasses while it wakes the core. The bank's bit inverters run from vraw, the unfiltered varactor level of about 1 V, so an off switch's terminals sit near 1 V and no device in the core sees more than the rail from gate to terminal.

## Results

Every figure below comes from one sign-off run, `signoff run signoff/vco.toml`, in the working tree of commit 1bbfe5d, which ended SIGNOFF PASS with all 32 rows and 4 planted faults. Each bench simulated all four analog blocks as drawn, each as Magic extracted it with its capacitance (`parasitics = "c"`) with its parallel units and series strips folded by layout/merge_units.py, the tank tracks as kit met5 resistors of their drawn size, and the lines between the blocks as the estimated loads of cells/vco.sp. The wake bench drives the macro's own pins, with the sequencer in d_cosim (Icarus) under the name of its kit-cell subcircuit. The powerdown bench runs the macro with the sequencer as the kit cells of its routed netlist. The Source column says E (extracted blocks) or M (the model), in the specification's terms. The bank code is the one that the tuning bench chose at each corner, 8 at tt, 5 at ss and 13 at ff.

| Row | Limit | Source | tt (1.8 V, 27 C) | ss (1.62 V, −20 C) | ff (1.98 V, 85 C) |
|---|---|---|---|---|---|
| Frequency at 0.2 V tuning (GHz) | 1.73 or less | E | 1.72249 | 1.71760 | 1.72254 |
| Frequency at 1.4 V tuning (GHz) | 1.79 or more | E | 1.80698 | 1.80042 | 1.80388 |
| Differential tank swing (V peak) | 0.4 or more at ss | E | | 0.9647, and 0.9141 lowest of 8 mismatch samples | |
| Phase noise at 1 MHz, Leeson and FM terms (dBc/Hz) | −104 or less, stretch −110 at tt | E | −117.57 | −118.97 | −116.20 |
| FM term above the Leeson term at 100 kHz (dB), own row | 3 or less | E | 1.60 | 0.08 | 2.12 |
| Supply pushing (MHz/V) | 15 or less | E | 0.939 | 0.907 | 0.456 |
| Pushing through the control line, worst from 100 kHz to 100 MHz (MHz/V), own row | 5 or less | E | 3.026 | 2.734 | 3.155 |
| Spur from 10 mV at 16 MHz (dBc), stretch | −45 or less | E | −56.75 | −59.05 | −53.63 |
| FM sideband of that spur (dBc), own row | −55 or less | E | −62.33 | −64.56 | −59.59 |
| Time from en to ready (µs) | 4 or less | E | 2.4252 | 2.4253 | 2.4251 |
| Frequency error at ready against 1 µs later (%) | 0.1 or less | E | 0.0006 | 0.0013 | 0.0005 |
| Tank amplitude error at ready against 1 µs later (%) | 2 or less | E | 0.059 | 0.303 | 0.039 |
| vraw less vvar at ready (mV), own row | 7 or less | E | 1.288 | 3.412 | 0.392 |
| Carrier 1 µs after ready, code 8 and 0.8 V (GHz) | 1.73 to 1.79 at tt | E | 1.77079 | | |
| Carrier at the divider input 1 µs after ready (V peak) | 0.2 or more | E | 0.6204 | 0.5926 | 0.6301 |
| Power (mW) | 7.6 or less at tt | E | 6.939 | | |
| Power-down current (µA) | 2 or less at ff | E | | | 0.7171 |
| Model against the transistors, largest frequency error (%) | 0.5 or less | M against E | 0.1945 | 0.1292 | 0.2525 |
| Differential loop gain, lowest of codes 0, 8, 15 | 2 or more | E | 2.670 | 3.046, and 2.929 lowest of 8 mismatch samples | 2.259, and 2.205 lowest of 8 mismatch samples |
| One less the common-mode loop gain | 0.5 or more | E | 2.796 | 3.003, and 2.938 lowest of 8 mismatch samples | 2.642, and 2.598 lowest of 8 mismatch samples |
| Off bank switch margin (V) | 0 or more | E | 0.5722 | 0.6173 | 0.5066 |
| Largest gate-to-terminal voltage in the core less the supply (V) | 0.1 or less | E | 0.0308 | 0.0374 | 0.0244 |
| Swing with vtune at 0 V and at vdd (V peak) | 0.4 or more | E | 0.9465 | 0.9770 | 0.8849 |
| Frequency beyond the tuning range keeps the gain's sign | held | E | held | held | held |

The sequencer's rows ran once in the same sign-off run. The logic bench read 0 failures (row logic_bench) and 0 unknown outputs (row logic_reset), and the flow read 0 violations, a worst setup slack of 8.6503 ns and a worst hold slack of 0.1725 ns (rows flow_routed, flow_setup and flow_hold). All four planted faults of signoff/vco.toml were caught.

Each drawn block is also signed off alone, on its DRC in KLayout and Magic, its LVS, its extraction and one row that its drawing can move. The core's run (`signoff run signoff/vco_core.toml` in the working tree of commit 8069c28, whose core is the one above) ended SIGNOFF OPEN, because Magic's rule licon.16 flags every varactor unit, which KLayout's deck passes. The other three (`signoff run signoff/BLOCK.toml`, working tree of commit 1bbfe5d) ended SIGNOFF PASS, and the tail mirror's layout fault was caught by LVS there.

| Block row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Core, passive Rp per side at code 8 and 0.8 V (ohm) | 300 or more | 321.3 | 318.9 | 324.6 |
| Tail mirror, larger side's error against 25 times the reference at 0.5 V (%) | 1 or less | 0.155 | 0.109 | 0.285 |
| Bias, vraw less vvar 24 cycles after the fast phase (mV) | −3 to 3 | −0.628 | −0.180 | −0.724 |
| Bias, vvar against the schematic's level (mV) | −10 to 10 | 0.167 | 0.461 | −0.245 |
| Output buffer, differential gain at 1.76 GHz into the divider input | 0.818 or more | 0.8272 | 0.8221 | 0.8208 |

The phase-noise figure is a Leeson estimate from .noise and the tank Q, because ngspice has no periodic noise analysis, plus the FM term of the varactors' control line. Its noise factor counts the active circuit alone, since the tank's own loss noise, about 13% of the shorted-tank .noise, is already the 1 in the noise factor. The open items are listed with their reasons in signoff/pending, which CI prints. doc/datasheet.md gives the macro's characteristics and curves for you as a user.

Drawing the tail mirror, bias and output buffer moved some figures against the same design with those three as schematics with estimated wire loads (a partial sign-off run of commit 41dc914, stopped after the tank, tune, model, noise, push, spur, swing and wake benches had run). Each cause below was found by running the bench with one block back as its schematic (`signoff sim` on a copy of signoff/vco.toml without that block's layout key, working tree of commit 1bbfe5d).

| Figure | Schematic blocks | Drawn blocks | Cause |
|---|---|---|---|
| Carrier at the divider input 1 µs after ready, tt (V peak) | 0.7061 | 0.6204 | the drawn output buffer. The swing bench at ss read 0.5989, 0.6899 and 0.5957 V at the outputs with the bias, the buffer and the tail mirror back as schematics, against 0.6002 V all drawn. The buffer's own gain at 1.76 GHz moved only from 0.838 to 0.827, and what else in the drawn buffer lowers the output inside the VCO is not yet found |
| FM sideband of the spur, ff (dBc) | −63.45 | −59.59 | all three blocks, the tail mirror most. With one block back as its schematic it read −60.31 (bias), −61.49 (buffer) and −62.26 dBc (tail mirror) |
| Model against the transistors, ff (%) | 0.2341 | 0.2525 | the model's fit of the source node's capacitance, which the drawn tail mirror raises |

At ss, where the tuning bench kept code 5, the carrier at 0.8 V fell by 0.23%, from 1.77502 to 1.77093 GHz (the model bench's transistor runs), and its cause was not isolated. At tt and ff the tuning bench chose code 8 and 13 where it had chosen 9 and 14. The phase noise at 1 MHz moved by less than 0.2 dB and the differential loop gain by less than 2% at every corner.

### Close-in noise

Every varactor half is steered by vvar less vtune, so the noise of that control line is frequency noise at the full local gain. The noise bench sweeps the control line's .noise from 1 kHz to 10 MHz and adds its FM term to the Leeson term. The figures come from the same sign-off run, at code 8 and 0.8 V.

| Figure | tt | ss | ff |
|---|---|---|---|
| Local gain (MHz/V) | 150.5 | 124.4 | 172.2 |
| Control line noise at 100 kHz (nV/√Hz) | 9.831 | 9.334 | 10.310 |
| Leeson term at 100 kHz (dBc/Hz) | −101.21 | −101.80 | −100.15 |
| FM term at 100 kHz (dBc/Hz) | −99.61 | −101.71 | −98.02 |

Below about 100 kHz the control line's noise is the bias block's reference, flicker and all, behind a filter of 4 Mohm and 83 pF with its corner near 0.5 kHz. Above it the four 21 kohm varactor bias resistors and the 1 kohm vtune source set a floor near 9.5 nV/√Hz, which is why the FM term nearly equals the Leeson term at 100 kHz and 1 MHz (design notes, A stiffer vvar let the bias resistors' noise through).

### Supply rejection against the ripple's frequency

Each coupling MIM of the varactors feeds the tank's supply ripple through its bias resistor into vvar or vtune, so below a few megahertz the two lines ripple with the supply in the ratio of that MIM to their own capacitance. vvar holds 83 pF (70 pF of MOS capacitor in the bias block and the bank's 12 pF of MIM) and vtune 70 pF of MIM, so the control line ripples by about 2% of the supply where it rippled by 7% with 20 pF. The push bench runs an .ac of the mean control voltage of the four varactor halves per volt of supply from 100 kHz to 100 MHz and multiplies it by the local gain, and the own row ripple_pushing holds its worst at 5 MHz/V. doc/ripple.png in the datasheet gives the curves.

| Pushing through the control line (MHz/V) | tt | ss | ff |
|---|---|---|---|
| 100 kHz | 3.026 | 2.734 | 3.155 |
| 1 MHz | 2.555 | 2.234 | 2.748 |
| 4 MHz | 0.440 | 0.279 | 0.682 |
| 16 MHz | 2.265 | 2.115 | 2.181 |
| 48 MHz | 2.635 | 2.413 | 2.597 |
| 100 MHz | 2.680 | 2.449 | 2.648 |

`make ripple-transients` checked the .ac against transients with 10 mV of ripple (working tree of commit 1bbfe5d), with the loop filter's 1 kohm and with 10 kohm on vtune. The transient counts every path from the supply to the frequency, while the .ac counts the control line alone.

| Pushing (MHz/V), transient and .ac | tt | ss | ff |
|---|---|---|---|
| 1 MHz, 1 kohm | 2.189 and 2.555 | 1.889 and 2.234 | 2.328 and 2.748 |
| 16 MHz, 1 kohm | 2.447 and 2.265 | 1.894 and 2.115 | 3.354 and 2.181 |
| 1 MHz, 10 kohm | 1.331 and 0.521 | 1.266 and 0.444 | 1.706 and 0.678 |
| 16 MHz, 10 kohm | 1.614 and 2.342 | 0.665 and 2.166 | 2.647 and 2.292 |

With 10 kohm on vtune the control line itself ripples less at 1 MHz, and what the transient reads there comes from the paths outside it. Every figure stays under the row's 5 MHz/V.

### Spur

The spur bench fits the zero-crossing frequency and the swing of each cycle with a tone at 16 MHz, so it prints the FM and the AM sidebands apart beside the spectrum's two sidebands.

| Figure | tt | ss | ff |
|---|---|---|---|
| Spectrum's lower and upper sideband (dBc) | −61.09 and −56.75 | −61.85 and −59.05 | −60.96 and −53.63 |
| FM sideband (dBc) | −62.33 | −64.56 | −59.59 |
| AM sideband (dBc) | −60.93 | −62.43 | −58.66 |
| Pushing at 16 MHz (MHz/V) | 2.447 | 1.894 | 3.354 |

A 1.46 pF MIM from vdd into each cascode source supplies the ripple current of the sources' capacitance to vss, which the pair would otherwise carry, and vvar and vtune are each held by 70 pF or more, so the varactor halves see little of the ripple. Where the passives fall against the transistors (`make ripple-passives`, working tree of commit 1bbfe5d), the FM sideband read −58.26 dBc at ss_low_passives and −60.16 dBc at ff_high_passives, and the pushing through the control line 2.296 and 3.613 MHz/V.

Each merged varactor half in the netlist that signoff simulates is one instance of 170 units with m=170, which share one mismatch draw, so the mismatch rows in CI overstate the halves' spread. `make mismatch-scaled` runs the spur and tank benches on a copy of the merged core with the kit's own multiplier vm=170 in its place (`make core-vm`), whose mismatch is that of 170 units, with 8 samples at ss and at ff (working tree of commit 1bbfe5d). It is the extracted core with the varactors' scaled mismatch.

| Figure, 8 samples each | ss | ff | Limit |
|---|---|---|---|
| Spectrum's worst sideband (dBc) | −60.92 to −57.50 | −55.49 to −53.59 | −45 or less, stretch |
| FM sideband (dBc) | −67.16 to −63.12 | −62.27 to −59.73 | −55 or less |
| Differential loop gain, lowest of codes 0, 8, 15 | 2.944 to 3.070 | 2.210 to 2.277 | 2 or more |
| One less the common-mode loop gain | 2.958 to 3.015 | 2.612 to 2.652 | 0.5 or more |

### Sequencer logic

The logic bench runs the sequencer's RTL and its gate netlist from `make rtl` in Icarus, on the kit's functional cell models, around a model of the carrier's frequency error and amplitude. It counts over both designs.

| Row | Limit | Figure |
|---|---|---|
| Failures of the self-checking bench | 0 | 0 |
| Outputs still unknown one reference period after en falls from X | 0 | 0 |

The bench wakes the sequencer with en rising at 33 phases of the reference, holds READY for 200 reference cycles after every wake and fails on any edge of the gated clock there, wakes it again through a 5 ns low pulse of en from READY, drops en in every cycle of a wake at each of those phases, and toggles en 3000 times at random phases. The outputs clear within 2 ns of en falling in the gate netlist, whose flops carry 1 ns of delay, and at once in the RTL. Started from X with en high, neither design is judged until en falls, and one en low then clears every flop. The sequencer has no power-on reset, so en must stay low while vdd ramps.

The clock gate is shut in READY, so the sequencer draws no clock current while the carrier runs. `make sequencer-current` runs the routed netlist as kit cells through a wake at tt and averages its supply current over 16 whole reference cycles, and on commit 6a4e928 read 0.114 µA in READY and 6.653 µA in SETTLE, where the routed netlist of commit 39ab377, whose gate stayed open in READY, read 5.405 µA and 6.658 µA.

### Settling after ready

The carrier is settled at ready and stays so. In a wake run of 20 µs at tt on the extracted core (`make wake-long`, which runs `python3 benches/wake_long.py run --corner tt --stop 20u` on a copy of the wake bench under build/, commit 76d8c85), the carrier rose by 0.0144 MHz/µs over the microsecond after ready, 0.0008% of it, and by 45 kHz in all, 0.0025%, before it stood still about 8 µs after ready. vvar stood 1.60 mV below vraw at ready and 1.53 mV at the end, so that offset is a standing drop across the filter rather than charge that the fast phase left owing. The run took 45 minutes on one core.

## Layout

Each analog block is drawn by its own short script in layout/, which places, mirrors and wires devices from the kit's own generators (Magic's sky130 device generators, written as GDS) through the shared helpers of layout/drawing.py. `make layout` draws every block into build/layout/, and `make` also extracts each block through signoff and folds its parallel units into one instance a group with layout/merge_units.py, so that the benches simulate build/layout/BLOCK.spice.

| Block | Script | Arrangement | Size (µm) | Area (µm²) |
|---|---|---|---|---|
| vco_core | layout/vco_core.py | the pair as a cross-quad of four isolated p-well islands over one deep n-well with dummies, the divider and gate MIMs mirrored about the centre line, the four varactor halves in one mirrored row, the bank bits mirrored with their switches on the centre line | 212.3 × 202.1 | 42901 |
| tail_mirror | layout/tail_mirror.py | the reference and both sinks in one common-centroid array of the 4/1 unit with dummies at both row ends, the cascodes in rows above it, the filter MIMs beside the array on the gate line, the supply feed MIMs above the cascodes | 148.6 × 78.2 | 11624 |
| bias | layout/bias.py | the 142 PMOS units in one common-centroid row and their cascodes in a symmetric row, the seven 16/4 NMOS units in one row, both with dummies, the vvar filter as 68 straight high-poly strips with dummy strips beside its MOS capacitor at vvar's exit, the 70 pF of vtune MIM over the lower rows | 247.0 × 213.7 | 52771 |
| output_buffer | layout/output_buffer.py | the followers and their sinks mirrored about the centre line, each side on its tank track's axis | 90.3 × 16.3 | 1467 |

The areas are the figures BLOCK.area_um2 of each block's sign-off run. The vvar filter's two 2 Mohm resistors take 3672 µm² and its MOS capacitor 9561 µm², so neither sets the bias block's size, which the vtune MIMs and the PMOS rows do (design notes, The vvar filter's resistor did not set the bias block's size).

![The drawn core](doc/vco_core.png)

| Tail mirror | Bias | Output buffer |
|---|---|---|
| ![The drawn tail mirror](doc/tail_mirror.png) | ![The drawn bias block](doc/bias.png) | ![The drawn output buffer](doc/output_buffer.png) |

The pictures come from `make picture` (layout/picture.py). Each block is signed off alone in its own configuration (signoff/vco_core.toml, signoff/tail_mirror.toml, signoff/bias.toml and signoff/output_buffer.toml), which judges its DRC in KLayout and Magic, its LVS, its extraction and one row on the block alone.

## Model

model/vco.va is a Verilog-A model of the VCO for OpenVAF, and `make model` compiles it to build/model/vco.osdi. It has the specification's form, taken per side, because each Colpitts side's current pulses carry a second harmonic that a differential transconductor cannot make. Each side holds its inductor half with the series resistance of the inductor and the tank track, two varactor halves, each the charge of a polynomial C(V) of its gate-to-well voltage behind its MIM with its wiring and bias resistor, and C1 from tank to source, C2 from source to vss, the coupling MIM from its gate to the far tank and the gate resistor to vdd. The pair transistor is a single-ended tanh current of its own vgs, limited by the tail current, with its output conductance at the running bias from tank to source, and its gate-source, gate-drain and drain-source capacitances are charges of their own voltages. An ideal sink draws the tail current from the source. A fixed capacitance and conductance at the tank, source and gate nodes and between them hold the rest of the passive tank. The ports are tankp, tankn, vdd, vss, vtune and vvar.

The model bench (benches/model.py) fits the model at its corner from the simulated netlist.

| Part | Block simulation |
|---|---|
| Varactor C(V) | bias-swept .ac of one half and its MIM, fitted with the lowest-degree polynomial within 1% over the bias that the tuning and the swing reach |
| C1, C2, coupling MIM, gate resistor | .ac and operating point of the netlist's own devices |
| Tail current, the pair's running bias | operating point of the VCO |
| Pair current | DC sweep of the tankp transistor at its running vds, vgs 0 to 1.0 V, scaled to the tail current at the running bias |
| Pair output conductance and capacitances | .ac of the tankp transistor at the running bias and along a gate and a drain sweep |
| Fixed parts and loss | passive tank's .ac, driven in antiphase at its tank, source and gate nodes in turn, less all of the above |
| Control line's noise | .noise of the mean control voltage of the four varactor halves, 1 kHz to 10 MHz |

It searches the bank code as the tuning bench does, then runs the model and the transistors at seven tuning voltages from 0.2 to 1.4 V.

| Figure | tt | ss | ff |
|---|---|---|---|
| Bank code | 9 | 5 | 14 |
| Largest frequency error, limit 0.5 (%) | 0.1849 | 0.1291 | 0.2233 |
| Largest local gain, model and transistors (MHz/V) | 154.2 and 150.1 | 143.5 and 142.5 | 147.2 and 143.4 |
| Model swing at 0.8 V, differential peak (V) | 0.9120 | 1.0256 | 0.7676 |
| Loaded tank Q of the model at 0.8 V | 9.155 | 9.373 | 8.987 |
| Free-running phase noise at 10 kHz (dBc/Hz) | −69.19 | −71.61 | −66.92 |
| Free-running phase noise at 100 kHz (dBc/Hz) | −96.54 | −98.41 | −94.63 |
| Free-running phase noise at 1 MHz (dBc/Hz) | −116.80 | −118.64 | −114.89 |
| Crossover with the in-loop noise, the recommended loop bandwidth (kHz) | 50.4 | 41.4 | 61.7 |
| RMS phase from 1 kHz to 10 MHz (degrees) | 0.7774 | 0.7009 | 0.8646 |

The figures come from the model bench of the same sign-off run. The loaded Q is that of the tank node with the pair off, at the carrier. The free-running curve is the Leeson term, from the model's swing and Q with the 10 dB noise factor of the phase-noise budget, plus the FM term of the control line's .noise through the model's local gain at 0.8 V. The in-loop level of −90.13 dBc/Hz is that of a −203 dBc/Hz detector at the 16 MHz reference with N = 110, and the crossover and RMS phase come from the free-running curve, flat at the in-loop level below the crossover. The bench writes the curve as phase_noise.csv in its run folder. The model's swing runs up to 14% below the transistors' at ff, so its phase noise there is pessimistic by up to about 1 dB (design notes, The per-side tanh model ran low without the pair's output conductance).

## Sequencer flow

flow/openroad.sh takes the sequencer through the kit's stock OpenROAD flow (OpenROAD-flow-scripts on its sky130hd platform) at the 16 MHz reference. The flow repairs at two corners, the kit's slow Liberty at −40 C and 1.60 V and its fast Liberty at 100 C and 1.95 V, with a hold margin of 0.1 ns. flow/wake_sequencer.sdc derates every cell and net by 5%, early and late. Since en is asynchronous to the reference and its release passes two synchronising flops, the SDC bounds the paths from en to 10 ns and drops their hold and removal checks. Synthesis keeps the written state codes, so that an unused code still returns to OFF. The design fills a die of 60 by 60 µm with 57 logic and clock cells, 30 taps and 259 fill cells, and places no decap cell.

After the flow, the script reads the final design at each corner alone, with the committed SDC and the routed extraction, and prints the three figures of the flow rows. Its violations add the detailed router's DRC, KLayout's DRC of the final GDS with the flow's own deck, the antenna nets of the final routing, and the max slew, capacitance and fanout violations at each corner. A missing or unreadable report fails the run. It then writes wake_sequencer.spice, the routed netlist as kit cells with its taps and fill on vdd and vss and each signal net's extracted capacitance, for the macro.

| Figure | Slow | Fast | Row and limit |
|---|---|---|---|
| Worst setup slack (ns) | 8.650 | 9.525 | flow_setup, 0 or more |
| Worst hold slack (ns) | 0.648 | 0.173 | flow_hold, 0 or more |
| Violations | 0 | 0 | flow_routed, 0 |

The worst setup slack belongs to the 10 ns bound on en, at the enable of the clock gate. Paths between flops have 57.9 ns or more of slack at the slow corner. These figures come from the flow bench of the sign-off run of commit 76d8c85, which took 86 s. `make flow` leaves every product in build/flow/ and the routed netlist at build/flow/wake_sequencer.spice.

## Running it

You need the tools of the `chip` machine image on your PATH: ngspice 45 with its XSPICE code models and ivlng, Icarus Verilog, Yosys with read_slang, the sky130A kit under $PDK_ROOT, OpenROAD-flow-scripts under $FLOW_HOME (/opt/orfs/flow by default) with its OpenROAD and KLayout, and the `signoff` command, the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Set up and run the tests:

```
make setup && make && make test
```

`make setup` installs the Python packages of requirements.txt into a virtual environment in build/venv, from whichever python3 comes first on your PATH, and make puts that environment first on PATH for every target. The distribution's python3 refuses `pip install` outside a virtual environment, so you never install into it.

`make` also draws every analog block, extracts it, merges its parallel units and routes the sequencer. Run the sign-off of each drawn block and of the whole VCO:

```
signoff run signoff/vco_core.toml
signoff run signoff/tail_mirror.toml
signoff run signoff/bias.toml
signoff run signoff/output_buffer.toml
signoff run signoff/vco.toml
```

`bash .ci/run` does all of this, then prints signoff/pending and the time of each bench run. On a clean clone of commit a24cc6a with 8 cores and nothing else running, with an empty HOME, it took 1432 s and ended SIGNOFF PASS for vco, tail_mirror, bias and output_buffer and SIGNOFF OPEN for vco_core on its licon.16 tool item, with 310 tests passed and 16 expected misses. The wake bench took 934 to 962 s a corner, powerdown 381 s, spur 298 to 314 s, model 197 to 297 s, tune 244 to 290 s, push 177 to 183 s, flow 113 s, noise 86 to 87 s, every other run 35 s or less, and the tests 424 s beside the sign-off runs.

The datasheet's curves come from recorded runs. `make sweep` runs the tuning bench at every bank code at tt (benches/datasheet.toml), `make wake-long` runs the wake bench for 20 µs at tt, and the phase-noise curves come from the sign-off run's model bench. `make curves SWEEP_COMMIT=... MODEL_COMMIT=... WAKE_COMMIT=...` then draws doc/tuning_tt.png, doc/phase_noise.png, doc/wake_tt.png and doc/ripple.png with benches/curves.py and prints each run's commit under its curve (the ripple curve comes from the push bench of the same sign-off run as the phase-noise curves), and `make curve-tuning`, `make curve-noise`, `make curve-wake` and `make curve-ripple` draw one each.

The crossing runs, outside CI, run each block's shortest bench where supply, temperature, passives and the bench current fall against the process (`make crossings`, with `make tank-mismatch` and `make spur-mismatch` for the mismatch runs, `make push-split` for the pushing by group and `make push-ripple` for the pushing at 16 MHz by supply). `make mismatch-scaled` runs the spur and loop-gain benches with 8 mismatch samples at ss and ff on a copy of the merged core whose varactor halves mismatch as their 170 units do (`make core-vm`), `make ripple-passives` runs the spur and the ripple sweep at the passives crossings, and `make ripple-transients` checks the ripple sweep against transients at 1 and 16 MHz with 1 and 10 kohm on vtune. The document Crossing runs lists the crossings, their figures and what is still open. `make sequencer-current` measures the routed sequencer's supply current in SETTLE and in READY.

## Ports

The hard macro is cells/islecolpittsvco.sp. It holds the analog part (cells/vco.sp) and the sequencer as kit cells from the netlist that the sequencer's OpenROAD flow writes (build/flow/wake_sequencer.spice), and bias_en and fast are inner nets.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 16 MHz reference, counted only while en is high |
| en | input | wakes the macro when high, powers it down when low, and must be low while vdd ramps |
| ibias | input | 20 µA bench current into the macro |
| vtune | input | fine tuning, 0.2 to 1.4 V, from a source of 1 kohm or less, with about 74 pF to vss inside the macro |
| bank0 to bank3 | input | static coarse-bank code, frequency falls as the code rises |
| outp, outn | output | buffered carrier, to be AC-coupled into the divider |
| ready | output | high once frequency and amplitude have settled |

The macro has no power-on reset, because one that watches the supply would draw current in power-down. en low clears every flop of the sequencer at once, so you must hold en low while vdd ramps. An unused state code returns to OFF.

The outputs sit one NMOS gate-source voltage below vdd. Their mean level while running is 0.74 V at ss, 0.97 V at tt and 1.21 V at ff, with about 0.35 V of swing on each, so you must AC-couple them into a CML divider input, as benches/parts/divider_input.sp does (levels read from the swing bench at ss and the phase-noise bench's oscillating run at tt and ff, in the sign-off run of commit ceac523 on the schematic core, whose DC levels the extraction leaves as they were).

## Repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the tank level that joins the inductor and its tracks to the core |
| rtl/ | the wake sequencer |
| benches/ | ngspice decks, Python command benches, the sequencer's Icarus bench, bench-side parts |
| colpitts/ | phase-noise budget, measurements, gm/ID tables, ngspice runs, the model's fits |
| model/ | the Verilog-A model of the VCO |
| flow/ | synthesis of the sequencer to kit cells, its OpenROAD flow, constraints and routed netlist writer |
| layout/ | one drawing script a block, their shared placing and wiring helpers, the merge of extracted units, the varactors' scaled copy, the pictures |
| mk/ | make targets for the layout, the sequencer, the gm/ID tables, the model and the runs outside CI |
| signoff/ | locked limits, one configuration for the VCO and one for each drawn block, pending list |
| tests/ | pytest, and the planted faults in tests/faults/ |
| doc/ | datasheet and its curves, design review table, design notes, crossing runs |
