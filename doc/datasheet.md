# islecolpittsvco datasheet

islecolpittsvco is a power-gated differential Colpitts LC VCO hard macro for SKY130, tuned around 1.76 GHz, with its own wake-up sequencer. It is the local oscillator of a body-area radio and runs from the 1.8 V rail that it shares with the chip's logic. A four-bit capacitor bank selects the band and vtune tunes within it. When en rises, the sequencer turns the bias on, fast-charges the bias filters, waits for the carrier to settle and then raises ready. When en falls, every current path is switched off within one reference period.

The tank uses a lumped 6.4 nH inductor with a Q of 10, written in the macro's netlist as two uncoupled 3.2 nH halves of 3.54 ohm each from vdd to the tank. It lies outside the drawn core, and you must place it beside the macro with the same value and Q.

![The drawn core](vco_core.png)

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 16 MHz reference, counted only while en is high |
| en | input | high wakes the macro, low powers it down |
| ibias | input | 20 µA bench current into the macro |
| vtune | input | fine tuning, 0.2 to 1.4 V |
| bank0 to bank3 | input | static coarse-bank code, bank0 the least significant bit |
| outp, outn | output | buffered differential carrier |
| ready | output | high once frequency and amplitude have settled |

## Connecting the macro

Hold en low while vdd ramps. The macro has no power-on reset, because a circuit that watches the supply would draw current in power-down. en low clears every flop of the sequencer at once, so the state is known from the moment the supply is up. You can then raise en at any phase of the reference.

Feed ibias with 20 µA from a high-impedance source, such as a cascoded PMOS mirror (benches/parts/bias_source.sp is the one that every bench uses). The tail, buffer and varactor bias currents are all scaled from it.

Drive vtune from the PLL's loop filter through 1 kohm or less. Frequency rises with vtune, steepest near 0.8 V, and keeps its sign out to both rails.

Set the bank code once, statically. Frequency falls as the code rises, by 10.5 to 16.4 MHz a code at tt and 0.8 V. Codes 8 and 9 cover 1.73 to 1.79 GHz at tt, and the tuning bench chose 9 at tt, 5 at ss and 14 at ff, so your PLL must search the code at start-up (for example with vtune held at 0.8 V).

The outputs are source followers that sit one NMOS gate-source voltage below vdd (0.74 V at ss, 0.97 V at tt and 1.21 V at ff while running, with about 0.35 V peak on each). You must AC-couple them into the divider's CML input, as benches/parts/divider_input.sp does, and every output figure below is taken at that load.

clk may run or stop while en is low. The sequencer's clock gate is closed then, so no flop toggles.

## Operation

The sequencer counts reference cycles after en rises through a two-flop synchroniser.

| State | bias_en | fast | ready | Leaves after |
|---|---|---|---|---|
| OFF | 0 | 0 | 0 | en high, synchronised (2 to 3 cycles) |
| BIAS | 1 | 0 | 0 | 4 cycles |
| FAST | 1 | 1 | 0 | 8 cycles |
| SETTLE | 1 | 0 | 0 | 24 cycles |
| READY | 1 | 0 | 1 | en low, at once |

An unused state code returns to OFF, and the wake-up starts again. bias_en and fast are inner nets of the macro.

## Electrical characteristics

The conditions are those of the specification's corners: tt (1.8 V, 27 C, typical passives), ss (1.62 V, −20 C, high resistance and capacitance) and ff (1.98 V, 85 C, low resistance and capacitance). Typical is the tt figure, and minimum and maximum are the lowest and highest over the corners, with the corner named. The source is E for the extracted core (the drawn core as extracted, with the tail, bias and buffer as transistor netlists), M for the Verilog-A model, and routed for the sequencer's routed netlist. The Run column names the bench of the sign-off run `signoff run signoff/vco.toml` that .ci/run made on a clean clone of commit de01ffd, unless it names another run. Every bank code and tuning voltage is the macro's pin setting.

| Parameter | Conditions | Min | Typ | Max | Unit | Specification | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Supply | | 1.62 | 1.8 | 1.98 | V | | | |
| Ambient | | −20 | 27 | 85 | C | | | |
| Bench current into ibias | | | 20 | | µA | | | |
| Frequency at 0.2 V of vtune | bank code 9 at tt, 5 at ss, 14 at ff | 1.7162 (tt) | 1.7162 | 1.7225 (ss) | GHz | 1.73 or less | E | tune |
| Frequency at 1.4 V of vtune | same code | 1.7966 (ff) | 1.7988 | 1.8051 (ss) | GHz | 1.79 or more | E | tune |
| Tuning span, 0.2 to 1.4 V | same code | 79.8 (ff) | 82.6 | 82.7 (ss) | MHz | | E | tune |
| Largest tuning gain | same code, 0.2 to 1.4 V | 116.6 (ff) | 133.0 | 136.0 (ss) | MHz/V | | E | tune |
| Bank step | tt, one code, 0.8 V | 10.5 | 13.4 | 16.4 | MHz | | E | `make sweep`, commit c75eff4 |
| Differential tank swing, peak | ss, code 8, 0.8 V | 0.907 (mismatch sample) | | 0.956 (ss) | V | 0.4 or more at ss | E | swing, 8 mismatch samples |
| Carrier 1 µs after ready | code 8, 0.8 V | 1.7329 (ss) | 1.7762 | 1.8258 (ff) | GHz | 1.73 to 1.79 at tt | E | wake |
| Carrier at the divider input 1 µs after ready, differential peak | code 8, 0.8 V | 0.670 (ss) | 0.704 | 0.715 (ff) | V | 0.2 or more | E | wake |
| Phase noise at 1 MHz, Leeson estimate | code 8, 0.8 V | −119.26 (ss) | −118.01 | −116.79 (ff) | dBc/Hz | −104 or less, −110 at tt (stretch) | E | noise |
| Supply pushing, magnitude | code 8, 0.8 V, vdd ± 20 mV | 0.92 (ff) | 1.07 | 1.18 (ss) | MHz/V | 15 or less | E | push |
| Spur from 10 mV of ripple at 16 MHz | code 8, 0.8 V | −50.68 (ss) | −49.19 | −48.02 (ff) | dBc | −45 or less (stretch) | E | spur |
| Time from en to ready | code 8, 0.8 V, from a supply ramp | 2.4251 (ff) | 2.4252 | 2.4253 (ss) | µs | 4 or less | E, sequencer in Icarus | wake |
| Frequency at ready against 1 µs later | code 8, 0.8 V | | 0.0001 | 0.0001 | % | 0.1 or less | E, sequencer in Icarus | wake |
| Tank amplitude at ready against 1 µs later | code 8, 0.8 V | 0.031 (ff) | 0.050 | 0.246 (ss) | % | 2 or less | E, sequencer in Icarus | wake |
| Power while running | tt, code 8, 0.8 V | | 6.13 | | mW | 7.6 or less at tt | E | power |
| Power-down current | ff, en low, clk running | | | 0.41 | µA | 2 or less at ff | E, sequencer as routed kit cells | powerdown |
| Differential loop gain, lowest of codes 0, 8 and 15 | 0.8 V | 2.20 (ff, mismatch sample) | 2.67 | 3.05 (ss) | | 2 or more | E | tank, 8 mismatch samples at ss and ff |
| One less the common-mode loop gain, codes 0, 8 and 15 | 0.8 V | 2.63 (ff, mismatch sample) | 2.82 | 3.00 (ss) | | 0.5 or more | E | tank, 8 mismatch samples at ss and ff |
| Largest gate-to-terminal voltage in the core, less vdd | tuning runs | 0.029 (ff) | 0.035 | 0.041 (ss) | V | 0.1 or less | E | tune |
| Model against the transistors, largest frequency error | seven vtune from 0.2 to 1.4 V, same code as tune | 0.208 (ff) | 0.341 | 0.420 (ss) | % | 0.5 or less | M against E | model |
| Free-running phase noise at 100 kHz | model's swing and Q, noise factor 10 dB | −100.86 (ss) | −99.50 | −97.95 (ff) | dBc/Hz | | M | model |
| Recommended loop bandwidth (crossover) | N = 110, PDPN −203 dBc/Hz, 16 MHz reference | 29.1 (ss) | 34.0 | 40.7 (ff) | kHz | | M | model |
| RMS phase, 1 kHz to 10 MHz | as above, locked | 0.603 (ss) | 0.653 | 0.715 (ff) | degrees | | M | model |
| Sequencer setup slack | slow and fast corners, 5% derate | 8.94 | | | ns | 0 or more | routed | flow |
| Sequencer hold slack | slow and fast corners, 5% derate | 0.173 | | | ns | 0 or more | routed | flow |
| Time from en to ready, kit-cell sequencer | code 8, 0.8 V, from a supply ramp | 2.4232 (ff) | 2.4234 | 2.4241 (ss) | µs | 4 or less | E, sequencer as routed kit cells | `make wake-cells`, commit 94147d1 |
| Frequency at ready against 1 µs later, kit-cell sequencer | code 8, 0.8 V | | 0.0001 | 0.0001 | % | 0.1 or less | E, sequencer as routed kit cells | `make wake-cells`, commit 94147d1 |
| Tank amplitude at ready against 1 µs later, kit-cell sequencer | code 8, 0.8 V | 0.032 (ff) | 0.051 | 0.248 (ss) | % | 2 or less | E, sequencer as routed kit cells | `make wake-cells`, commit 94147d1 |

## Curves

Frequency against vtune for every bank code at tt, on the extracted core (`make sweep`, a run of benches/sweep.py through signoff for each code, commit c75eff4). The grey band is 1.73 to 1.79 GHz.

![Frequency against vtune](tuning_tt.png)

Phase noise against offset at each corner, from the model (the model bench of the same sign-off run, commit de01ffd). The solid lines are the free-running Leeson estimate, and the dashed lines are the locked curve that the integrated phase assumes, flat at the in-loop level of a PLL with N = 110 and a PDPN of −203 dBc/Hz up to the crossover.

![Phase noise against offset](phase_noise.png)

Wake-up of the macro with its kit-cell sequencer at tt, code 8 and 0.8 V, on the extracted core (`make wake-cells-tt`, commit 94147d1). en rises at 150 ns, after the supply ramp, and the carrier and swing are tracked in 32 ns windows once the tank swings 0.1 V.

![Wake-up](wake_tt.png)

## Model

model/vco.va is a Verilog-A model of the VCO for OpenVAF (`make model` compiles it to build/model/vco.osdi), with the ports tankp, tankn, vdd, vss, vtune and vvar. Each side is a Colpitts stage with its own source and gate nodes. It holds the inductor half with its resistance, two varactor halves, each a charge q(V) of its gate-to-well voltage behind its MIM, so that the model's own swing averages the varactor's C-V as the circuit's does, and C1, C2, the gate's coupling MIM and bias resistor. The pair transistor is an EKV-style drain current with its three capacitances as charges, and an ideal sink draws the tail current. Fixed capacitances and conductances hold the rest of the passive tank.

The model bench fits every part at its corner from simulations of the extracted core's own devices, then runs the model and the transistors at seven tuning voltages. The model runs 0.13 to 0.42% below the transistors at every tuning voltage and corner, within the 0.5% that the specification allows. The specification describes the model with a tanh transconductor and a varactor polynomial. A tanh transconductor ran 0.64% high, so the model uses the stage above, and it fits the varactor's C(V) with the kit's own two-step tanh form. This difference is listed as an open item.

## Estimates and limits

The phase noise at 1 MHz in the table is a Leeson estimate from .noise and the tank Q, since ngspice has no periodic noise analysis and its devices are silent in transient. Its noise factor comes from the shorted-tank .noise of the running circuit, and the noise of the control lines is added through the varactor gain. The phase-noise curves, the crossover and the RMS phase come from the model's swing and Q with the 10 dB noise factor of the phase-noise budget, and carry no flicker corner.

These are not simulated: the inductor's own layout, its coupling to the core and its parasitics beyond the series resistance, the pads, ESD and package, substrate coupling from the chip's logic, the sequencer's layout joined to the core (the flow's LVS does not run as installed), and the quadrature outputs, which come later.

The design holds no feedback amplifier and no self-biased block, because the bias takes the bench current. No stability or start-up row applies beyond the oscillator's own loop gains, which the table gives at codes 0, 8 and 15 in both the differential and the common mode.
