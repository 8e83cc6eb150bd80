# Crossing runs

The VCO is signed off at three corners: tt, ss at 1.62 V and −20 °C with high passives, and ff at 1.98 V and 85 °C with low passives. The specification's ranges also allow the crossings below, where supply, temperature, passives and the bench current fall against the process. Before the corners count as closed, each block's shortest bench runs once at every crossing, outside CI. This page gives the crossings, the commands that run them, and what the schematic read there. You can rerun every command on the drawn core once its layout key is in the sign-off configuration.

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

The crossings are defined in benches/crossings.toml, which includes the sign-off configuration and is never run by CI. The bench current comes from benches/parts/bias_source.sp, whose reference is 20 µA times its parameter `scale`. The harness sets `scale` from the corner parameter `ibias_scale`. Every deck that uses the harness sets `ibias_scale=1` itself, and signoff's own value follows it in the deck and wins. A command bench gets the corner's value through $SIGNOFF_HEADER, and colpitts/spice.py adds `ibias_scale=1` to a header that leaves it unset, so the benches built on colpitts/testbench.py see the bench current without a change of their own. The power bench confirms it, at 4.20 mW for ss_low_bias against 5.24 mW for ss_low_passives, which differs from it only in the passives.

## Running them

| Command | What it runs | Output in build/crossings |
|---|---|---|
| `make crossings` | swing, tank, core_tank, tune, power and wake at every crossing, three runs at a time (24 minutes on 8 cores, most of it the wake bench) | sim.log with signoff's verdict on every row, figures.md and figures.csv |
| `make tank-mismatch` | the tank bench with 8 mismatch samples at ss and ff (rows loop_gain_dm_mismatch and loop_gain_cm_mismatch) | mismatch_tank.log |
| `make spur-mismatch` | the spur bench with 8 mismatch samples at ss (stretch row spur_mismatch of benches/crossings.toml) | spur_mismatch.log |
| `make bias-range` | power at tt and phase noise at ss with the bench current 20% off | power_tt.log, noise_low_bias.log |
| `make divider-swing` | the divider input model alone, driven far past switching, at the sign-off corners and the crossings | divider_swing.log |

`make crossings` exits non-zero when any bench printed no figures at a crossing. It does so today, because the tune bench stops at every crossing (see the first finding below).

## Results

Every figure below comes from the schematic. The row column gives the sign-off row that holds the figure, and its limit. Where that row is written for fewer corners, the corner is named, and the crossing figure is compared with the limit only to show the margin.

Unless a table says otherwise, its figures come from `make crossings`.

### Swing (pair, tail and buffer)

| Figure | Row | ss_hot | ff_cold | ff_low_supply | ss_low_passives | ff_high_passives | ss_low_bias | ff_high_bias |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| vdiff_pk_v | swing, 0.4 V or more (ss) | 0.8594 | 0.9918 | 0.9212 | 1.0615 | 0.7524 | 0.7385 | 1.0469 |
| vcm_pk_v | | 0.0419 | 0.0464 | 0.0370 | 0.0481 | 0.0377 | 0.0377 | 0.0366 |
| f0_ghz | | 1.7323 | 1.8220 | 1.8216 | 1.8803 | 1.6676 | 1.7436 | 1.8094 |
| vout_pk_v | | 0.6258 | 0.7540 | 0.6721 | 0.6712 | 0.6022 | 0.5265 | 0.8121 |

The swing holds at every crossing, with 0.7385 V at ss_low_bias as the least.

### Tank (loop gains and Rp, pair and bank)

| Figure | Row | ss_hot | ff_cold | ff_low_supply | ss_low_passives | ff_high_passives | ss_low_bias | ff_high_bias |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| loop_gain_dm_code0 | | 3.974 | 4.111 | 3.118 | 4.855 | 2.828 | 4.025 | 3.445 |
| loop_gain_dm_code8 | | 3.214 | 3.568 | 2.678 | 4.040 | 2.431 | 3.267 | 2.977 |
| loop_gain_dm_code15 | | 2.779 | 3.228 | 2.412 | 3.579 | 2.172 | 2.831 | 2.688 |
| loop_gain_dm_min | loop_gain_dm, 2 or more | 2.779 | 3.228 | 2.412 | 3.579 | 2.172 | 2.831 | 2.688 |
| loop_gain_cm_code0 | | −2.013 | −2.286 | −1.904 | −2.399 | −1.717 | −2.057 | −2.057 |
| loop_gain_cm_code8 | | −1.845 | −2.104 | −1.755 | −2.178 | −1.600 | −1.876 | −1.902 |
| loop_gain_cm_code15 | | −1.723 | −1.960 | −1.640 | −2.010 | −1.511 | −1.742 | −1.782 |
| loop_gain_cm_max | | −1.723 | −1.960 | −1.640 | −2.010 | −1.511 | −1.742 | −1.782 |
| cm_gain_margin | loop_gain_cm, 0.5 or more | 2.723 | 2.960 | 2.640 | 3.010 | 2.511 | 2.742 | 2.782 |
| rp_side_code0_0v2_ohm | | 319.2 | 363.6 | 357.9 | 375.7 | 306.4 | 326.9 | 359.1 |
| rp_side_code0_0v8_ohm | | 365.7 | 366.5 | 362.7 | 431.3 | 291.8 | 383.7 | 349.3 |
| rp_side_code0_1v4_ohm | | 387.9 | 435.8 | 434.6 | 440.1 | 383.1 | 393.0 | 434.0 |
| rp_side_code8_0v2_ohm | | 270.0 | 320.2 | 310.8 | 326.8 | 262.0 | 277.9 | 312.6 |
| rp_side_code8_0v8_ohm | | 300.1 | 324.1 | 315.9 | 365.8 | 253.8 | 314.9 | 307.4 |
| rp_side_code8_1v4_ohm | | 313.1 | 372.6 | 363.1 | 371.7 | 311.6 | 320.5 | 364.5 |
| rp_side_code15_0v2_ohm | | 240.1 | 293.6 | 282.6 | 297.8 | 234.3 | 247.9 | 284.7 |
| rp_side_code15_0v8_ohm | | 262.7 | 297.9 | 287.8 | 328.8 | 229.2 | 275.6 | 281.7 |
| rp_side_code15_1v4_ohm | | 271.7 | 336.0 | 323.5 | 333.3 | 271.2 | 279.6 | 325.5 |
| rp_side_min_ohm | | 240.1 | 293.6 | 282.6 | 297.8 | 229.2 | 247.9 | 281.7 |

Both loop-gain rows hold at every crossing. The least differential loop gain is 2.172, at code 15 and ff_high_passives.

The core's passive-tank bench (core_tank: the core and tank level with the pair held off, code 8 and 0.8 V) reads the figure that the core's own row will hold once the core is drawn, against 300 ohm per side.

| Figure | Budget | ss_hot | ff_cold | ff_low_supply | ss_low_passives | ff_high_passives | ss_low_bias | ff_high_bias |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| f0_ghz | | 1.7557 | 1.7893 | 1.7896 | 1.8942 | 1.6563 | 1.7536 | 1.7896 |
| rp_diff_ohm | | 611.3 | 637.1 | 610.7 | 722.4 | 509.1 | 622.6 | 613.0 |
| rp_side_ohm | 300 ohm or more (tt, ss, ff) | 305.6 | 318.6 | 305.3 | 361.2 | **254.5** | 311.3 | 306.5 |

The core's Rp falls under 300 ohm at ff_high_passives. The second finding below gives the cause.

### Tune (bank)

The tune bench stops at every crossing with `KeyError` (first finding), so `make crossings` gives no tune figures. The figures below come from the same `signoff sim benches/crossings.toml tune --corner <the seven crossings> --samples 0` run in a copy of the project whose benches/tune.py reads SIGNOFF_VDD before its own corner table. That change touches nothing but the lookup that failed.

| Figure | Row | ss_hot | ff_cold | ff_low_supply | ss_low_passives | ff_high_passives | ss_low_bias | ff_high_bias |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| bank_code | | 5 | 13 | 12 | 15 | 3 | 5 | 12 |
| f_low_ghz | tune_low, 1.73 GHz or less | 1.7021 | 1.7002 | 1.7044 | 1.7050 | 1.6948 | 1.7027 | 1.7079 |
| f_high_ghz | tune_high, 1.79 GHz or more | 1.8170 | 1.8194 | 1.8259 | 1.8031 | 1.8372 | 1.8198 | 1.8259 |
| span_mhz | | 114.92 | 119.21 | 121.51 | 98.11 | 142.38 | 117.11 | 118.00 |
| local_gain_max_mhz_per_v | | 182.5 | 171.2 | 176.5 | 160.3 | 222.9 | 205.5 | 173.5 |
| codes_falling | bank_monotonic, 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| off_switch_margin_v | bank_off_switch, 0 V or more | 0.5677 | 0.4480 | 0.4568 | 0.4703 | 0.5501 | 0.5307 | 0.4683 |
| gate_over_supply_v | gate_stress, 0.1 V or less | 0.0499 | 0.0481 | 0.0377 | 0.0520 | 0.0423 | 0.0494 | 0.0439 |
| f_rail_low_ghz | | 1.6992 | 1.6996 | 1.7036 | 1.7024 | 1.6941 | 1.6999 | 1.7073 |
| f_rail_high_ghz | | 1.8172 | 1.8204 | 1.8265 | 1.8032 | 1.8394 | 1.8199 | 1.8276 |
| rail_swing_v | rail_swing, 0.4 V or more | 0.8558 | 0.8926 | 0.8312 | 0.8938 | 0.8492 | 0.7199 | 0.9790 |
| rail_gain_held | rail_gain, 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| vcm_pk_v | | 0.0475 | 0.0582 | 0.0465 | 0.0610 | 0.0438 | 0.0428 | 0.0512 |

Every tune row holds. ss_low_passives needs code 15, the last code, so the bank has no code left towards lower frequency there, and its band reaches 1.8031 GHz, 13 MHz above the top of the band. ff_high_passives needs code 3, with three codes left at the other end.

### Power (bias)

| Figure | Row | ss_hot | ff_cold | ff_low_supply | ss_low_passives | ff_high_passives | ss_low_bias | ff_high_bias |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| average_w | | 0.0052392 | 0.0064987 | 0.0052626 | 0.0052366 | 0.0065231 | 0.0042041 | 0.0077913 |
| total_mw | power, 7.6 mW or less (tt) | 5.2392 | 6.4987 | 5.2626 | 5.2366 | 6.5231 | 4.2041 | 7.7913 |

The power row is set at typical, so the 7.79 mW at ff_high_bias is no miss, although signoff prints it as one when you run the row at the crossings. At tt, `make bias-range` (`signoff sim benches/crossings.toml power --corner tt --at ibias_scale=0.8,1,1.2`) reads 4.70, 5.86 and 7.02 mW, so the row holds over the whole bench current range.

### Wake (bias fast charge and sequencer)

| Figure | Row | ss_hot | ff_cold | ff_low_supply | ss_low_passives | ff_high_passives | ss_low_bias | ff_high_bias |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| t_ready_us | wake_time, 4 µs or less | 2.4253 | 2.4251 | 2.4251 | 2.4253 | 2.4251 | 2.4253 | 2.4251 |
| f_ready_ghz | | 1.7424 | 1.8231 | 1.8241 | 1.8824 | 1.6825 | 1.7538 | 1.8107 |
| f_error_pct | wake_settle, 0.1% or less | 0.0445 | 0.0197 | 0.0275 | 0.0201 | 0.0701 | 0.0411 | 0.0195 |
| fout_ghz | function_tt, 1.73 to 1.79 GHz (tt) | 1.7416 | 1.8227 | 1.8236 | 1.8821 | 1.6814 | 1.7531 | 1.8104 |
| vout_pk_v | function, 0.2 V or more | 0.6264 | 0.7495 | 0.6692 | 0.6628 | 0.6155 | 0.5226 | 0.8106 |
| vdiff_pk_v | | 0.8732 | 0.9910 | 0.9233 | 1.0615 | 0.7724 | 0.7476 | 1.0483 |
| vcm_pk_v | | 0.0426 | 0.0464 | 0.0371 | 0.0482 | 0.0369 | 0.0388 | 0.0367 |
| divider_pk_v | the bench's own check, 0.29 V or more | 0.3133 | 0.4004 | **0.2939** | 0.3128 | 0.4011 | 0.3001 | 0.3968 |

The wake rows hold at every crossing. function_tt is set at typical, with the middle bank code centred there, so the carrier outside 1.73 to 1.79 GHz at five crossings is expected, and the tune rows show that a bank code covers the band at each of them. The divider check passes at ff_low_supply by 4 mV (third finding).

### Phase noise

The design review (case R6) asks for swing and phase noise at ss with the bench current at 0.8 times nominal, and the core's Rp drop at ff_high_passives bears on phase noise too. `make bias-range` (`signoff sim benches/crossings.toml noise --corner ss --at ibias_scale=0.8`) reads −117.49 dBc/Hz at 1 MHz against the phase_noise row's −104 dBc/Hz. The noise bench also stops at the crossings with `KeyError`, so the figures below come from `signoff sim benches/crossings.toml noise --corner <the seven crossings> --samples 0` in a copy whose benches/noise.py takes its temperature from SIGNOFF_TEMP. Its ss_low_bias figures equal those of the run above.

| Figure | Row | ss_hot | ff_cold | ff_low_supply | ss_low_passives | ff_high_passives | ss_low_bias | ff_high_bias |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| rp_diff_ohm | | 600.2 | 648.3 | 631.9 | 731.6 | 507.6 | 629.9 | 614.8 |
| tank_q | | 8.601 | 8.985 | 8.706 | 9.644 | 7.684 | 8.962 | 8.593 |
| noise_factor_db | | 8.90 | 9.37 | 8.73 | 9.86 | 8.02 | 8.58 | 9.28 |
| leeson_1mhz_dbc | | −118.98 | −120.87 | −119.19 | −120.78 | −118.78 | −119.58 | −119.82 |
| fm_1mhz_dbc | | −119.44 | −118.32 | −116.69 | −121.97 | −116.41 | −121.66 | −117.62 |
| pn_1mhz_dbc | phase_noise, −104 dBc/Hz or less | −116.19 | −116.40 | −114.75 | −118.33 | −114.43 | −117.49 | −115.57 |

## Mismatch

The tank bench's loop gains run with 8 fixed-seed mismatch samples at ss and ff in CI (rows loop_gain_dm_mismatch and loop_gain_cm_mismatch of the sign-off configuration). `make tank-mismatch` (`signoff sim signoff/vco.toml tank --corner ss,ff --samples 8`) read the following.

| Figure | Row | ss | ss, 8 samples | ff | ff, 8 samples |
|---|---|---:|---:|---:|---:|
| loop_gain_dm_min | loop_gain_dm_mismatch, 2 or more | 3.258 | 3.197 to 3.341 (σ 0.046) | 2.438 | 2.398 to 2.521 (σ 0.042) |
| cm_gain_margin | loop_gain_cm_mismatch, 0.5 or more | 2.941 | 2.918 to 2.987 (σ 0.021) | 2.638 | 2.623 to 2.677 (σ 0.019) |

Because ff_high_passives has the least loop gain of all crossings, the same samples were also run there with `signoff sim benches/crossings.toml tank --corner ff_high_passives --samples 8`. The differential loop gain reads 2.116 to 2.313 (σ 0.062), and the common-mode margin 2.488 to 2.572, so both rows hold with every sample.

`make spur-mismatch` (`signoff sim benches/crossings.toml spur --corner ss --samples 8`) runs the spur bench with 10 mV of supply ripple at 16 MHz.

| Run | Carrier | Lower sideband | Upper sideband | spur_dbc |
|---|---:|---:|---:|---:|
| ss, no mismatch | 1.7327 GHz | −51.4 dBc | −45.9 dBc | −45.92 |
| sample 1 | 1.7303 GHz | −56.9 dBc | −48.2 dBc | −48.25 |
| sample 2 | 1.7373 GHz | −43.6 dBc | −41.5 dBc | −41.53 |
| sample 3 | 1.7253 GHz | −46.4 dBc | −43.1 dBc | −43.15 |
| sample 4 | 1.7495 GHz | −35.0 dBc | −34.1 dBc | −34.14 |
| sample 5 | 1.7492 GHz | −36.4 dBc | −35.2 dBc | −35.20 |
| sample 6 | 1.7466 GHz | −42.7 dBc | −43.0 dBc | −42.70 |
| sample 7 | 1.7322 GHz | −42.7 dBc | −40.7 dBc | −40.73 |
| sample 8 | 1.7376 GHz | −56.5 dBc | −48.7 dBc | −48.72 |

The stretch row spur (−45 dBc) holds at ss without mismatch, and 6 of the 8 samples miss it, by up to 10.9 dB. The fourth finding gives the cause, and shows that the schematic overstates the varactor halves' mismatch.

## Findings

### The tune, push and noise benches stop at any corner but tt, ss and ff

benches/tune.py and benches/push.py read the supply as `os.environ.get("SIGNOFF_VDD", spice.CORNERS[testbench.corner()]["vdd"])`. Python evaluates the default before it looks at the environment, so a corner that is not in colpitts/spice.py's table stops the bench with `KeyError` even though signoff has set SIGNOFF_VDD. benches/noise.py takes its temperature from its own table of tt, ss and ff in the same way. The mend is to read the environment first in all three, for example `float(os.environ.get("SIGNOFF_VDD") or spice.CORNERS[testbench.corner()]["vdd"])`, and `float(os.environ["SIGNOFF_TEMP"]) + 273.15` where SIGNOFF_TEMP is set. Until then `make crossings` has no tune figures, and the tune and noise figures on this page come from a copy with exactly these changes.

### The core's Rp falls under 300 ohm with ff transistors and high passives

At ff_high_passives the core reads 254.5 ohm per side at code 8 and 0.8 V, against 306.5 ohm at ff. The MIM capacitance at its high corner is 25% above its low corner, and it pulls the passive resonance down to 1.656 GHz from 1.790 GHz. The Rp of an inductor with a fixed series resistance falls as the square of frequency, which alone brings 306.5 ohm down to 262 ohm. The other 8 ohm come from the passives' higher losses at their high corner, and were not split further. The 300 ohm budget is held at tt, ss and ff, and the rows that it protects all hold at this crossing: the loop gain reads 2.172 (2.116 with mismatch), the swing 0.7524 V and the phase noise −114.43 dBc/Hz. No track geometry can bring this crossing back to 300 ohm, because the tracks at 1.5 squares a side cost about 9 ohm. No change to the core is proposed. The specification fixes the inductor (6.4 nH with a Q of 10), and its model's fixed series resistance gives it a Q of 9.4 at 1.656 GHz, so nothing inside the core can hold the budget at this crossing.

### The wake bench's divider check has 4 mV to spare at ff and low supply

The wake bench fails unless the divider input's CML pair swings 0.29 V peak, which its comment gives as 80% of a 0.36 V full swing. At ff_low_supply it reads 0.2939 V. The first crossing run, made on the schematic before the bank switches were widened and the tank tracks shortened, read 0.288 V there and failed. `make divider-swing` drives the divider input model alone far past switching, and its full swing is not 0.36 V but depends on the corner, because its tail current is set by a poly resistor from the supply.

| Corner | tt | ss | ff | ss_hot | ff_cold | ff_low_supply | ss_low_passives | ff_high_passives | ss_low_bias | ff_high_bias |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| divider_full_pk_v | 0.4898 | 0.4609 | 0.5019 | 0.4634 | 0.4999 | 0.4021 | 0.4173 | 0.5542 | 0.4609 | 0.5019 |

The fixed 0.29 V is therefore 59% of the full swing at tt and 72% at ff_low_supply. The VCO's carrier is more than three times the function row's 0.2 V at that crossing, so the block works. The proposed mend is in the bench: judge switching as a fraction of the divider model's own full swing at the same corner, which `benches/divider_swing.py` measures, rather than a fixed voltage. If the margin is to be taken on the VCO side instead, the output buffer's followers need more current at 1.62 V.

### Mismatch breaks the cancellation of supply ripple

Each varactor half is written as one instance with m=170, and m copies share one mismatch draw, so in the schematic a half mismatches like a single 2 by 0.18 µm unit. The split halves cancel the supply ripple that reaches them only as well as they match, and the spread of the carrier across samples (1.7253 to 1.7495 GHz) shows how far apart the halves land. To check that this is the cause, the same `signoff sim benches/crossings.toml spur --corner ss --samples 8` was run in a copy of the project whose four varactor halves read vm=170 in place of m=170, which scales each half's mismatch as that of 170 units with their own draws.

| Run | m=170 (the schematic) | vm=170 (the copy) |
|---|---:|---:|
| ss, no mismatch | −45.92 dBc | −45.70 dBc |
| 8 samples | −48.72 to −34.14 dBc (σ 5.29) | −46.75 to −44.57 dBc (σ 0.62) |
| samples above −45 dBc | 6 | 1 (sample 5) |

With the matching of 170 independent units the spread shrinks by a factor of eight, so the shared draw of the m=170 halves causes nearly all of the miss. The drawn core holds every unit as its own instance, and its extracted netlist will give each its own draw. The proposed mend is in the varactor bank's schematic. Keep m=170 for the nominal runs and LVS, and judge the spur with mismatch either on the extracted core or with the halves split into separate instances. vm is not a mend for LVS, because LVS compares it as a size, and it also drops the model's fixed 0.15 fF from gate to substrate for all but one unit, which is why the copy's carrier at ss sits 10 MHz higher. Even with realistic matching, one sample in eight reads −44.57 dBc, so the stretch row stays marginal at ss.

## What is left open

- The tune, push and noise benches need the change in the first finding before `make crossings` runs clean and the noise bench can run at the crossings from the project itself.
- The spur with mismatch misses the stretch row at ss by up to 10.9 dB in the schematic, and by 0.43 dB in one sample once the varactor halves match like 170 units (fourth finding).
- The core's Rp budget does not hold at ff_high_passives (second finding), with no row missed because of it.
- The divider check's margin at ff_low_supply is 4 mV (third finding).
