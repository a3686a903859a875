# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in. A figure marked (scratch) comes from a block deck run at tt during design, schematic, that is not kept in the project, so it records the failure and is not a figure of the present design. Every other figure names its bench in this project, run as `signoff sim signoff/aquel.toml BENCH --corner CORNER` or within `signoff run signoff/aquel.toml`, on the schematic.

## Followers of 20 emitters overloaded the pre-amplifier output

Two Nx=10 followers a side added about 40 fF to pp and pn, beyond the 50 fF budget of that node, and the bandwidth at bp fell to 41 GHz at tt (`level_shift_step` bench with the followers changed, on the first cut of the output stage). The followers are now 2 x Nx=4 a side, which gives 52.7 GHz at bp at tt (`level_shift_step` bench in the CI run).

## Output pair steered only 99.2% at the hot corners

With R_P = 58 ohm and an Nx=4 pre-amplifier pair, the preamp's full output left 0.8% of the tail in the off side at slow_hot and fast_hot (scratch). The pair's parasitic emitter resistance took part of the drive. R_P went to 62 ohm and the pair to Nx=5, for at least 99.6% (scratch). I_P*R_P is then 0.41-0.42 V at the fast corners (`level_shift_step` bench in the CI run), slightly above its 0.40 V plan.

## DAC units at eight times the reference density

Nx=1 output units at 0.2 mA against reference units at 25 uA per emitter differ by about 54 mV of V_BE, and the resistor that was meant to absorb it left the mirror ratio moving by -18% to +12% over the corners (scratch, at each corner). Code 31 then gave only 14.6 mA at fast_hot, below the 17.0 mA the search can need. The output units are now Nx=8 at 0.2 mA, the reference density, so the ratio is set by resistors alone.

## Contact resistance in a long reference resistor

A single long rppd reference resistor carries a contact resistance that does not follow the sheet-resistance corner, and it moved the 8:1 ratio by about 1.3% (scratch). The reference resistance is now a 4 x 4 network of unit resistors. A version with 64 resistors in series chains also hung the operating point at slow_hot.

## Base-current helper rang near 100 MHz

The NMOS helper that feeds the DAC bases, with a 0.1 mA bleed and 1.35 pF of gate capacitance, rang near 100 MHz and left 14 LSB of error 5 ns after a code step (scratch). A 0.8 mA bleed, a wider NMOS and a 0.6 pF / 425 ohm zero bring the error under 0.2 LSB (scratch, every corner). The `dac_helper_loop` bench now holds its overshoot on a small ibias step at 5.5% or less over the corners (CI run).

## Peaking from the emitter capacitor

A 0.34 pF capacitor across the output pair's degeneration gave 1.4-1.9 dB of peaking (scratch output-stage deck over the corners). It is now 0.22 pF, and the whole path peaks by at most 0.03 dB (`ac` bench in the CI run, `peaking_db`).

## Comparator offset with its inputs above vdd

A plain NMOS StrongARM with its gates at vcc/2 (1.19-1.31 V, above vdd) starts with the input pair in triode, so the latch offset is amplified two to three times and sigma came to 10-15 mV (design-time runs on the first cut, not kept). The kickback also drove sp to 1.73-1.75 V (scratch), over the 1.6 V limit of the lv MOS. A resistively loaded preamplifier now sits in front of the StrongARM. It isolates the divider and brings sigma to 1.78-2.48 mV over the five corners (`offset` bench in the CI run, 30 samples).

## Comparator preamplifier in triode at fast_hot

A 0.27 V load drop left the preamplifier pair in triode at fast_hot, with a gain of 0.46 (scratch) and a sigma of 6.1 mV (`offset` bench at fast_hot, 30 samples). The load drop now follows the tail voltage (0.15 of it), which gives 2.48 mV there (CI run).

## Latch memory from unequal loads

Unequal loads on the NAND latch inputs made the comparator repeat its last decision, an offset over 60 mV (scratch). Equal inverter buffers now drive both NAND inputs.

## Bench traps

- In an ngspice control block, `<` and `>` redirect output even inside `let` and `if`, so comparisons use `lt` and `gt`.
- Vectors made before an analysis are not found after the next one. The benches keep results in the const plot.
- d_cosim maps the first node of each vector to the MSB, needs a timescale whose unit equals its precision, and does not restart after `reset`. The trim bench runs its three searches as start pulses in one transient.
- An adc_bridge with a threshold band passes through the unknown state, and the SAR counted each clock edge twice. Both thresholds are now vdd/2.

## Reference device over 1.5 V while vdd ramps

In the power bench the DAC reference device reached 2.04 V collector-emitter at tt (`power` bench) while both supplies ramped together with ibias applied. The base-current helper runs from vdd, which is still near 0.7 V when vcc passes 1.5 V, so the bases got no drive, the reference could not sink ibias, and the ibias pin rose until the bench source ran out of compliance. A diode-connected start-up NMOS from the reference collector to the base line now feeds ibias into the bases while vdd is low, and the collector resistor went from 1.5 to 2.5 kohm so that the start-up device leaks under 0.01% of ibias in normal operation (scratch, fast_hot and slow_hot). The peak is now 1.02-1.26 V over the corners (`power` bench in the CI run).

## Start-up device with a second stable state

The first start-up device had its drain on the ibias pin. With vdd up, it held the base line near 0.5 V with half of ibias, a stable wrong state, and leaked 0.8 uA in normal operation (scratch). Moving its drain to the reference collector removed both. A wider start-up device (w = 40 um) added capacitance inside the helper loop and raised its overshoot to 9-11% (`dac_helper_loop` bench), so it stayed at 20 um.

## DC sweeps stalled on the comparator latch

In the `dac` bench at tt some mismatch samples failed to converge in the DC code sweeps, and one (tt, sample 9) stopped with "timestep too small". The clock was held low, which leaves the StrongARM evaluating, and a regenerative latch near balance has no well-posed DC solution. The DC benches now hold the clock high, so the comparator stays in reset. The run folder of tt sample 9, rerun by hand with that change alone, finished in 16 s. This is only partly fixed. In the CI run, slow_hot sample 28 still needed gmin stepping at most of its DC points and took about 7 minutes, though it converged.
