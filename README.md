# islecolpittsvco

islecolpittsvco is a power-gated differential Colpitts LC VCO hard macro for SKY130, tuned around 1.76 GHz, with a SystemVerilog wake-up sequencer. It is the local oscillator of a wearable patch's body-area radio and shares a 1.8 V rail with the patch's logic. A lumped 6.4 nH inductor with a Q of 10 lies outside the macro.

```
 vdd ─┬───────────────┬────────────────────────────────────────────┐
    3.2 nH         3.2 nH          (lumped inductor, Q 10)         │
 tankp ┤               ├ tankn ──────────────┐                     │
 ┌─────┴─── vco_core ──┴───────────┐   output_buffer ─ outp, outn ─┼─> divider input (AC-coupled)
 │ colpitts_pair   varactor_bank   │<─ vtune, bank[3:0], vvar      │
 └───── srcp ──────── srcn ────────┘                               │
      tail_mirror (cascoded sinks, RC gate filter) <─ vtail_gate, vcas
      bias (ibias in, fast-charge switches) ──> vtail_ref, vtail_gate, vcas, vbuf, vvar
         ^ bias_en, fast
 wake_sequencer <─ clk (16 MHz), en, rst_n      ──> ready
```

The pair's gates are AC-coupled to the opposite tank, so the differential mode is regenerative and the common mode degenerative. Each varactor is split into two equal halves biased at vvar less vtune, one with its gate and one with its well on the coupling MIM, so supply ripple on the tank raises one half and lowers the other. The tail current and vvar come from cascoded sources behind RC filters, which the sequencer bypasses while it wakes the core.

## Results

The figures come from one sign-off run (`signoff run signoff/vco.toml`, started by .ci/run on a clean clone of commit ceac523) on the schematic, that is transistor netlists with estimated wire loads, since the core is not drawn yet. The rows marked * were run again with `signoff sim signoff/vco.toml BENCH --corner CORNER` on commit 0d394f4, after the varactor level was made to charge vvar fully in the fast phase and the noise factor stopped counting the tank's own loss noise. The bank code is the one that the tuning bench chose at each corner.

| Row | Limit | tt (1.8 V, 27 C) | ss (1.62 V, −20 C) | ff (1.98 V, 85 C) |
|---|---|---|---|---|
| Frequency at 0.2 V tuning (GHz) | 1.73 or less | 1.7004 (code 8) | 1.7058 (code 5) | 1.6978 (code 12) |
| Frequency at 1.4 V tuning (GHz) | 1.79 or more | 1.8266 | 1.8274 | 1.8229 |
| Differential tank swing (V peak) * | 0.4 or more | | 0.902, 0.871 lowest of 8 mismatch samples | |
| Phase noise at 1 MHz, Leeson estimate (dBc/Hz) * | −104 or less, stretch −110 at tt | −116.4 | −117.9 | −115.0 |
| Supply pushing (MHz/V) * | 15 or less | 0.75 | 0.94 | 0.33 |
| Spur from 10 mV at 16 MHz (dBc), stretch * | −45 or less | −44.5 | −45.9 | −43.1 |
| Time from en to ready (µs) * | 4 or less | 2.425 | 2.425 | 2.425 |
| Frequency error at ready against 1 µs later (%) * | 0.1 or less | 0.0005 | 0.0013 | 0.0002 |
| Tank amplitude error at ready against 1 µs later (%) * | 2 or less | 0.045 | 0.243 | 0.016 |
| Carrier 1 µs after ready, code 8 and 0.8 V (GHz) * | 1.73 to 1.79 at tt | 1.7733 | 1.7320 | 1.8199 |
| Carrier at the divider input 1 µs after ready (V peak) * | 0.2 or more | 0.685 | 0.652 | 0.697 |
| Power (mW) * | 7.6 or less | 6.13 | | |
| Power-down current (µA) * | 2 or less | | | 0.39 |
| Differential loop gain, lowest of codes 0, 8, 15 | 2 or more | 2.77 | 3.13 | 2.37 |
| One less the common-mode loop gain | 0.5 or more | 2.84 | 3.04 | 2.71 |
| Off bank switch margin (V) | 0 or more | 1.30 | 1.09 | 1.48 |

The phase-noise figure is a Leeson estimate from .noise and the tank Q, because ngspice has no periodic noise analysis. Its noise factor counts the active circuit alone, since the tank's own loss noise, 13 to 14% of the shorted-tank .noise, is already the 1 in the noise factor. The run ended SIGNOFF OPEN, because the rows model_track, logic_bench, logic_reset, flow_routed, flow_setup and flow_hold have no bench yet. They, the stretch spur figure, and the parts that are not built yet are listed with their reasons in signoff/pending, which CI prints.

### Settling after ready

The carrier is settled at ready, and stays so. In a wake run of 20 µs at tt (`make wake-long`, which runs `python3 benches/wake_long.py run --corner tt --stop 20u` on a copy of the wake bench under build/), the carrier drifts by −0.0088 MHz/µs over the microsecond after ready, 0.0005% of it, and by −0.0033 MHz/µs 14 µs later, on commit 0d394f4. Before commit ed24bab the fast phase left vvar 34 mV short and the same run read −0.69 MHz/µs, 0.039%.

At 0.7 V of tuning, near the steepest varactor gain, the wake bench reads a frequency error of 0.0002% at tt, 0.0001% at ss and under 0.0001% at ff (`signoff sim signoff/vco.toml wake --corner CORNER --at vtune=0.7`, commit 0d394f4). vvar then stands 0.8 mV below its source at ready at tt and 2.6 mV at ss, within the 7 mV that the wake budget allows (`python3 benches/wake_long.py run --corner CORNER --stop 3.75u --at vtune=0.7`).

### Pushing by node

The push bench steps the supply of one group of blocks at a time through a bench-side copy of the vco level, and prints each group's part (same runs as the table).

| Group (MHz/V) | tt | ss | ff |
|---|---|---|---|
| Pair, inductor and the tank's DC level | 1.18 | 1.65 | 0.71 |
| Tail bias | 0.11 | 0.06 | 0.22 |
| Bank, through vraw | 0.01 | 0.02 | 0.01 |
| vvar | −0.74 | −0.89 | −1.14 |
| Output buffer and its bias | 0.26 | 0.17 | 0.49 |
| Not accounted for | −0.07 | −0.08 | 0.03 |
| Total | 0.75 | 0.94 | 0.33 |

## Running it

You need the tools of the `chip` machine image on your PATH: ngspice 45 with its XSPICE code models and ivlng, Icarus Verilog, Yosys with read_slang, the sky130A kit under $PDK_ROOT, and the `signoff` command, the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Set up and run the tests:

```
python3 -m pip install -r requirements.txt && make && make test
```

Run the sign-off (it took 11 minutes on 8 cores, of which the wake bench took 9):

```
signoff run signoff/vco.toml
```

`bash .ci/run` does both, then prints signoff/pending and the time of each bench run. It took 755 s on 8 cores for the results above.

The crossing runs, outside CI, run each block's shortest bench where supply, temperature, passives and the bench current fall against the process (`make crossings`, with `make tank-mismatch` and `make spur-mismatch` for the mismatch runs). The document Crossing runs lists the crossings, their figures and what is still open.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 20 µA bench current into the macro |
| vtune | input | fine tuning, 0.2 to 1.4 V, from a source of 1 kohm or less |
| bank0 to bank3 | input | static coarse-bank code, frequency falls as the code rises |
| bias_en, fast | input | from the wake sequencer |
| outp, outn | output | buffered carrier, to be AC-coupled into the divider |

The outputs sit one NMOS gate-source voltage below vdd. Their mean level while running is 0.74 V at ss, 0.97 V at tt and 1.21 V at ff, with about 0.35 V of swing on each, so you must AC-couple them into a CML divider input, as benches/parts/divider_input.sp does (levels read from the swing bench at ss and the phase-noise bench's oscillating run at tt and ff, in the same sign-off run as the results).

## Repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| rtl/ | the wake sequencer |
| benches/ | ngspice decks, Python command benches, bench-side parts |
| colpitts/ | phase-noise budget, measurements, gm/ID tables, ngspice runs |
| flow/ | synthesis of the sequencer to kit cells |
| signoff/ | locked limits, configuration, pending list |
| tests/ | pytest and the sequencer's Icarus bench |
| doc/ | design review table and design notes |
