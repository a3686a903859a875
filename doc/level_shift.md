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

The cost is a bias current that follows vcc, V_BE and the rppd sheet resistance. It spans 5.9-8.6 mA over the corners (table below), which the output pair does not notice because its current is set by the tail DAC.

## Sizing the bias resistor

The resistor is sized against the transconductance of the pair it drives, as in the cited section, where the two follower stages used 32/g_m and 62/g_m. The output pair carries 7.5 mA a side at the nominal code, so 1/g_m = V_T/I ≈ 3.45 Ω at 27 °C. We allowed R_EF between 30/g_m and 60/g_m and chose

R_EF = 59/g_m ≈ 205 Ω, I_EF = (V_pp − V_BE)/R_EF ≈ 7.1 mA at tt.

The follower current then sits at the low-power end of that range. We checked the other end with a temporary 140 Ω resistor (41/g_m). It raised the bias to 10.2 mA at tt, so 44% more follower power, and gained only 2-3% of bandwidth at bp (`signoff sim signoff/aquel.toml level_shift_step` at tt and slow_hot with the resistor changed, schematic, run on the first cut of the output stage before its peaking capacitors were reduced).

The follower size was chosen for the pre-amplifier output node rather than for the follower itself. Two Nx=10 instances a side (20 emitters at 0.33 mA) put much more base-collector and base-emitter capacitance on pp and pn, and the bandwidth at bp fell by about 20% at tt and at slow_hot (same command with the followers changed to Nx=10, schematic, on that first cut of the output stage). The smaller follower runs at a higher current density, so its V_BE is larger by about V_T·ln(20/8) = 24 mV, and bp and bn sit that much lower than with 20 emitters.

## Levels and bias over corners

All figures in this table come from the level_shift_step bench of `signoff run signoff/aquel.toml`, which is the same deck as `signoff sim signoff/aquel.toml level_shift_step --corner CORNER` (schematic), with −300 mV at the pins. High and low are the follower outputs of the off and on pre-amplifier sides.

| corner | bias current (mA, mean of both sides) | high output (V) | low output (V) | I_P·R_P (V) | pin common mode (V) | peak follower V_CE (V) |
|---|---|---|---|---|---|---|
| tt | 7.06 | 1.622 | 1.265 | 0.376 | 2.244 | 1.244 |
| slow_cold | 5.86 | 1.472 | 1.149 | 0.341 | 2.132 | 1.238 |
| slow_hot | 6.06 | 1.534 | 1.205 | 0.353 | 2.129 | 1.180 |
| fast_cold | 8.36 | 1.733 | 1.345 | 0.406 | 2.355 | 1.284 |
| fast_hot | 8.59 | 1.792 | 1.406 | 0.417 | 2.356 | 1.223 |

The peak V_CE includes the step transients. It stays below the 1.4 V static plan and the 1.5 V limit of the specification at every corner.

## Output ringing

The follower output is inductive. Its base sees the pre-amplifier load resistor, and above the frequency where the current gain falls, that resistance and the base resistance appear at the emitter as a reactance that grows with frequency. The output pair's input is capacitive, so the two form a series resonance. The testbench drives a differential test current into bp and bn, separates the follower and load shares with sense sources, takes the follower as an inductance and the load as a capacitance at 50 GHz, and reads the series resistance of both at the resulting resonance. We did not add a damping resistor. The damping comes from the follower's own output resistance (1/g_m plus base resistance over current gain) and from the degenerated pair's input resistance, and the follower was kept small so that its inductance stays low. The resonance lands at 102-146 GHz with a damping ratio of 0.72-1.20, which is near critical.

The pre-amplifier output pole sits well below the resonance, so a full step reaches bp with an edge already slowed. The large-step overshoot is at most 3.0% (slow corners), and the small-signal response peaks by at most 0.034 dB.

The output pair's emitter capacitors make its input resistance negative over part of the band, which is the known hazard of a follower driving a capacitively degenerated stage. The series resistance of follower and load falls to 1.8 Ω at tt and −1.5 Ω at fast_cold (ls_rsum_min_ohm in the same runs). This happens well below the resonance, where the loop reactance is still large and capacitive, so the loop does not resonate there. If those capacitors grow, the lowest series resistance (ls_rsum_min_ohm) must be checked again against the step response.

### Step and impedance results

All figures come from the level_shift_step bench of `signoff run signoff/aquel.toml`, which is the same deck as `signoff sim signoff/aquel.toml level_shift_step --corner CORNER` (schematic). The source has 50 Ω a side and 15 ps edges (0-100%), the large step goes from −300 mV to +300 mV at the pins and back, and the small step goes from −30 mV to +30 mV. Bandwidth is from the source to bp-bn at zero input. The load is the output stage with its cascode bias, a 45 Ω rppd tail in place of the DAC and the 20 Ω + 50 fF segment on each output.

| corner | overshoot, large step (%) | rise 10-90% (ps) | overshoot, small step (%) | rise, small step (ps) | bandwidth to bp-bn (GHz) | resonance (GHz) | damping ratio |
|---|---|---|---|---|---|---|---|
| tt | 1.72 | 10.6 | −0.31 | 13.4 | 52.7 | 121 | 0.92 |
| slow_cold | 3.01 | 11.0 | 0.03 | 14.0 | 43.9 | 110 | 1.10 |
| slow_hot | 2.81 | 11.8 | 0.58 | 14.3 | 40.6 | 102 | 1.20 |
| fast_cold | 0.42 | 10.3 | −0.51 | 13.0 | 66.6 | 146 | 0.72 |
| fast_hot | 0.45 | 11.0 | −0.43 | 13.0 | 61.7 | 132 | 0.79 |

A negative small-step overshoot means that the output had no peak above its settled value. The settled value is taken 0.3-0.6 ns after the step, and self-heating still moves it by a few tenths of a percent in that window. The large-step rise time is close to the 12 ps 10-90% time of the source edge, because the pre-amplifier limits and sharpens it.

The testbench prints a visible ERROR and stops without printing its figures when a step does not arrive, a measure fails or a level cannot belong to a settled follower.
