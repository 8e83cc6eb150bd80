# Crossing runs

The VCO is signed off at three corners: tt, ss at 1.62 V and −20 °C with high passives, and ff at 1.98 V and 85 °C with low passives. The specification's ranges also allow the crossings below, where supply, temperature, passives and the bench current fall against the process. Before the corners count as closed, each block's shortest bench runs once at every crossing, outside CI. This page gives the crossings, the commands that run them, and what they read on the extracted core.

## Crossings

| Crossing | Process | Supply | Temperature | Passives (res and cap) | Bench current |
|---|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 85 °C | high | 20 µA |
| ff_cold | ff | 1.98 V | −20 °C | low | 20 µA |
| ff_low_supply | ff | 1.62 V | 85 °C | low | 20 µA |
| ss_low_passives | ss | 1.62 V | −20 °C | low | 20 µA |
| ff_high_passives | ff | 1.98 V | 85 °C | high | 20 µA |
| ss_low_bias | ss | 1.62 V | −20 °C | high | 16 µA |
| ff_high_bias | ff | 1.98 V | 85 °C | low | 24 µA |

The crossings are defined in benches/crossings.toml, which includes the sign-off configuration and is never run by CI. The bench current comes from benches/parts/bias_source.sp, whose reference is 20 µA times its parameter `scale`. The harness sets `scale` from the corner parameter `ibias_scale`. Every deck that uses the harness sets `ibias_scale=1` itself, and signoff's own value follows it in the deck and wins. A command bench gets the corner's value through $SIGNOFF_HEADER, and colpitts/spice.py adds `ibias_scale=1` to a header that leaves it unset, so the benches built on colpitts/testbench.py see the bench current without a change of their own. The power bench confirms it, at 4.91, 6.13 and 7.35 mW at tt for 0.8, 1 and 1.2 times the bench current (`make bias-range`).

## Running them

| Command | What it runs | Output in build/crossings |
|---|---|---|
| `make crossings` | swing, tank, core_tank, tune, power and wake at every crossing, six runs at a time | sim.log with signoff's verdict on every row, figures.md and figures.csv |
| `signoff sim benches/crossings.toml noise --corner <the seven crossings> --samples 0 -j 6 --out build/crossings/noise` | the phase-noise bench at every crossing | noise/ |
| `make tank-mismatch` | the tank bench with 8 mismatch samples at ss and ff, as CI runs it (rows loop_gain_dm_mismatch and loop_gain_cm_mismatch) | mismatch_tank.log |
| `make spur-mismatch` | the spur bench with 8 mismatch samples at ss (stretch row spur_mismatch of benches/crossings.toml) | spur_mismatch.log |
| `make bias-range` | power at tt and phase noise at ss with the bench current 20% off | power_tt.log, noise_low_bias.log |
| `make divider-swing` | the divider input model alone, driven far past switching, at the sign-off corners and the crossings | divider_swing.log |

`make crossings` exits non-zero when signoff misses a row or a bench prints no figures at a crossing. It does so today because the rows function_tt and power, which are set at tt, miss at crossings where they do not apply (see their tables).

## Results

Every figure below comes from the extracted core, as the sign-off benches simulate it, on commit ba81d0f. `make crossings` took 36 minutes on 8 cores, while `make spur-mismatch` ran beside it. The Row column gives the sign-off row that holds the figure, and its limit. Where that row is written for fewer corners, the corner is named, and the crossing figure is compared with the limit only to show the margin.

### Swing (pair, tail and buffer)

| Figure | Row | ss_hot | ff_cold | ff_low_supply | ss_low_passives | ff_high_passives | ss_low_bias | ff_high_bias |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| vdiff_pk_v | swing, 0.4 V or more (ss) | 0.9115 | 1.033 | 0.9609 | 1.1056 | 0.8112 | 0.7774 | 1.0867 |
| vcm_pk_v |  | 0.0403 | 0.043 | 0.0336 | 0.0455 | 0.0357 | 0.0362 | 0.0337 |
| f0_ghz |  | 1.7316 | 1.8294 | 1.8268 | 1.8629 | 1.6894 | 1.7398 | 1.8193 |
| vout_pk_v |  | 0.6472 | 0.7671 | 0.6861 | 0.6819 | 0.643 | 0.5399 | 0.8313 |

The swing holds at every crossing, with 0.7774 V at ss_low_bias as the least.

### Tank (loop gains and Rp, pair and bank)

| Figure | Row | ss_hot | ff_cold | ff_low_supply | ss_low_passives | ff_high_passives | ss_low_bias | ff_high_bias |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| rp_side_code0_0v2_ohm |  | 340.3 | 383.7 | 380.7 | 392.6 | 330.2 | 345 | 381.4 |
| rp_side_code0_0v8_ohm |  | 375.8 | 386.4 | 385.1 | 432.1 | 318.3 | 387.8 | 374.5 |
| rp_side_code0_1v4_ohm |  | 392.8 | 435.1 | 435.8 | 438.2 | 389.1 | 394.7 | 435.3 |
| rp_side_code8_0v2_ohm |  | 289.7 | 340.5 | 332.7 | 344.3 | 283.8 | 295.7 | 334.4 |
| rp_side_code8_0v8_ohm |  | 313.3 | 343.6 | 336.9 | 372.8 | 276.8 | 324.4 | 330.4 |
| rp_side_code8_1v4_ohm |  | 323.7 | 378.7 | 371.5 | 377 | 323 | 328.8 | 372.7 |
| rp_side_code15_0v2_ohm |  | 259 | 313.7 | 303.7 | 315.2 | 255 | 265.4 | 305.8 |
| rp_side_code15_0v8_ohm |  | 276.8 | 317 | 307.7 | 338.1 | 250.3 | 287.3 | 303.3 |
| rp_side_code15_1v4_ohm |  | 284.3 | 345.1 | 334.3 | 341.5 | 284.6 | 290.5 | 336.3 |
| rp_side_min_ohm |  | 259 | 313.7 | 303.7 | 315.2 | 250.3 | 265.4 | 303.3 |
| loop_gain_dm_code0 |  | 3.703 | 3.777 | 2.906 | 4.334 | 2.75 | 3.702 | 3.22 |
| loop_gain_cm_code0 |  | −2.102 | −2.251 | −1.939 | −2.437 | −1.769 | −2.121 | −2.074 |
| loop_gain_dm_code8 |  | 3.022 | 3.271 | 2.494 | 3.644 | 2.349 | 3.042 | 2.772 |
| loop_gain_cm_code8 |  | −1.941 | −2.087 | −1.8 | −2.24 | −1.655 | −1.953 | −1.929 |
| loop_gain_dm_code15 |  | 2.626 | 2.955 | 2.244 | 3.242 | 2.093 | 2.655 | 2.495 |
| loop_gain_cm_code15 |  | −1.811 | −1.953 | −1.685 | −2.084 | −1.559 | −1.818 | −1.809 |
| loop_gain_dm_min | loop_gain_dm, 2 or more | 2.626 | 2.955 | 2.244 | 3.242 | 2.093 | 2.655 | 2.495 |
| loop_gain_cm_max |  | −1.811 | −1.953 | −1.685 | −2.084 | −1.559 | −1.818 | −1.809 |
| cm_gain_margin | loop_gain_cm, 0.5 or more | 2.811 | 2.953 | 2.685 | 3.084 | 2.559 | 2.818 | 2.809 |

Both loop-gain rows hold at every crossing. The least differential loop gain is 2.093, at code 15 and ff_high_passives.

The core's passive-tank bench (core_tank, the core and tank level with the pair held off, code 8 and 0.8 V) reads the figure that the core's own row tank_rp holds at tt, ss and ff.

| Figure | Row | ss_hot | ff_cold | ff_low_supply | ss_low_passives | ff_high_passives | ss_low_bias | ff_high_bias |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| f0_ghz |  | 1.734 | 1.7976 | 1.7977 | 1.8628 | 1.6745 | 1.7404 | 1.7977 |
| rp_diff_ohm |  | 630.2 | 678.2 | 655.6 | 739.4 | 553.9 | 643.9 | 658.1 |
| rp_side_ohm | tank_rp, 300 ohm or more | 315.1 | 339.1 | 327.8 | 369.7 | **277** | 322 | 329 |

The core's Rp falls under 300 ohm at ff_high_passives. The second finding below gives the cause.

### Tune (bank)

| Figure | Row | ss_hot | ff_cold | ff_low_supply | ss_low_passives | ff_high_passives | ss_low_bias | ff_high_bias |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| bank_code |  | 5 | 14 | 14 | 15 | 4 | 5 | 14 |
| f_low_ghz | tune_low, 1.73 GHz or less | 1.7182 | 1.7242 | 1.7165 | 1.7284 | 1.7099 | 1.7189 | 1.7209 |
| f_high_ghz | tune_high, 1.79 GHz or more | 1.7993 | 1.8042 | 1.7962 | 1.795 | 1.8086 | 1.8008 | 1.7992 |
| span_mhz |  | 81.09 | 79.99 | 79.72 | 66.61 | 98.63 | 81.96 | 78.29 |
| local_gain_max_mhz_per_v |  | 135.3 | 122.7 | 117.8 | 117.1 | 163.5 | 151.2 | 125 |
| codes_falling | bank_monotonic, 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| off_switch_margin_v | bank_off_switch, 0 V or more | 0.6121 | 0.5083 | 0.5103 | 0.5311 | 0.5884 | 0.6031 | 0.5253 |
| gate_over_supply_v | gate_stress, 0.1 V or less | 0.0373 | 0.0355 | 0.0287 | 0.0378 | 0.0301 | 0.0341 | 0.0321 |
| f_rail_low_ghz |  | 1.7163 | 1.7238 | 1.716 | 1.7268 | 1.7095 | 1.717 | 1.7205 |
| f_rail_high_ghz |  | 1.7994 | 1.8046 | 1.7965 | 1.7951 | 1.8096 | 1.8009 | 1.7998 |
| rail_swing_v | rail_swing, 0.4 V or more | 0.9184 | 0.9287 | 0.8543 | 0.9507 | 0.8894 | 0.7701 | 1.007 |
| rail_gain_held | rail_gain, 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| vcm_pk_v |  | 0.0434 | 0.0511 | 0.0405 | 0.0525 | 0.0396 | 0.039 | 0.0437 |

Every tune row holds. ss_low_passives needs code 15, the last code, and its band starts at 1.7284 GHz, 1.6 MHz under the 1.73 GHz that tune_low allows, so the bank has no code left towards lower frequency there (first finding). ff_high_passives needs code 4.

### Power (bias)

| Figure | Row | ss_hot | ff_cold | ff_low_supply | ss_low_passives | ff_high_passives | ss_low_bias | ff_high_bias |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| total_mw | power, 7.6 mW or less (tt) | 5.4798 | 6.8014 | 5.5043 | 5.4769 | 6.8313 | 4.3955 | 8.1491 |

The power row is set at typical, so the 8.15 mW at ff_high_bias is no miss, although signoff prints it as one at the crossings. At tt, `make bias-range` (`signoff sim benches/crossings.toml power --corner tt --at ibias_scale=0.8,1,1.2`) reads 4.91, 6.13 and 7.35 mW, so the row holds over the whole bench current range.

### Wake (bias fast charge and sequencer)

| Figure | Row | ss_hot | ff_cold | ff_low_supply | ss_low_passives | ff_high_passives | ss_low_bias | ff_high_bias |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| t_ready_us | wake_time, 4 µs or less | 2.4253 | 2.4251 | 2.4251 | 2.4253 | 2.4251 | 2.4253 | 2.4251 |
| f_ready_ghz |  | 1.7315 | 1.8283 | 1.8257 | 1.8625 | 1.689 | 1.7401 | 1.8184 |
| f_error_pct | wake_settle, 0.1% or less | 0.0006 | 0.0005 | 0.0001 | 0.0005 | 0.0006 | 0.0008 | 0.0003 |
| fout_ghz | function_tt, 1.73 to 1.79 GHz (tt) | 1.7315 | 1.8283 | 1.8257 | 1.8625 | 1.689 | 1.7401 | 1.8184 |
| vout_pk_v | function, 0.2 V or more | 0.6425 | 0.7618 | 0.6828 | 0.6746 | 0.6398 | 0.5296 | 0.8289 |
| vdiff_pk_v |  | 0.908 | 1.0311 | 0.9599 | 1.1029 | 0.8082 | 0.7601 | 1.0864 |
| vdiff_ready_v |  | 0.9065 | 1.0308 | 0.9598 | 1.1018 | 0.8076 | 0.7541 | 1.0862 |
| amplitude_error_pct | wake_amplitude, 2% or less | 0.158 | 0.032 | 0.015 | 0.1 | 0.071 | 0.79 | 0.016 |
| vcm_pk_v |  | 0.0403 | 0.0432 | 0.0339 | 0.0455 | 0.0357 | 0.0353 | 0.0341 |
| divider_pk_v | the bench's own check, 0.29 V or more | 0.3156 | 0.4001 | 0.2942 | 0.3134 | 0.4026 | 0.3009 | 0.3976 |

The wake rows hold at every crossing. function_tt is set at typical, with the middle bank code centred there, so the carrier outside 1.73 to 1.79 GHz at five crossings is expected, and the tune rows show that a bank code covers the band at each of them. The divider check passes at ff_low_supply by 4 mV (third finding).

### Phase noise

The design review (case R6) asks for swing and phase noise at ss with the bench current at 0.8 times nominal. `make bias-range` (`signoff sim benches/crossings.toml noise --corner ss --at ibias_scale=0.8`) reads −119.13 dBc/Hz at 1 MHz, the same as ss_low_bias below, against the phase_noise row's −104 dBc/Hz.

| Figure | Row | ss_hot | ff_cold | ff_low_supply | ss_low_passives | ff_high_passives | ss_low_bias | ff_high_bias |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| f0_ghz |  | 1.7316 | 1.8293 | 1.8267 | 1.8629 | 1.6893 | 1.7399 | 1.8193 |
| vdiff_pk_v |  | 0.9115 | 1.033 | 0.9609 | 1.1056 | 0.8112 | 0.7774 | 1.0867 |
| vcm_pk_v |  | 0.0403 | 0.043 | 0.0336 | 0.0455 | 0.0357 | 0.0362 | 0.0337 |
| tank_f_ghz |  | 1.7248 | 1.7985 | 1.8063 | 1.8535 | 1.6638 | 1.7329 | 1.7893 |
| rp_diff_ohm |  | 626.6 | 687.2 | 673.8 | 745.6 | 553.6 | 648.9 | 660.8 |
| tank_q |  | 9.034 | 9.501 | 9.276 | 10.003 | 8.275 | 9.312 | 9.185 |
| noise_factor_db |  | 8.59 | 9.23 | 8.51 | 9.55 | 7.83 | 8.15 | 9.2 |
| tank_noise_pct |  | 13.66 | 11.45 | 13.44 | 11.3 | 15.07 | 15.32 | 11.35 |
| local_gain_mhz_per_v |  | 116.1 | 171 | 173.4 | 101.9 | 170 | 103.9 | 157.2 |
| control_noise_nv |  | 9.85 | 7.26 | 8.65 | 7.77 | 9.27 | 8.23 | 8.52 |
| leeson_1mhz_dbc |  | −120.05 | −121.56 | −120.03 | −121.76 | −119.78 | −120.68 | −120.45 |
| fm_1mhz_dbc |  | −121.85 | −121.13 | −119.49 | −125.04 | −119.06 | −124.37 | −120.48 |
| pn_1mhz_dbc | phase_noise, −104 dBc/Hz or less | −117.84 | −118.33 | −116.74 | −120.09 | −116.4 | −119.13 | −117.45 |

## Mismatch

The tank bench's loop gains run with 8 fixed-seed mismatch samples at ss and ff in CI (rows loop_gain_dm_mismatch and loop_gain_cm_mismatch of the sign-off configuration), and `make tank-mismatch` runs the same. In the CI run of commit 99e4fd0 the differential loop gain read 2.948 at the least at ss and 2.204 at ff, and the common-mode margin 2.948 at ss and 2.630 at ff, so both rows hold with every sample.

`make spur-mismatch` (`signoff sim benches/crossings.toml spur --corner ss --samples 8`) runs the spur bench with 10 mV of supply ripple at 16 MHz.

| Run | Carrier | Lower sideband | Upper sideband | spur_dbc |
|---|---:|---:|---:|---:|
| ss, no mismatch | 1.7330 GHz | −59.5 dBc | −50.7 dBc | −50.68 |
| sample 1 | 1.7318 GHz | −48.8 dBc | −48.8 dBc | −48.77 |
| sample 2 | 1.7345 GHz | −53.8 dBc | −48.1 dBc | −48.10 |
| sample 3 | 1.7275 GHz | −51.5 dBc | −50.9 dBc | −50.90 |
| sample 4 | 1.7392 GHz | −46.2 dBc | −43.8 dBc | −43.82 |
| sample 5 | 1.7339 GHz | −50.7 dBc | −50.6 dBc | −50.56 |
| sample 6 | 1.7301 GHz | −42.4 dBc | −40.6 dBc | −40.65 |
| sample 7 | 1.7248 GHz | −56.5 dBc | −51.4 dBc | −51.44 |
| sample 8 | 1.7345 GHz | −57.1 dBc | −49.7 dBc | −49.66 |

The stretch figure (−45 dBc) holds at ss without mismatch, and 2 of the 8 samples miss it, by up to 4.35 dB. The fourth finding gives the cause, and shows that the simulation overstates the varactor halves' mismatch.

## Findings

### The bank's range is used up at ss with low passives

At ss_low_passives the tune bench chooses code 15, the last, and the band at 0.2 V starts at 1.7284 GHz, 1.6 MHz inside tune_low's 1.73 GHz. ff_cold and ff_low_supply need code 14. The extraction's wiring capacitance, and the smaller varactor MIMs that centred the core again around it, cut the tuning span at the chosen code from 98 to 142 MHz over the crossings on the schematic to 67 to 99 MHz, and the band's low side now needs the last codes when the passives are low. The sign-off corners leave 6.6 to 15.1 MHz at each edge (tt 1.7162 and 1.7988 GHz, ss 1.7225 and 1.8051 GHz, ff 1.7169 and 1.7966 GHz, in the CI run of commit 99e4fd0). A larger varactor would widen the span and cost tank Q, and one more bank bit would give codes past 15. Neither is made here, because every row holds at the corners and crossings with its margin.

### The core's Rp falls under 300 ohm with ff transistors and high passives

At ff_high_passives the core reads 277.0 ohm per side at code 8 and 0.8 V, against 329.0 ohm at ff. The MIM capacitance at its high corner pulls the passive resonance down to 1.675 GHz from 1.798 GHz. The Rp of an inductor with a fixed series resistance falls as the square of frequency, which alone brings 329.0 ohm down to 285 ohm, and the passives' higher losses at their high corner take the rest. The 300 ohm budget is held at tt, ss and ff, and the rows that it protects all hold at this crossing: the loop gain reads 2.093, the swing 0.8112 V and the phase noise −116.40 dBc/Hz. The specification fixes the inductor (6.4 nH with a Q of 10), and its model's fixed series resistance sets Rp at this frequency, so nothing inside the core can hold the budget at this crossing.

### The wake bench's divider check has 4 mV to spare at ff and low supply

The wake bench fails unless the divider input's CML pair swings 0.29 V peak, which its comment gives as 80% of a 0.36 V full swing. At ff_low_supply it reads 0.2942 V. `make divider-swing` drives the divider input model alone far past switching, and its full swing is not 0.36 V but depends on the corner, because its tail current is set by a poly resistor from the supply.

| Corner | tt | ss | ff | ss_hot | ff_cold | ff_low_supply | ss_low_passives | ff_high_passives | ss_low_bias | ff_high_bias |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| divider_full_pk_v | 0.4898 | 0.4609 | 0.5019 | 0.4634 | 0.4999 | 0.4021 | 0.4173 | 0.5542 | 0.4609 | 0.5019 |

The fixed 0.29 V is therefore 59% of the full swing at tt and 72% at ff_low_supply. The VCO's carrier is more than three times the function row's 0.2 V at that crossing, so the block works. The proposed mend is in the bench: judge switching as a fraction of the divider model's own full swing at the same corner, which `benches/divider_swing.py` measures, rather than a fixed voltage. If the margin is to be taken on the VCO side instead, the output buffer's followers need more current at 1.62 V. The divider table comes from the model alone and does not depend on the core.

### Mismatch breaks the cancellation of supply ripple

Each varactor half is simulated as one instance with m=170, on the extracted core as on the schematic, because the merge step writes the 170 drawn units that way. m copies share one mismatch draw, so a half mismatches like a single 2 by 0.18 µm unit, where the drawn half averages 170. The split halves cancel the supply ripple that reaches them only as well as they match. On the schematic, a copy of the project whose halves read vm=170, which scales the mismatch as that of 170 units, read −46.75 to −44.57 dBc over the same 8 samples against −48.72 to −34.14 dBc with m=170. The extracted core cannot be run that way, because signoff refuses a netlist with vm as an extraction of the cell (design notes). The spur with mismatch on the extracted core is therefore an upper bound. After the spur capacitors were added, the same run on commit 76d8c85 read −57.82 to −41.27 dBc, one sample beyond −45 dBc, and the FM sideband −60.56 to −41.99 dBc, where the run without mismatch reads −59.01 and −64.49 dBc.

The extracted core can now be run with the varactors' scaled mismatch. `make core-vm` writes a simulation copy of the merged core with vm=170 and the fixed capacitors that vm leaves out, and `make mismatch-scaled` swaps it into the spur and tank benches, whose netlist signoff has already compared in its m=170 form. On the design with every block drawn (working tree of commit 1bbfe5d), 8 samples each at ss and ff read the spectrum's worst sideband at −53.59 dBc or lower and the FM sideband at −59.73 dBc or lower, so the finding is closed there.

### Supply ripple at the passives crossings

The spur and the push bench's ripple sweep ran at ss_low_passives and ff_high_passives on the same tree (`make ripple-passives`). The FM sideband read −58.26 and −60.16 dBc, the spectrum's worst sideband −52.65 and −57.12 dBc, and the worst pushing through the control line 2.296 and 3.613 MHz/V, against −55 dBc and 5 MHz/V.

## What is left open

- The core's Rp budget does not hold at ff_high_passives (second finding), with no row missed because of it.
- The divider check's margin at ff_low_supply is 4 mV (third finding), with the check met.
- The bank has no code left below the band at ss_low_passives (first finding), with no row missed because of it.
