# Crossed corners

The five sign-off corners move process, supply and temperature together: the slow process with the low supply and the fast process with the high one. The specification's ranges also allow the other pairings, and a design that leans on resistors for its bias, swing and trim can behave differently when the passives and the bipolars move apart. We therefore ran the short benches of the driver once at six crossed corners, and the passive crossings again at both supply extremes. These runs are a record beside CI and gate nothing.

Every figure here is on the schematic with the estimated wire loads, made before the core was drawn, on the design as it then stood: two Nx=8 cascodes a side, 6 um pre-amplifier loads and tail, and the follower bench driving the three core blocks alone. The cascodes, the pre-amplifier resistors and the follower bench have changed since, and signoff/aquel.toml now simulates the extracted core, so `make crossed` no longer repeats these runs exactly. Mismatch is off except where a table says otherwise.

## Corners

| corner | process | res, cap | hbt | temp | vcc | vdd_logic |
|---|---|---|---|---|---|---|
| fast_hot_low | ff | bcs | bcs | 85 °C | 2.375 V | 1.14 V |
| slow_cold_high | ss | wcs | wcs | 0 °C | 2.625 V | 1.26 V |
| passives_slow_cold | tt | wcs | bcs | 0 °C | 2.5 V | 1.2 V |
| passives_slow_hot | tt | wcs | bcs | 85 °C | 2.5 V | 1.2 V |
| passives_fast_cold | tt | bcs | wcs | 0 °C | 2.5 V | 1.2 V |
| passives_fast_hot | tt | bcs | wcs | 85 °C | 2.5 V | 1.2 V |

The four passive crossings were also run at 2.375 V / 1.14 V and at 2.625 V / 1.26 V, under the same names with `_low` and `_high` added. The low supply squeezes the tail DAC and the input pair, and the high one raises the peak V_CE and the voltage on the lv MOS. The diode models follow the MOS process, so they are typical at the passive crossings.

The corners live in benches/crossed.toml, which includes signoff/aquel.toml and adds only `[[corner]]` entries. The nested include (crossed.toml, then aquel.toml, then the locked limits) and the added corners pass `signoff validate`, and `signoff sim` accepts the new names in `--corner`, so no bench or row is copied. The file sits outside signoff/ because CI runs every configuration there, and `--corner` replaces each row's own corner list, so rows stated at tt alone (power, function_typical, thd_stretch) are printed against these corners too. We read them as figures, not as verdicts.

## Commands

`make crossed` runs all of the following. Two simulations run at once, one ngspice thread each.

| run | command |
|---|---|
| nominal | `signoff sim benches/crossed.toml ac level_shift_step dac dac_helper_loop offset power trim --corner fast_hot_low,slow_cold_high,passives_slow_cold,passives_slow_hot,passives_fast_cold,passives_fast_hot --samples 0 -j 2 --out build/crossed/nominal` |
| level_shift | `signoff sim benches/crossed.toml level_shift_step --corner` (the six) `-j 2 --out build/crossed/level_shift` |
| offset | `signoff sim benches/crossed.toml offset --corner` (the six) `--samples 5 -j 2 --out build/crossed/offset` |
| supply | `signoff sim benches/crossed.toml ac dac trim --corner` (the eight passive supply extremes) `--samples 0 -j 2 --out build/crossed/supply` |
| power_high | `signoff sim benches/crossed.toml power --corner` (the four `_high` ones) `-j 2 --out build/crossed/power_high` |
| thd_eye | `signoff sim benches/crossed.toml thd eye --corner` (the six) `-j 2 --out build/crossed/thd_eye` |
| thd_low | `signoff sim benches/crossed.toml thd --corner passives_fast_cold_low -j 2 --out build/crossed/thd_low` |
| dac_mismatch | `signoff sim benches/crossed.toml dac --corner passives_fast_hot_low,passives_slow_cold_low --samples 30 -j 2 --out build/crossed/dac_mismatch` |
| reference | `signoff sim benches/crossed.toml ac level_shift_step --corner tt,slow_cold,slow_hot,fast_cold,fast_hot -j 2 --out build/crossed/reference` |

In the nominal run level_shift_step gave no value at any corner (see below). Its figures come from the level_shift run, made after the bench was mended, and `make crossed` now gets them from its first line. The reference run repeats two benches at the five sign-off corners on the same tree, for comparison, and is not part of `make crossed`. The whole record took about 85 minutes of wall time on a shared machine.

## Figures at the six crossings

Each column is one corner. Limits are those of the locked rows, and a figure with no limit is printed for margin. The run named in the last column made the figure.

| figure | limit | fast_hot_low | slow_cold_high | passives_slow_cold | passives_slow_hot | passives_fast_cold | passives_fast_hot | run |
|---|---|---|---|---|---|---|---|---|
| bandwidth | ≥ 15 GHz | 39.4 | 35.9 | 46.0 | 39.6 | 35.4 | 32.2 | nominal, ac |
| peaking | | 0.024 dB | 0.022 dB | 0.025 dB | 0.019 dB | 0.027 dB | 0.021 dB | nominal, ac |
| follower ringing | ≤ 10% | 0.93 | 2.03 | 1.27 | 1.26 | 1.51 | 1.34 | level_shift |
| swing before trim, code 16 | 1.25-1.875 Vpp,d | 1.373 | 1.647 | 1.650 | 1.665 | 1.359 | 1.365 | nominal, trim |
| swing after trim, offset 0 | 1.425-1.575 Vpp,d | 1.510 | 1.498 | 1.500 | 1.496 | 1.499 | 1.515 | nominal, trim |
| lowest swing after trim | ≥ 1.425 Vpp,d | 1.476 | 1.455 | 1.457 | 1.474 | 1.464 | 1.466 | nominal, trim |
| highest swing after trim | ≤ 1.575 Vpp,d | 1.543 | 1.541 | 1.543 | 1.538 | 1.551 | 1.547 | nominal, trim |
| codes at -3σ / 0 / +3σ | | 22/24/26 | 7/9/11 | 7/9/11 | 7/8/10 | 22/24/27 | 22/25/27 | nominal, trim |
| peak V_CE, trim | ≤ 1.5 V | 1.162 | 1.288 | 1.242 | 1.183 | 1.267 | 1.209 | nominal, trim |
| search emulation, lowest swing | ≥ 1.425 Vpp,d | 1.476 | 1.476 | 1.479 | 1.474 | 1.464 | 1.466 | nominal, dac |
| search emulation, highest swing | ≤ 1.575 Vpp,d | 1.543 | 1.541 | 1.543 | 1.539 | 1.551 | 1.547 | nominal, dac |
| DAC step | | 17.2 mV | 21.2 mV | 21.3 mV | 20.8 mV | 17.5 mV | 16.9 mV | nominal, dac |
| helper overshoot | ≤ 10% | 1.54 | 0.03 | 0.02 | 0.01 | 3.50 | 3.40 | nominal, dac_helper_loop |
| comparator offset sigma, 5 samples | ≤ 3 mV | 2.11 | 1.78 | 1.76 | 1.90 | 1.75 | 1.92 | offset |
| comparator offset, 5 samples, range | | -3.78 to 1.85 | -3.02 to 1.38 | -3.08 to 1.26 | -3.49 to 1.61 | -3.08 to 1.26 | -3.49 to 1.67 | offset |
| total power, code 16 | ≤ 190 mW at tt | 92.3 | 97.1 | 89.5 | 91.0 | 98.9 | 100.6 | nominal, power |
| start-up error | ≤ 1% | 0.0002 | 0.0016 | 0.0011 | 0.0007 | 0.0003 | 0.0006 | nominal, power |
| peak V_CE, power-up | ≤ 1.5 V | 1.047 | 1.295 | 1.234 | 1.090 | 1.250 | 1.112 | nominal, power |
| THD at 1 GHz, 1.0 Vpp,d | ≤ 3% | 1.74 | 1.32 | 1.40 | 1.70 | 1.35 | 1.62 | thd_eye, thd |
| peak V_CE, THD | ≤ 1.5 V | 1.070 | 1.173 | 1.129 | 1.074 | 1.171 | 1.119 | thd_eye, thd |
| eye opening | ≥ 70% of swing | 91.8 | 90.0 | 90.6 | 90.3 | 91.5 | 91.2 | thd_eye, eye |
| peak V_CE, eye | ≤ 1.5 V | 1.165 | 1.293 | 1.248 | 1.188 | 1.269 | 1.209 | thd_eye, eye |
| lowest static DAC V_CE | | 0.490 V | 0.544 V | 0.478 V | 0.615 V | 0.419 V | 0.546 V | nominal, ac |
| highest lv MOS voltage, trim | | 1.368 V | 1.495 V | 1.426 V | 1.431 V | 1.423 V | 1.430 V | nominal, trim |

The nominal comparator, with no mismatch, trips at 0.029 mV at every corner, which is the resolution of the bench's bisection. The offset sigma over five samples is a rough figure beside the row's 30.

## The passive crossings at both supplies

| figure | limit | slow_cold low | slow_cold high | slow_hot low | slow_hot high | fast_cold low | fast_cold high | fast_hot low | fast_hot high | run |
|---|---|---|---|---|---|---|---|---|---|---|
| bandwidth | ≥ 15 GHz | 46.1 | 46.1 | 39.6 | 39.7 | 35.3 | 35.5 | 32.1 | 32.3 | supply, ac |
| lowest static DAC V_CE | | 0.368 V | 0.586 V | 0.505 V | 0.637 V | 0.313 V | 0.528 V | 0.438 V | 0.654 V | supply, ac |
| swing before trim, code 16 | 1.25-1.875 Vpp,d | 1.642 | 1.656 | 1.650 | 1.675 | 1.352 | 1.365 | 1.351 | 1.374 | supply, trim |
| swing after trim, offset 0 | 1.425-1.575 Vpp,d | 1.494 | 1.505 | 1.507 | 1.503 | 1.505 | 1.506 | 1.507 | 1.512 | supply, trim |
| lowest swing after trim | ≥ 1.425 Vpp,d | 1.452 | 1.462 | 1.465 | 1.481 | 1.471 | 1.471 | 1.477 | 1.478 | supply, trim |
| highest swing after trim | ≤ 1.575 Vpp,d | 1.537 | 1.548 | 1.548 | 1.546 | 1.538 | 1.541 | 1.537 | 1.546 | supply, trim |
| codes at -3σ / 0 / +3σ | | 7/9/11 | 7/9/11 | 7/9/11 | 7/8/10 | 23/25/27 | 22/24/26 | 24/26/28 | 22/24/26 | supply, trim |
| peak V_CE, trim | ≤ 1.5 V | 1.212 | 1.271 | 1.154 | 1.212 | 1.237 | 1.297 | 1.180 | 1.237 | supply, trim |
| highest lv MOS voltage, trim | | 1.350 V | 1.501 V | 1.355 V | 1.508 V | 1.348 V | 1.498 V | 1.353 V | 1.506 V | supply, trim |
| search emulation, lowest swing | ≥ 1.425 Vpp,d | 1.473 | 1.462 | 1.465 | 1.459 | 1.472 | 1.471 | 1.478 | 1.478 | supply, dac |
| search emulation, highest swing | ≤ 1.575 Vpp,d | 1.537 | 1.548 | 1.548 | 1.546 | 1.538 | 1.541 | 1.538 | 1.546 | supply, dac |
| total power, code 16 | ≤ 190 mW at tt | | 98.0 | | 99.5 | | 108.6 | | 110.4 | power_high |
| start-up error | ≤ 1% | | 0.0005 | | 0.0004 | | 0.0009 | | 0.0010 | power_high |
| peak V_CE, power-up | ≤ 1.5 V | | 1.233 | | 1.090 | | 1.250 | | 1.111 | power_high |

THD at passives_fast_cold_low, the crossing with the least DAC headroom, is 1.51% with a peak V_CE of 1.153 V (thd_low run).

The DAC search emulation was run with 30 mismatch samples at the two crossings with the least trim reach (dac_mismatch run). One sample of passives_fast_hot_low did not converge, as described below, so its figures cover 29 samples.

| figure | limit | passives_fast_hot_low, 29 samples | passives_slow_cold_low, 30 samples |
|---|---|---|---|
| lowest swing the search settles on | ≥ 1.425 Vpp,d | 1.460 | 1.457 |
| highest swing the search settles on | ≤ 1.575 Vpp,d | 1.573 | 1.560 |
| codes used, -3σ to +3σ | | 21 to 31 | 6 to 13 |
| samples whose +3σ search ends at code 31 | | 2 | 0 |

## What stopped working

The follower ringing bench gave no value at any corner, crossed or not. ngspice stopped with "unknown subckt: level_shift", because the bench instantiates the level shifter, the output stage and the cascode bias alone, while the configuration lists driver_core as the cell and supplies only listed cells and their contents to a deck that names them. The same failure comes from `signoff sim signoff/aquel.toml level_shift_step --corner tt`, so the follower_ringing row is unmeasured in the project's own configuration too. We mended the bench, not the circuit, by including the three block schematics in the deck. The row then reads 0.93-2.03% at the six crossings (level_shift run) and 0.40-2.80% at the five sign-off corners, worst at slow_cold (reference run). Since then the bench drives the whole driver from its pins and probes the output pair's bases inside the core, so it simulates the extracted core like every other bench.

The DAC search emulation stopped at passives_fast_hot_low, sample 22 (dac_mismatch run), with "Transient op failed, timestep too small" at the first point of the sweep at -300 mV, code 0, on the pre-amplifier device xqp, which is then off. The log also shows the HBT temperature limiter receiving NaN, the self-heating trap at near-zero current that the Tool notes for this machine (ngspice) describe. The rows swing_low_mismatch and swing_high_mismatch are therefore unmeasured at that crossing. A scratch copy of that run (not kept) failed the same way when rerun, and also when an operating point at code 31 with the input already flipped came first. Sweeping the same polarity from code 31 down to 0 converged at all 32 codes. The operating point exists, and the trap is in how the sweep reaches it. The smallest change is in the bench, not the circuit: run the -300 mV sweep from code 31 downwards and let the post script sort the codes. That change has since been made. The crossing is now also kept in CI as a configuration of its own, signoff/crossing.toml, which runs the `dac` bench with 30 mismatch samples at passives_fast_hot_low on the extracted core, with the project rows swing_low_crossed and swing_high_crossed at the specification's swing limits. In the CI run (`make check` on a clean clone) they read 1.456 and 1.575 Vpp,d (sample 8, 0.2 mV inside the limit), and no sample lost its operating point.

## Margins that the crossings move

No measured row was missed at any crossing. Four margins are worth keeping in view.

- The static V_CE of the tail DAC at zero input falls to 0.313 V at passives_fast_cold_low (supply run, ac), against 0.328 V at slow_cold (reference run, ac). Both sit under the 0.33 V floor of the headroom budget in the architecture (Headroom) and under the 0.4 V low end of the npn13G2 card's stated range. The cause is the cold, slow bipolars, whose higher V_BE in the follower and the input pair lowers the tail, together with the code 25 that fast passives ask for. The trimmed swing, the search emulation and THD at that corner are unharmed (1.505 Vpp,d, 1.472-1.538 Vpp,d, 1.51%). We tried no circuit change. If margin is wanted, the cheapest lever is the common-mode drop of the output pair's degeneration, about 85 mV at that code, at some cost in linearity. The trim bench's own lowest DAC V_CE at that corner, 0.164 V, belongs to a unit whose switch is off. Its floating emitter drifts up until V_BE sits right at the 0.6 V threshold by which the stress script counts a unit as conducting, so that figure does not measure headroom.
- The trim reach is tightest at the fast passives at low supply. At passives_fast_hot_low the search settles on code 28 at +3σ offset without mismatch (supply run, trim), and at code 31 in 2 of 29 mismatch samples (dac_mismatch run), so the DAC has run out of range there. The low supply costs two codes against passives_fast_hot_high at the same current, because the output pair steers less completely at code 31 (0.790 against 0.815 V of V_od at +300 mV, supply run, dac). The slow end uses code 6 at the least. The smallest fix is one more floor unit in the tail DAC (60 in place of 59, 0.2 mA), which moves the whole range up by one code. It is not tried here, because the slow end then needs its own mismatch runs at slow_hot and at passives_slow_hot_high.
- The highest swing the search settles on with mismatch is 1.573 Vpp,d at passives_fast_hot_low, 2 mV under the row's 1.575 Vpp,d (dac_mismatch run).
- The highest lv MOS voltage, 1.508 V at passives_slow_hot_high, is in the output buffers of the comparator latch, 92 mV under the kit's 1.6 V. It follows vdd_logic and comes from the high supply, not from the crossing.

The lowest bandwidth of all these runs, 32.1 GHz at passives_fast_hot_low, is above that of slow_hot, 31.4 GHz (reference run). The peak V_CE of every transient stays at or below 1.297 V, at passives_fast_cold_high in the trim transient.

## Not run

The 30-sample mismatch runs of the comparator were not repeated at the crossings. The DAC mismatch run covers only two crossings, and THD only the six crossings and passives_fast_cold_low. The model and logic rows have nothing built to run. Nothing here is extracted.
