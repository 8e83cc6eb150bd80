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

RESULTS_TABLE

Every figure above comes from the schematic (transistor netlists with estimated wire loads), since the core is not drawn yet. The phase-noise figure is a Leeson estimate from .noise and the tank Q, because ngspice has no periodic noise analysis. Rows that are not met yet, and parts that are not built yet, are listed with their reasons in signoff/pending, which CI prints.

## Running it

You need the tools of the `chip` machine image on your PATH: ngspice 45 with its XSPICE code models and ivlng, Icarus Verilog, Yosys with read_slang, the sky130A kit under $PDK_ROOT, and the `signoff` command, the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Set up and run the tests:

```
python3 -m pip install -r requirements.txt && make && make test
```

Run the sign-off (it takes about half an hour on 8 cores):

```
signoff run signoff/vco.toml
```

`bash .ci/run` does both, then prints signoff/pending and the time of each bench run.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 20 µA bench current into the macro |
| vtune | input | fine tuning, 0.2 to 1.4 V, from a source of 1 kohm or less |
| bank0 to bank3 | input | static coarse-bank code, frequency falls as the code rises |
| bias_en, fast | input | from the wake sequencer |
| outp, outn | output | buffered carrier, to be AC-coupled into the divider |

The outputs sit one NMOS gate-source voltage below vdd (about 0.7 V at ss, 1.62 V and −20 C, and 1.2 V at ff), so you must AC-couple them into a CML divider input, as benches/parts/divider_input.sp does.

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
