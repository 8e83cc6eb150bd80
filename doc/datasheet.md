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

Drive vtune from the PLL's loop filter through 1 kohm or less. The macro holds about 74 pF from vtune to vss (70 pF of MIM and 3.5 pF of the drawn plates' wiring, from the bias block's extraction), which your loop filter sees as a pole at 2.2 MHz through 1 kohm, so that vtune is held as firmly as the macro's inner varactor bias vvar when the supply ripples. Frequency rises with vtune, steepest near 0.8 V, and keeps its sign out to both rails.

Set the bank code once, statically. Frequency falls as the code rises, by 10.5 to 16.4 MHz a code at tt and 0.8 V. The tuning bench chose code 8 at tt, 5 at ss and 13 at ff to cover 1.73 to 1.79 GHz, so your PLL must search the code at start-up (for example with vtune held at 0.8 V).

The outputs are source followers that sit one NMOS gate-source voltage below vdd (0.74 V at ss, 0.97 V at tt and 1.21 V at ff while running, with about 0.35 V peak on each). You must AC-couple them into the divider's CML input, as benches/parts/divider_input.sp does, and every output figure below is taken at that load.

clk may run or stop while en is low. The sequencer's clock gate is closed then, and again in READY, so no flop toggles while the carrier runs. The routed sequencer draws 0.11 µA in READY at tt (`make sequencer-current`).

## Operation

The sequencer counts reference cycles after en rises through a two-flop synchroniser.

| State | bias_en | fast | ready | Leaves after |
|---|---|---|---|---|
| OFF | 0 | 0 | 0 | en high, synchronised (2 to 3 cycles) |
| BIAS | 1 | 0 | 0 | 4 cycles |
| FAST | 1 | 1 | 0 | 8 cycles |
| SETTLE | 1 | 0 | 0 | 24 cycles |
| READY | 1 | 0 | 1 | en low, at once, with the clock gate shut |

An unused state code returns to OFF, and the wake-up starts again. bias_en and fast are inner nets of the macro.

## Electrical characteristics

The conditions are those of the specification's corners: tt (1.8 V, 27 C, typical passives), ss (1.62 V, −20 C, high resistance and capacitance) and ff (1.98 V, 85 C, low resistance and capacitance). Typical is the tt figure, and minimum and maximum are the lowest and highest over the corners, with the corner named. The source is E for the extracted blocks (the core, tail mirror, bias and output buffer as drawn and extracted, joined by the estimated line loads of cells/vco.sp), M for the Verilog-A model, and routed for the sequencer's routed netlist. The Run column names the bench of the sign-off run `signoff run signoff/vco.toml` in the working tree of commit 1bbfe5d, with all four analog blocks drawn and extracted, unless it names another run. Every bank code and tuning voltage is the macro's pin setting.

| Parameter | Conditions | Min | Typ | Max | Unit | Specification | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Supply | | 1.62 | 1.8 | 1.98 | V | | | |
| Ambient | | −20 | 27 | 85 | C | | | |
| Bench current into ibias | | | 20 | | µA | | | |
| vtune input capacitance | to vss | | 73.5 | | pF | | E | bias block's extraction, signoff/bias.toml |
| Frequency at 0.2 V of vtune | bank code 8 at tt, 5 at ss and 13 at ff | 1.71760 (ss) | 1.72249 | 1.72254 (ff) | GHz | 1.73 or less | E | tune |
| Frequency at 1.4 V of vtune | same code | 1.80042 (ss) | 1.80698 | 1.80388 (ff) | GHz | 1.79 or more | E | tune |
| Tuning span, 0.2 to 1.4 V | same code | 81.34 (ff) | 84.49 | 82.82 (ss) | MHz | | E | tune |
| Largest tuning gain | same code, 0.2 to 1.4 V | 118.6 (ff) | 132.9 | 133.8 (ss) | MHz/V | | E | tune |
| Bank step | tt, one code, 0.8 V | 10.5 | 13.4 | 16.4 | MHz | | E | `make sweep`, commit c75eff4, before the spur capacitors |
| Differential tank swing, peak | ss, code 8, 0.8 V | 0.9141 (mismatch sample) | | 0.9647 (ss) | V | 0.4 or more at ss | E | swing, 8 mismatch samples |
| Carrier 1 µs after ready | code 8, 0.8 V | 1.72726 (ss) | 1.77079 | 1.82085 (ff) | GHz | 1.73 to 1.79 at tt | E | wake |
| Carrier at the divider input 1 µs after ready, differential peak | code 8, 0.8 V | 0.5926 (ss) | 0.6204 | 0.6301 (ff) | V | 0.2 or more | E | wake |
| Phase noise at 1 MHz, Leeson and FM terms | code 8, 0.8 V | −118.97 (ss) | −117.57 | −116.20 (ff) | dBc/Hz | −104 or less, −110 at tt (stretch) | E | noise |
| FM term of the control line at 100 kHz | code 8, 0.8 V | −101.71 (ss) | −99.61 | −98.02 (ff) | dBc/Hz | | E | noise |
| FM term above the Leeson term at 100 kHz | code 8, 0.8 V | 0.08 (ss) | 1.60 | 2.12 (ff) | dB | 3 or less (own row) | E | noise |
| Control line noise at 100 kHz | code 8, 0.8 V | 9.334 (ss) | 9.831 | 10.310 (ff) | nV/√Hz | | E | noise |
| Supply pushing, magnitude | code 8, 0.8 V, vdd ± 20 mV | 0.456 (ff) | 0.939 | 0.907 (ss) | MHz/V | 15 or less | E | push |
| Pushing through the control line, worst from 100 kHz to 100 MHz | code 8, 0.8 V, .ac times the local gain | 2.734 (ss) | 3.026 | 3.155 (ff) | MHz/V | 5 or less (own row) | E | push |
| Spur from 10 mV of ripple at 16 MHz | code 8, 0.8 V | −59.05 (ss) | −56.75 | −53.63 (ff) | dBc | −45 or less (stretch) | E | spur |
| FM sideband of that spur | code 8, 0.8 V | −64.56 (ss) | −62.33 | −59.59 (ff) | dBc | −55 or less (own row) | E | spur |
| AM sideband of that spur | code 8, 0.8 V | −62.43 (ss) | −60.93 | −58.66 (ff) | dBc | | E | spur |
| Pushing at 16 MHz | code 8, 0.8 V | 1.894 (ss) | 2.447 | 3.354 (ff) | MHz/V | | E | spur |
| FM sideband of that spur with the varactors' scaled mismatch | 8 samples each at ss and ff | −67.16 (ss) | | −59.73 (ff) | dBc | −55 or less (own row, judged without mismatch) | E, varactors with vm | `make mismatch-scaled`, working tree of commit 1bbfe5d |
| Time from en to ready | code 8, 0.8 V, from a supply ramp | 2.4251 (ff) | 2.4252 | 2.4253 (ss) | µs | 4 or less | E, sequencer in Icarus | wake |
| Frequency at ready against 1 µs later | code 8, 0.8 V | 0.0005 (ff) | 0.0006 | 0.0013 (ss) | % | 0.1 or less | E, sequencer in Icarus | wake |
| Tank amplitude at ready against 1 µs later | code 8, 0.8 V | 0.039 (ff) | 0.059 | 0.303 (ss) | % | 2 or less | E, sequencer in Icarus | wake |
| vraw less vvar at ready | code 8, 0.8 V | 0.392 (ff) | 1.288 | 3.412 (ss) | mV | 7 or less (own row) | E, sequencer in Icarus | wake |
| Power while running | tt, code 8, 0.8 V | | 6.939 | | mW | 7.6 or less at tt | E | power |
| Power-down current | ff, en low, clk running | | | 0.7171 | µA | 2 or less at ff | E, sequencer as routed kit cells | powerdown |
| Differential loop gain, lowest of codes 0, 8 and 15 | 0.8 V | 2.205 (ff, mismatch sample) | 2.670 | 3.046 (ss) | | 2 or more | E | tank, 8 mismatch samples at ss and ff |
| One less the common-mode loop gain, codes 0, 8 and 15 | 0.8 V | 2.598 (ff, mismatch sample) | 2.796 | 3.003 (ss) | | 0.5 or more | E | tank, 8 mismatch samples at ss and ff |
| Largest gate-to-terminal voltage in the core, less vdd | tuning runs | 0.0244 (ff) | 0.0308 | 0.0374 (ss) | V | 0.1 or less | E | tune |
| Model against the transistors, largest frequency error | seven vtune from 0.2 to 1.4 V, same code as tune | 0.1292 (ss) | 0.1945 | 0.2525 (ff) | % | 0.5 or less | M against E | model |
| Free-running phase noise at 100 kHz | Leeson term from the model's swing and Q, noise factor 10 dB, plus the FM term | −98.17 (ss) | −96.32 | −94.47 (ff) | dBc/Hz | | M and E | model |
| Recommended loop bandwidth (crossover) | N = 110, PDPN −203 dBc/Hz, 16 MHz reference | 40.6 (ss) | 49.8 | 61.3 (ff) | kHz | | M and E | model |
| RMS phase, 1 kHz to 10 MHz | as above, locked | 0.7063 (ss) | 0.7850 | 0.8725 (ff) | degrees | | M and E | model |
| Sequencer setup slack | slow and fast corners, 5% derate | 8.6503 | | | ns | 0 or more | routed | flow |
| Sequencer hold slack | slow and fast corners, 5% derate | 0.1725 | | | ns | 0 or more | routed | flow |
| Sequencer supply current in READY | tt, routed kit cells | | 0.114 | | µA | | routed | `make sequencer-current` at tt, commit 6a4e928 |

## Curves

Frequency against vtune for every bank code at tt, on the extracted core (`make sweep`, a run of benches/sweep.py through signoff for each code, commit c75eff4). That run came before the spur capacitors, which lower the carrier by 1 to 1.4 MHz at every corner (the tuning bench at tt and ff, design notes), and before the bias block's new filter and the drawn tail mirror, bias and output buffer, after which the tuning bench chose code 8 at tt and 13 at ff where it had chosen 9 and 14. It has not been run again. The grey band is 1.73 to 1.79 GHz.

![Frequency against vtune](tuning_tt.png)

Phase noise against offset at each corner, from the model bench of the sign-off run in the working tree of commit 1bbfe5d. The solid lines are the free-running curve, the Leeson term (dotted) plus the FM term of the control line's noise (dash-dotted), and the dashed lines are the locked curve that the integrated phase assumes, flat at the in-loop level of a PLL with N = 110 and a PDPN of −203 dBc/Hz up to the crossover. Below about 100 kHz the FM term, mostly the bias reference's flicker noise behind the vvar filter, lies above the Leeson term, and above 100 kHz the two are about equal. A loop bandwidth near the crossover suppresses the part below it.

![Phase noise against offset](phase_noise.png)

Wake-up of the macro at tt, code 8 and 0.8 V, on the extracted core with the sequencer in Icarus, run for 20 µs (`make wake-long`, commit 76d8c85, before the bias block's new filter and the drawn tail mirror, bias and output buffer, and not run again since). en rises at 150 ns, after the supply ramp, and the carrier and swing are tracked in 32 ns windows once the tank swings 0.1 V. After ready the carrier rises by 45 kHz, 0.0025%, over about 8 µs and then stands still.

![Wake-up](wake_tt.png)

Supply pushing through the varactors' control line against the ripple's frequency at each corner, from the push bench of the same sign-off run: the .ac of the mean control voltage of the four varactor halves per volt of vdd, times the local gain at 0.8 V. Below about 2 MHz vvar carries the ripple that the coupling MIMs feed through their bias resistors, above about 10 MHz the drawn core's wiring carries it, and near 4 MHz the two parts partly cancel. The dashed line is the own row's 5 MHz/V.

![Pushing against ripple frequency](ripple.png)

## Model

model/vco.va is a Verilog-A model of the VCO for OpenVAF (`make model` compiles it to build/model/vco.osdi), with the ports tankp, tankn, vdd, vss, vtune and vvar. Each side is a Colpitts stage with its own source and gate nodes. It holds the inductor half with its resistance, two varactor halves, each the charge of a polynomial C(V) of its gate-to-well voltage behind its MIM, so that the model's own swing averages the varactor's C-V as the circuit's does, and C1, C2, the gate's coupling MIM and bias resistor. The pair transistor is a single-ended tanh current of its own vgs, limited by the tail current, with its output conductance at the running bias and its three capacitances as charges, and an ideal sink draws the tail current. Fixed capacitances and conductances hold the rest of the passive tank.

The model bench fits every part at its corner from simulations of the extracted core's own devices, then runs the model and the transistors at seven tuning voltages. The largest frequency error is 0.1945, 0.1292 and 0.2525% at tt, ss and ff, within the 0.5% that the specification allows. The model's swing runs up to 14% below the transistors' at ff, which makes its phase noise there pessimistic by up to about 1 dB.

## Estimates and limits

The phase noise at 1 MHz in the table is a Leeson estimate from .noise and the tank Q, since ngspice has no periodic noise analysis and its devices are silent in transient. Its noise factor comes from the shorted-tank .noise of the running circuit, and the noise of the control line is added through the varactor gain. The phase-noise curves, the crossover and the RMS phase come from the model's swing and Q with the 10 dB noise factor of the phase-noise budget, plus the FM term of the control line's .noise, flicker included. The flicker noise of the pair and the tail, which the tank converts to phase noise near the carrier, is not in them.

These are not simulated: the inductor's own layout, its coupling to the core and its parasitics beyond the series resistance, the pads, ESD and package, substrate coupling from the chip's logic, the sequencer's layout joined to the core (the flow's LVS does not run as installed), the lines between the drawn blocks beyond their estimated loads in cells/vco.sp, the resistance of the blocks' wiring (signoff extracts capacitance only), and the quadrature outputs, which come later.

The design holds no feedback amplifier and no self-biased block, because the bias takes the bench current. No stability or start-up row applies beyond the oscillator's own loop gains, which the table gives at codes 0, 8 and 15 in both the differential and the common mode.
