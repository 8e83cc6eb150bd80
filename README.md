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
      bias (ibias in, fast-charge switches) ──> vtail_ref, vtail_gate, vcas, vbuf, vvar, vraw
         ^ bias_en, fast
 wake_sequencer <─ clk (16 MHz), en            ──> ready
 (islecolpittsvco: all of the above, pins vdd vss clk en ibias vtune bank[3:0] outp outn ready)
```

The pair's gates are AC-coupled to the opposite tank, so the differential mode is regenerative and the common mode degenerative. Each varactor is split into two equal halves biased at vvar less vtune, one with its gate and one with its well on the coupling MIM, so supply ripple on the tank raises one half and lowers the other. The tail current and vvar come from cascoded sources behind RC filters, which the sequencer bypasses while it wakes the core. The bank's bit inverters run from vraw, the unfiltered varactor level of about 1 V, so an off switch's terminals sit near 1 V and no device in the core sees more than the rail from gate to terminal.

## Results

Every figure below comes from one sign-off run, `signoff run signoff/vco.toml`, started by .ci/run on a clean clone of commit de01ffd, which ended SIGNOFF PASS. Each bench simulated the drawn core as Magic extracted it with its capacitance (`parasitics = "c"`), its parallel units merged by layout/merge_units.py, the tank tracks as kit met5 resistors of their drawn size, and the tail mirror, bias and output buffer as transistor netlists. The wake bench drives the macro's own pins, with the sequencer in d_cosim (Icarus) under the name of its kit-cell subcircuit, because the kit cells make the run about eight times slower. The same wake with the kit cells is a make target, whose figures are under Wake-up of the macro with its kit cells. The powerdown bench runs the macro with the sequencer as the kit cells of its routed netlist. The Source column says E (extracted core) or M (the model), in the specification's terms. The bank code is the one that the tuning bench chose at each corner, 9 at tt, 5 at ss and 14 at ff.

| Row | Limit | Source | tt (1.8 V, 27 C) | ss (1.62 V, −20 C) | ff (1.98 V, 85 C) |
|---|---|---|---|---|---|
| Frequency at 0.2 V tuning (GHz) | 1.73 or less | E | 1.7162 | 1.7225 | 1.7169 |
| Frequency at 1.4 V tuning (GHz) | 1.79 or more | E | 1.7988 | 1.8051 | 1.7966 |
| Differential tank swing (V peak) | 0.4 or more at ss | E | | 0.956, and 0.907 lowest of 8 mismatch samples | |
| Phase noise at 1 MHz, Leeson estimate (dBc/Hz) | −104 or less, stretch −110 at tt | E | −118.01 | −119.26 | −116.79 |
| Supply pushing (MHz/V) | 15 or less | E | 1.07 | 1.18 | 0.92 |
| Spur from 10 mV at 16 MHz (dBc), stretch | −45 or less | E | −49.19 | −50.68 | −48.02 |
| Time from en to ready (µs) | 4 or less | E | 2.425 | 2.425 | 2.425 |
| Frequency error at ready against 1 µs later (%) | 0.1 or less | E | 0.0001 | 0.0001 | 0.0001 |
| Tank amplitude error at ready against 1 µs later (%) | 2 or less | E | 0.050 | 0.246 | 0.031 |
| Carrier 1 µs after ready, code 8 and 0.8 V (GHz) | 1.73 to 1.79 at tt | E | 1.7762 | | |
| Carrier at the divider input 1 µs after ready (V peak) | 0.2 or more | E | 0.704 | 0.670 | 0.715 |
| Power (mW) | 7.6 or less at tt | E | 6.13 | | |
| Power-down current (µA) | 2 or less at ff | E | | | 0.41 |
| Model against the transistors, largest frequency error (%) | 0.5 or less | M against E | 0.341 | 0.420 | 0.208 |
| Differential loop gain, lowest of codes 0, 8, 15 | 2 or more | E | 2.67 | 3.05 | 2.27, and 2.20 lowest of 8 mismatch samples |
| One less the common-mode loop gain | 0.5 or more | E | 2.82 | 3.00 | 2.68, and 2.63 lowest of 8 mismatch samples |
| Off bank switch margin (V) | 0 or more | E | 0.571 | 0.613 | 0.508 |
| Largest gate-to-terminal voltage in the core less the supply (V) | 0.1 or less | E | 0.035 | 0.041 | 0.029 |
| Swing with vtune at 0 V and at vdd (V peak) | 0.4 or more | E | 0.925 | 0.970 | 0.866 |
| Frequency beyond the tuning range keeps the gain's sign | held | E | held | held | held |
| Passive Rp per side, code 8 and 0.8 V (ohm) | 300 or more | E | 324.7 | 322.0 | 329.0 |

The sequencer's rows ran once in the same sign-off run. The logic bench read 0 failures (row logic_bench) and 0 unknown outputs (row logic_reset), and the flow read 0 violations, a worst setup slack of 8.94 ns and a worst hold slack of 0.173 ns (rows flow_routed, flow_setup and flow_hold). The loop-gain rows also ran 8 mismatch samples at ss, where both read 2.95 at the least. At tt, outside CI, 2 of 8 mismatch samples stopped on an error in the operating point, and the design notes (The operating point stopped on a cosh overflow at tt with mismatch) say why. The passive Rp row belongs to the core's own configuration (`signoff run signoff/vco_core.toml`, same CI run), which also judges the core's DRC and LVS. All three planted faults of signoff/vco.toml and the layout fault of signoff/vco_core.toml were caught in that run.

The phase-noise figure is a Leeson estimate from .noise and the tank Q, because ngspice has no periodic noise analysis. Its noise factor counts the active circuit alone, since the tank's own loss noise, 13% of the shorted-tank .noise, is already the 1 in the noise factor. The figure is the sum of the Leeson term and the noise that the control lines' .noise brings through the varactor gain. The core's configuration ended SIGNOFF OPEN, because Magic's rule licon.16 flags every varactor unit, which KLayout's deck passes. That item and the other open items are listed with their reasons in signoff/pending, which CI prints. doc/datasheet.md gives the macro's characteristics and curves for you as a user.

### Sequencer logic

The logic bench runs the sequencer's RTL and its gate netlist from `make rtl` in Icarus, on the kit's functional cell models, around a model of the carrier's frequency error and amplitude. It counts over both designs.

| Row | Limit | Figure |
|---|---|---|
| Failures of the self-checking bench | 0 | 0 |
| Outputs still unknown one reference period after en falls from X | 0 | 0 |

The bench wakes the sequencer with en rising at 33 phases of the reference, drops en in every cycle of a wake at each of those phases, and toggles en 3000 times at random phases. In every wake, ready rose with the modelled carrier 6.3e-06% off, against 0.1%. The outputs cleared 2 ns after en fell in the gate netlist, whose flops carry 1 ns of delay, and at once in the RTL. Started from X with en high, neither design is judged until en falls, and one en low then clears every flop. The sequencer has no power-on reset, so en must stay low while vdd ramps.

### Settling after ready

The carrier is settled at ready, and stays so. In a wake run of 20 µs at tt on the schematic core (`make wake-long`, which runs `python3 benches/wake_long.py run --corner tt --stop 20u` on a copy of the wake bench under build/, on commit 0d394f4), the carrier drifts by −0.0088 MHz/µs over the microsecond after ready, 0.0005% of it, and by −0.0033 MHz/µs 14 µs later. Before commit ed24bab the fast phase left vvar 34 mV short and the same run read −0.69 MHz/µs, 0.039%.

At 0.7 V of tuning, near the steepest varactor gain, the wake bench on the schematic core read a frequency error of 0.0002% at tt, 0.0001% at ss and under 0.0001% at ff (`signoff sim signoff/vco.toml wake --corner CORNER --at vtune=0.7`, commit 0d394f4). vvar then stood 0.8 mV below its source at ready at tt and 2.6 mV at ss, within the 7 mV that the wake budget allows (`python3 benches/wake_long.py run --corner CORNER --stop 3.75u --at vtune=0.7`).

### Wake-up of the macro with its kit cells

`make wake-cells` runs the wake bench's deck on the macro with the sequencer as the kit cells of its routed netlist (build/flow/wake_sequencer.spice) in place of d_cosim, once at each corner, stopped at 3.75 µs (`python3 benches/wake_long.py run --corner CORNER --stop 3.75u --sequencer cells`). CI leaves it out, because each corner took 81 to 85 minutes on one core, against about 10 minutes for the wake bench. On commit 94147d1 it read the figures below, which agree with the wake bench of the results table within 2 ns and 0.1 MHz.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Time from en to ready (µs) | 4 or less | 2.4234 | 2.4241 | 2.4232 |
| Frequency error at ready against 1 µs later (%) | 0.1 or less | 0.0001 | 0.0001 | 0.0001 |
| Tank amplitude error at ready against 1 µs later (%) | 2 or less | 0.051 | 0.248 | 0.032 |
| Carrier 1 µs after ready, code 8 and 0.8 V (GHz) | 1.73 to 1.79 at tt | 1.7762 | 1.7329 | 1.8258 |
| Carrier at the divider input 1 µs after ready (V peak) | 0.2 or more | 0.704 | 0.670 | 0.715 |
| Drift over the microsecond after ready (MHz/µs) | | −0.0015 | −0.0012 | +0.0025 |

In that run the ff corner's make step exited non-zero, because `signoff sim --corner ff` judges every row at ff and so held the 1.8258 GHz carrier to the band that the specification sets at tt. benches/wake_long.py now gives each run a copy of the limits without the rows that are set at other corners only, and a d_cosim run at ff with that change (`make wake-long WAKE_LONG_CORNER=ff WAKE_LONG_STOP=3.75u`) exited 0 with its four rows met.

### Pushing by node

With `--split` the push bench steps the supply of one group of blocks at a time through a bench-side copy of the vco level, and prints each group's part. CI runs the total alone, and `make push-split` runs the split at tt, ss and ff. The figures below come from the same run as the table, in which CI still ran the split. The split bench's own command at tt (`signoff sim benches/crossings.toml push_split --corner tt`, commit d83f2c8) read the same figures at tt, and ss and ff were not run that way.

| Group (MHz/V) | tt | ss | ff |
|---|---|---|---|
| Pair, inductor and the tank's DC level | 1.19 | 1.60 | 0.76 |
| Tail bias | 0.17 | 0.11 | 0.27 |
| Bank, through vraw | 0.02 | 0.01 | 0.01 |
| vvar | −0.54 | −0.68 | −0.83 |
| Output buffer and its bias | 0.26 | 0.17 | 0.48 |
| Not accounted for | −0.03 | −0.03 | 0.24 |
| Total | 1.07 | 1.18 | 0.92 |

## Layout

layout/vco_core.py draws the core with gdstk from the kit's own device generators, run in Magic and written as GDS, and `make layout` writes build/layout/vco_core.gds. The pair is a cross-quad of four isolated p-well islands over one deep n-well with dummies. The divider and gate MIMs are mirrored about the centre line, the four varactor halves stand in a mirrored row, and the bank bits are mirrored with their switches on the centre line. The core is 42901 µm².

![The drawn core](doc/vco_core.png)

The picture comes from `make picture` (layout/picture.py). `make merged` extracts the core through signoff and merges its parallel units into build/layout/vco_core.spice, the netlist that the benches simulate.

## Model

model/vco.va is a Verilog-A model of the VCO for OpenVAF, and `make model` compiles it to build/model/vco.osdi. Each side is a Colpitts stage, as the pair is. It holds its inductor half with the series resistance of the inductor and the tank track, two varactor halves, each a charge q(V) of its gate-to-well voltage behind its MIM with its wiring and bias resistor, and C1 from tank to source, C2 from source to vss, the coupling MIM from its gate to the far tank and the gate resistor to vdd. An ideal sink draws the tail current from the source. The pair transistor is an EKV drain current of its vgs and vds, and its gate-source, gate-drain and drain-source capacitances are charges of their own voltages. A fixed capacitance and conductance at the tank, source and gate nodes and between them hold the rest of the passive tank. The ports are tankp, tankn, vdd, vss, vtune and vvar.

The model bench (benches/model.py) fits the model at its corner from the simulated netlist.

| Part | Block simulation |
|---|---|
| Varactor C(V) | bias-swept .ac of one half and its MIM |
| C1, C2, coupling MIM, gate resistor | .ac and operating point of the netlist's own devices |
| Tail current, the pair's running bias | operating point of the VCO |
| Pair current | DC sweep of the tankp transistor, vgs 0 to 1.0 V and vds 0.05 to 1.25 V, scaled to the tail current at the running bias |
| Pair capacitances | .ac of the tankp transistor along a gate and a drain sweep |
| Fixed parts and loss | passive tank's .ac, driven in antiphase at its tank, source and gate nodes in turn, less all of the above |

It searches the bank code as the tuning bench does, then runs the model and the transistors at seven tuning voltages from 0.2 to 1.4 V.

| Figure | tt | ss | ff |
|---|---|---|---|
| Bank code | 9 | 5 | 14 |
| Largest frequency error, limit 0.5 (%) | 0.341 | 0.420 | 0.208 |
| Largest local gain, model and transistors (MHz/V) | 150.7, 150.0 | 142.9, 142.1 | 141.7, 142.0 |
| Model swing at 0.8 V, differential peak (V) | 0.937 | 1.003 | 0.860 |
| Loaded tank Q of the model at 0.8 V | 9.22 | 9.45 | 9.04 |
| Free-running phase noise at 100 kHz (dBc/Hz) | −99.50 | −100.86 | −97.95 |
| Free-running phase noise at 1 MHz (dBc/Hz) | −119.50 | −120.86 | −117.95 |
| Crossover with the in-loop noise, the recommended loop bandwidth (kHz) | 34.0 | 29.1 | 40.7 |
| RMS phase from 1 kHz to 10 MHz (degrees) | 0.653 | 0.603 | 0.715 |

The figures come from `signoff sim -j 1 --samples 0 signoff/vco.toml model --corner CORNER` on commit d0f1592, which took 2.2 to 2.6 minutes a corner with one core each. The model runs 0.13 to 0.42% below the transistors at every tuning voltage. The loaded Q is that of the tank node with the pair off, at the carrier. The phase noise is Leeson's from the model's swing and Q with the 10 dB noise factor of the phase-noise budget, and the in-loop level of −90.13 dBc/Hz is that of a −203 dBc/Hz detector at the 16 MHz reference with N = 110. `colpitts.vco_model.phase_noise` draws the free-running and the locked curve from the printed figures. The design notes (The model ran high against the transistors) give the three attempts that led to this model.

## Sequencer flow

flow/openroad.sh takes the sequencer through the kit's stock OpenROAD flow (OpenROAD-flow-scripts on its sky130hd platform) at the 16 MHz reference. The flow repairs at two corners, the kit's slow Liberty at −40 C and 1.60 V and its fast Liberty at 100 C and 1.95 V, with a hold margin of 0.1 ns. flow/wake_sequencer.sdc derates every cell and net by 5%, early and late. Since en is asynchronous to the reference and its release passes two synchronising flops, the SDC bounds the paths from en to 10 ns and drops their hold and removal checks. Synthesis keeps the written state codes, so that an unused code still returns to OFF. The design fills a die of 60 by 60 µm with 57 logic and clock cells, 30 taps and 260 fill cells, and places no decap cell.

After the flow, the script reads the final design at each corner alone, with the committed SDC and the routed extraction, and prints the three figures of the flow rows. Its violations add the detailed router's DRC, KLayout's DRC of the final GDS with the flow's own deck, the antenna nets of the final routing, and the max slew, capacitance and fanout violations at each corner. A missing or unreadable report fails the run. It then writes wake_sequencer.spice, the routed netlist as kit cells with its taps and fill on vdd and vss and each signal net's extracted capacitance, for the macro.

| Figure | Slow | Fast | Row and limit |
|---|---|---|---|
| Worst setup slack (ns) | 8.940 | 9.609 | flow_setup, 0 or more |
| Worst hold slack (ns) | 0.649 | 0.173 | flow_hold, 0 or more |
| Violations | 0 | 0 | flow_routed, 0 |

The worst setup slack belongs to the 10 ns bound on en. Paths between flops have 58 ns or more of slack at the slow corner. These figures come from `signoff sim signoff/vco.toml flow --corner tt` on commit 0c23232, which took 81 s, and `make flow` on the same commit read the same. `make flow` leaves every product in build/flow/ and the routed netlist at build/flow/wake_sequencer.spice.

## Running it

You need the tools of the `chip` machine image on your PATH: ngspice 45 with its XSPICE code models and ivlng, Icarus Verilog, Yosys with read_slang, the sky130A kit under $PDK_ROOT, OpenROAD-flow-scripts under $FLOW_HOME (/opt/orfs/flow by default) with its OpenROAD and KLayout, and the `signoff` command, the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Set up and run the tests:

```
make setup && make && make test
```

`make setup` installs the Python packages of requirements.txt into a virtual environment in build/venv, from whichever python3 comes first on your PATH, and make puts that environment first on PATH for every target. The distribution's python3 refuses `pip install` outside a virtual environment, so you never install into it.

`make` also draws the core, extracts it, merges its parallel units and routes the sequencer. Run the sign-off of the core and of the whole VCO:

```
signoff run signoff/vco_core.toml
signoff run signoff/vco.toml
```

`bash .ci/run` does all of this, then prints signoff/pending and the time of each bench run. On a clean clone of commit de01ffd with 8 cores, three of them busy with kit-cell wake runs that were later cut off, it took 885 s. The wake bench took 572 to 592 s a corner, spur 237 to 246 s, powerdown 230 s, tune 180 to 229 s, model 177 to 207 s, flow 121 s, push 95 to 105 s, and every other run 62 s or less. That run read every figure of the results table as it stands.

The datasheet's curves come from recorded runs. `make sweep` runs the tuning bench at every bank code at tt (benches/datasheet.toml), `make wake-cells` runs the wake of the macro with its kit-cell sequencer at each corner, and the model's curves come from the sign-off run's model bench. `make curves SWEEP_COMMIT=... MODEL_COMMIT=... WAKE_COMMIT=...` then draws doc/tuning_tt.png, doc/phase_noise.png and doc/wake_tt.png with benches/curves.py and prints each run's commit under its curve, and `make curve-tuning`, `make curve-noise` and `make curve-wake` draw one each.

The crossing runs, outside CI, run each block's shortest bench where supply, temperature, passives and the bench current fall against the process (`make crossings`, with `make tank-mismatch` and `make spur-mismatch` for the mismatch runs, and `make push-split` for the pushing by group). The document Crossing runs lists the crossings, their figures and what is still open.

## Ports

The hard macro is cells/islecolpittsvco.sp. It holds the analog part (cells/vco.sp) and the sequencer as kit cells from the netlist that the sequencer's OpenROAD flow writes (build/flow/wake_sequencer.spice), and bias_en and fast are inner nets.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 16 MHz reference, counted only while en is high |
| en | input | wakes the macro when high, powers it down when low, and must be low while vdd ramps |
| ibias | input | 20 µA bench current into the macro |
| vtune | input | fine tuning, 0.2 to 1.4 V, from a source of 1 kohm or less |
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
| layout/ | the core's drawing, the merge of its extracted units, its picture |
| mk/ | make targets for the layout, the sequencer, the gm/ID tables, the model and the runs outside CI |
| signoff/ | locked limits, configuration, pending list |
| tests/ | pytest, and the planted faults in tests/faults/ |
| doc/ | datasheet and its curves, design review table, design notes, crossing runs |
