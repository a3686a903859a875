# Level shifter

The level shifter moves the pre-amplifier outputs (pp, pn, at vcc and vcc - I_P·R_P) down by one V_BE to the bases of the output pair (bp, bn). Each side is an npn13G2 emitter follower of two Nx=4 instances in parallel, and its bias current comes from a 205 Ω rppd resistor to vss. There is no current source in the block. The followers' collectors sit on vcc, so their V_CE is I_P·R_P + V_BE on the low side and V_BE on the high side.

| port | direction | function |
|---|---|---|
| pp, pn | in | pre-amplifier outputs, pp in phase with inp |
| bp, bn | out | output pair bases, bp in phase with pp |
| vcc | supply | 2.5 V ±5%, follower collectors |
| vss | ground | bias resistors and substrate |

| device | size | reason |
|---|---|---|
| follower, a side | 2 × npn13G2 Nx=4 | about 0.9 mA per emitter, small input capacitance on pp and pn |
| bias resistor, a side | rppd 10 µm × 7.6 µm, 205 Ω | 59/g_m of the output pair |

## Why a resistor and not a current source

We follow the resistor-biased follower described in *Electro-Photonic Transmitter Front-Ends for High-Speed Fiber-Optic Communication* (A. Giuglea, TU Dresden, 2022), Section 3.2.2. That work shows that the resistor version has the same large-signal rise and fall times as the current-source version, and that it gives more bandwidth for the same power because the mirror's collector capacitance is absent from the follower output. We use it for two reasons:

- Bandwidth. bp and bn carry the output pair's input capacitance, and a mirror would add its collector-substrate and collector-base junctions on top of it. The rppd body adds only a few fF, half at each end.
- No device across the supply. A sink transistor would carry the follower current with the full output level (1.1-1.8 V) across it, and with ibias absent or late the mirror reference would be undefined. With a resistor, the only transistor in the path is the follower itself, whose V_CE is fixed by I_P·R_P and V_BE.

The cost is a bias current that follows vcc, V_BE and the rppd sheet resistance. It reaches 9.6 mA at fast_hot (`resistors` bench of the CI run, 80% of the resistor's rating), which the output pair does not notice because its current is set by the tail DAC.

## Sizing the bias resistor

The resistor is sized against the transconductance of the pair it drives, as in the cited section, where the two follower stages used 32/g_m and 62/g_m. The output pair carries 7.5 mA a side at the nominal code, so 1/g_m = V_T/I ≈ 3.45 Ω at 27 °C. We allowed R_EF between 30/g_m and 60/g_m and chose

R_EF = 59/g_m ≈ 205 Ω, I_EF = (V_pp − V_BE)/R_EF ≈ 7.1 mA at tt.

The follower current then sits at the low-power end of that range. We checked the other end with a temporary 140 Ω resistor (41/g_m). It raised the bias to 10.2 mA at tt, so 44% more follower power, and gained only 2-3% of bandwidth at bp (`signoff sim signoff/aquel.toml level_shift_step` at tt and slow_hot with the resistor changed, schematic, run on the first cut of the output stage before its peaking capacitors were reduced).

The follower size was chosen for the pre-amplifier output node rather than for the follower itself. Two Nx=10 instances a side (20 emitters at 0.33 mA) put much more base-collector and base-emitter capacitance on pp and pn, and the bandwidth at bp fell by about 20% at tt and at slow_hot (same command with the followers changed to Nx=10, schematic, on that first cut of the output stage). The smaller follower runs at a higher current density, so its V_BE is larger by about V_T·ln(20/8) = 24 mV, and bp and bn sit that much lower than with 20 emitters.

## Levels over corners

All figures in this section come from the level_shift_step bench of the CI run (`make check`, on a clean clone), which is the same deck as `signoff sim signoff/aquel.toml level_shift_step --corner CORNER`. The bench drives the whole driver from its pins and probes the output pair's bases inside the extracted core. The pre-amplifier loads are 68 Ω, and the levels are taken at −300 mV on the pins. High and low are the follower outputs of the off and on pre-amplifier sides.

| corner | high output (V) | low output (V) | I_P·R_P (V) | pin common mode (V) | peak follower V_CE (V) |
|---|---|---|---|---|---|
| tt | 1.622 | 1.228 | 0.416 | 2.244 | 1.276 |
| slow_cold | 1.473 | 1.114 | 0.378 | 2.132 | 1.269 |
| slow_hot | 1.534 | 1.168 | 0.394 | 2.129 | 1.213 |
| fast_cold | 1.733 | 1.309 | 0.445 | 2.355 | 1.318 |
| fast_hot | 1.792 | 1.366 | 0.460 | 2.356 | 1.259 |

The peak V_CE includes the step transients. It stays below the 1.4 V static plan and the 1.5 V limit of the specification at every corner. I_P·R_P sits above the 0.31-0.40 V of the plan since the loads went from 62 to 68 Ω, which keeps the output pair steered when the two followers' V_BE differ by up to 20 mV under mismatch (see the failure log).

## Output ringing

The follower output is inductive. Its base sees the pre-amplifier load resistor, and above the frequency where the current gain falls, that resistance and the base resistance appear at the emitter as a reactance that grows with frequency. The output pair's input is capacitive, so the two form a series resonance. We did not add a damping resistor. The damping comes from the follower's own output resistance (1/g_m plus base resistance over current gain) and from the degenerated pair's input resistance, and the follower was kept small so that its inductance stays low.

The bench drives a differential test current into bp and bn and reads the impedance of that node. It is the follower's output impedance in parallel with the pair's input, so it peaks near their resonance, and the height of the peak over the low-frequency value shows how well the resonance is damped. The peak is 4.1-5.4 dB at 37-65 GHz over the corners, from a low-frequency value of 6.5-10.8 Ω differential. The pre-amplifier output pole sits below the resonance, so a full step reaches bp with an edge already slowed. The large-step overshoot is at most 3.5% (slow_cold), and the small-signal response from the source to bp-bn peaks by at most 0.032 dB.

The output pair's emitter capacitors make its input resistance negative over part of the band, which is the known hazard of a follower driving a capacitively degenerated stage. Before the core was drawn, a block-level version of this bench split the node into its follower and load shares, and the series resistance of the two fell to 1.8 Ω at tt and −1.5 Ω at fast_cold, well below the resonance, where the loop reactance is still large and capacitive. The present bench reaches the block only through the whole driver, so it does not split the node. If those capacitors grow, the step response and the impedance peak must be checked again.

### Step and impedance results

Same runs as above. The source has 50 Ω a side and 15 ps edges (0-100%), the large step goes from −300 mV to +300 mV at the pins and back, and the small step goes from −30 mV to +30 mV. Bandwidth is from the source to bp-bn at zero input, with the DAC at code 16.

| corner | overshoot, large step (%) | rise 10-90% (ps) | overshoot, small step (%) | rise, small step (ps) | bandwidth to bp-bn (GHz) | impedance peak (dB) | at (GHz) |
|---|---|---|---|---|---|---|---|
| tt | 2.83 | 11.6 | −0.40 | 13.7 | 48.8 | 4.80 | 49.5 |
| slow_cold | 3.51 | 11.4 | −0.28 | 14.3 | 42.6 | 4.48 | 41.8 |
| slow_hot | 3.29 | 12.4 | 0.39 | 14.6 | 38.5 | 4.15 | 36.9 |
| fast_cold | 2.02 | 11.3 | −0.48 | 13.3 | 59.6 | 5.37 | 64.8 |
| fast_hot | 1.95 | 12.0 | −0.41 | 13.4 | 54.6 | 5.00 | 55.8 |

A negative small-step overshoot means that the output had no peak above its settled value. The settled value is taken 0.3-0.6 ns after the step, and self-heating still moves it by a few tenths of a percent in that window. The large-step rise time is close to the 12 ps 10-90% time of the source edge, because the pre-amplifier limits and sharpens it.

The testbench prints a visible ERROR and stops without printing its figures when a step does not arrive, a measure fails or a level cannot belong to a settled follower.
