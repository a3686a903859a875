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
- Saving every node made the trim bench's raw file 316 MB. The transient benches now save only what their post script and measures read, from a list that benches/post/saves.py writes from the netlist as simulated (trim 73 MB, eye 35 MB, each power order 1.9 MB).
- ngspice makes a circuit of any file that it sources, so a save line in a sourced file lands on that empty circuit. The list is passed in a variable instead, and the empty circuit is removed with remcirc.
- reset drops the save list. The power bench gives it again after each reset.

## Reference device over 1.5 V while vdd ramps

In the power bench the DAC reference device reached 2.04 V collector-emitter at tt (`power` bench) while both supplies ramped together with ibias applied. The base-current helper runs from vdd, which is still near 0.7 V when vcc passes 1.5 V, so the bases got no drive, the reference could not sink ibias, and the ibias pin rose until the bench source ran out of compliance. A diode-connected start-up NMOS from the reference collector to the base line now feeds ibias into the bases while vdd is low, and the collector resistor went from 1.5 to 2.5 kohm so that the start-up device leaks under 0.01% of ibias in normal operation (scratch, fast_hot and slow_hot). The peak is now 1.02-1.26 V over the corners (`power` bench in the CI run).

## Start-up device with a second stable state

The first start-up device had its drain on the ibias pin. With vdd up, it held the base line near 0.5 V with half of ibias, a stable wrong state, and leaked 0.8 uA in normal operation (scratch). Moving its drain to the reference collector removed both. A wider start-up device (w = 40 um) added capacitance inside the helper loop and raised its overshoot to 9-11% (`dac_helper_loop` bench), so it stayed at 20 um.

## DC sweeps stalled on the comparator latch

In the `dac` bench at tt some mismatch samples failed to converge in the DC code sweeps, and one (tt, sample 9) stopped with "timestep too small". The clock was held low, which leaves the StrongARM evaluating, and a regenerative latch near balance has no well-posed DC solution. The DC benches now hold the clock high, so the comparator stays in reset. The run folder of tt sample 9, rerun by hand with that change alone, finished in 16 s. This is only partly fixed. In the CI run, slow_hot sample 28 still needed gmin stepping at most of its DC points and took about 7 minutes, though it converged.

## Cascode at the edge of its current rating

With two Nx=8 cascodes a side (16 emitters), the `eye` bench at fast_hot printed `ic_rating_pct` = 99.9 at xqcascn1. The peak was on the first bit after the bench's balanced rest, not on a steady level. At balance the tail sits lower by half the preamplifier swing, and the first full bit recharges the tail capacitance through the conducting side, so the cascode briefly carried 20.4 mA against 16.6 mA of DAC current, 1.28 mA an emitter at V_CE = 0.28 V. Ordinary transitions reached 86%. The cascodes are now two Nx=10 a side. The same bench then gives 80.7% for the cascodes, and the worst device becomes the preamplifier pair at 92.7%, a steady 1.44 mA an emitter at V_CE = 0.56 V (`signoff sim signoff/aquel.toml eye --corner fast_hot`).

The figure divides each npn13G2's collector current per emitter by a rating that is linear in V_CE through the kit cell's two points (1.5 mA at 0.5 V, 3 mA at 2 V). Below 0.5 V we carry the line on down to 1 mA at 0 V rather than hold 1.5 mA, because a device there is in quasi-saturation. The rows `ic_rating_trim`, `ic_rating_thd`, `ic_rating_eye` and `ic_rating_power` hold it at 100% or less.

The larger cascodes cost output capacitance and some of the cascode's headroom. The table gives the output node capacitance of the core alone and the conducting cascode's V_CE at full imbalance and the trimmed code (scratch AC deck of driver_core at each corner, off side and on side). The 15 fF wire load of each output comes on top, so the on side is now over the 60 fF of the plan's output budget. The bandwidth is still 28.3 GHz at slow_hot (`ac` bench at slow_hot). The input pair gains what the cascode loses, and now sits at 0.46-0.47 V at the hot corners (same scratch deck).

| cascodes a side | output C, tt | output C, slow_hot | cascode V_CE, tt | cascode V_CE, slow_hot | cascode V_CE, fast_hot |
|---|---|---|---|---|---|
| one Nx=10 | 31 / 37 fF | 33 / 45 fF | 0.53 V | 0.49 V | 0.44 V |
| two Nx=8 | 45 / 54 fF | 49 / 64 fF | 0.50 V | 0.45 V | 0.41 V |
| two Nx=10 | 53 / 63 fF | 57 / 75 fF | 0.49 V | 0.44 V | 0.41 V |

The conducting cascode at fast_hot sits at the model card's 0.4 V floor in all three versions.

## Lowest DAC V_CE taken over floating units

The lowest DAC V_CE counted every instant at which a unit's V_BE was at least 0.6 V. That includes units whose switch is off and whose emitter floats, and it printed 0.17 V at slow_cold. Judging conduction by the emitter current alone still counted units being switched off, which charge their emitter node while their collector current reverses, and printed -0.14 V (`trim` bench at slow_cold). A unit now counts while its emitter and its collector each carry at least 5 uA an emitter, a fifth of the design density. The DAC units are found as the npn13G2 whose collectors share the most common collector net, so the figure also works on an extracted core.

The figure is now 0.332 V at slow_cold in the `trim` bench, at a bit unit while it switches, and 0.327 V in the `eye` and `thd` benches at slow_cold, at the crossings. Settled floor units sit at 0.35-0.38 V. This is below the model card's 0.4 V, and we did not raise the headroom. The `dac_headroom` bench sweeps the follower inputs through the core's ports at code 16, and its post script finds the conducting units by their nets. The worst of them moves by 0.19-0.22% between V_CE = 0.3 V and 0.6 V over the corners (`signoff sim signoff/aquel.toml dac_headroom --corner CORNER`). The row `dac_compliance` holds this at 0.5%. Below 0.4 V the figure rests on the model's own extrapolation.

## Slow settling after each transition in the eye

At the sampling point the first bit after a transition fell 6.9% short of the level that a run of five reaches, and the second bit 2.9% (`eye` bench at tt, now printed as `settling_first_bit_pct` and `settling_second_bit_pct`). The tail node, the emitter peaking capacitors and the input common-mode network are not the cause. From bit to bit the tail moves by less than 3 mV, vcm_in and the pair's emitters by less than 1 mV, and the pair's bases settle within the first bit (scratch reading of the tt `eye` run's waveforms). Most of it is the sense divider. The kit's resistor model puts half of the large matched body's capacitance, about 46 fF, at the node behind the short segment that touches each output. That node charges through the segment's 1 kohm with a time constant near 50 ps, and its current flows in the back-termination. With the divider disconnected the same run gave 3.0% and 1.1% (scratch copy of the tt `eye` run). The remainder is the output pole and the self-heating of the conducting input pair, whose current rises about 1% over the first half nanosecond (scratch step deck at tt).

The divider stays as it is for now. Its bodies must keep at least 1600 um^2 a leg for the ratio matching in the trim budget, a longer output segment only trades a smaller current for a longer tail, and disconnecting the divider in run mode would need a switch at 2.1-2.5 V, beyond the lv MOS. A buffered sense path would remove it, but it changes the trim budget and needs its own review. With the two Nx=10 cascodes the figures over the corners are 5.9-9.6% for the first bit and 2.0-3.7% for the second, with the eye opening at 88.7-91.2% (`eye` bench at every corner).

## Preamplifier resistors over the rppd current rating

The kit's KLayout resistor cells rate rppd at 1.2 mA and rsil at 2 mA per um of drawn width. The preamplifier's 6 um loads carried 7.25 mA and its tail 7.35 mA at fast_hot, 102% of their rating (`resistors` bench at fast_hot). The loads and the tail are now 9 um wide, with their lengths set so that the resistance is unchanged (62 ohm and 230 ohm). The `resistors` bench takes every rppd and rsil from the netlist and prints the largest share of its rating at code 31, at both input polarities and at zero input, and the row `resistor_current` holds it at 100%. The worst of each group over the five corners:

| resistor | width | current | rating | share | corner |
|---|---|---|---|---|---|
| follower bias (xrbp, xrbn) | 10 um | 9.62 mA | 12.0 mA | 80% | fast_hot |
| DAC helper pull-down (xrpull) | 1 um | 0.91 mA | 1.2 mA | 76% | fast_cold |
| preamplifier tail (xrtail) | 9 um | 7.35 mA | 10.8 mA | 68% | fast_hot |
| preamplifier loads (xrlp, xrln) | 9 um | 7.25 mA | 10.8 mA | 67% | fast_hot |
| cascode bias feed (xrfeed) | 2 um | 1.26 mA | 2.4 mA | 52% | fast_hot |
| back-terminations (xrtermp, xrtermn) | 30 um | 18.4 mA | 36.0 mA | 51% | fast_hot |
| preamplifier degeneration (xrep, xren) | 12 um | 7.25 mA | 14.4 mA | 50% | fast_hot |
| input common mode (xrtop, xrbot) | 1 um | 0.58 mA | 1.2 mA | 49% | fast_cold |
| input termination (xrp, xrn) | 6 um | 3.14 mA | 7.2 mA | 44% | fast_hot |
| output pair degeneration | 20 um | 9.15 mA | 24.0 mA | 38% | fast_hot |
| cascode bias divider | 2 um | 0.61 mA | 2.4 mA | 25% | fast_cold |
| tail bleed, DAC reference and units, sense divider, comparator | 0.5-2 um | | | 20% or less | |

## Helper loop overshoot with the real tail node

The helper loop's bench used to hold the tail at 0.6 V with an ideal source and gave 5.5% overshoot. Driven through the whole driver's pins instead, with the tail loaded by the output pair, it gave 17.5% at code 0 and 21.0% at code 31 (`dac_helper_loop` bench at tt, schematic). The bias line itself overshot by the same amount. The tail falls by about 2.4 mV for every 1 mV that the bias line rises, so the C_mu of the 91 units is Miller-multiplied about 3.4 times onto the bias line, and the non-dominant pole moved down. The gate capacitor went from 0.6 pF to 1.35 pF (30 um square), which gives 0.6% at tt on the schematic with a settling time of 2.3 ns (same bench). A 1.2 pF version gave 2.7% and a 2.4 pF one no overshoot at all (scratch copies of that run at code 31).

## Core layout, first cut

Each of these stopped `signoff run signoff/driver_core.toml --only drc,lvs` until it was mended in layout/driver_core.py.

- Cells placed with `DTrans(x, y)` on floats came out rotated and mirrored, because that form is not a plain shift. Placement now uses `DTrans(DVector(x, y))`.
- Via cuts off the 5 nm grid (1,488 each on Via2 and Via3). Cut origins are snapped to the grid.
- The mirror helper left out the axis offset, which gave M2.c1 and M3.c1 errors.
- The switch gate stubs used the tracks' relative height, which shorted all five code nets to vss. LVS reported the ports code4 and code3 as shorted on the substrate's net.
- The helper's gate capacitor grew from 20 to 30 um while the core was drawn, and at its fixed place it overlapped the gz stack. Its position now follows its size.
- The Nx=1 reference units at a 7.0 um pitch left 0.30 um between their pSD (pSD.b). The pitch is 7.1 um.
- TopMetal1 wider than 30 um needs slits (Slt.c.TM1), so the DAC's vss return is a mesh of stripes.
- The helper NMOS was more than 20 um from a substrate tie (LU.b). A ptap1 was added beside it.
- Wide Metal4 plates need 0.6 um between them (M4.f), TopMetal1 needs its own spacing (TM1.b), and one TopMetal2 pad was under its minimum width (TM2.a).
- After the cascodes went to Nx=10 the script still spaced them for Nx=8, and outp and outn shorted to the substrate. The spacing is now taken from their size.
- With 15 um helper fingers, the helper's vdd via stack landed on row 5's code0 track, and LVS found code0 shorted to vdd.

## Output node and extraction cost of the first drawn core

The first cut put 61.5 fF of wiring on outp and 55.9 fF on outn, 16 fF of it between them, because the interleaved back-termination fingers made the two output buses cross and run side by side. The whole driver's bandwidth on the extracted core fell from 38.4 GHz (schematic) to 21.5 GHz at tt (scratch configuration with the core's layout key, `ac` bench). Each back-termination is now one resistor over its own cascodes, mirrored about the core's axis with vcc fed on the axis, and the outputs leave on TopMetal1. That gives 23.4 fF a side and 0.02 fF between them (`signoff extract signoff/driver_core.toml driver_core`). The terminations are no longer interleaved. Their centres are 49 um apart, and a process gradient across that distance is well under the 0.05 ohm allowed between the two paths, which the estimate meets at 0.000 ohm by symmetry (`make layout-estimates`). Random mismatch of the two resistors is in the `dac` bench's mismatch rows.

The first extraction also simulated slowly. One `dac` bench run at tt took 161 s against 12 s on the schematic, and a 30 ns transient of the helper loop took 100 s against 18 s (scratch copies of those runs, single thread). Three causes were found by editing copies of the extracted netlist.

- Every rppd body is a floating node of its own in the extraction, tied to ground through 1e15 ohm and coupled to its neighbours. Removing those nodes cut the DC run from 45 s to 15 s. They belong to real resistors, so they stay, and the first cut's 49 dummy resistors were removed instead.
- Each DAC switch slice was extracted as two fingers, 298 MOS devices in all. The slices are now single 16 um fingers, 98 devices.
- The dummy units with every terminal on vss have self-heating at zero power, which slows convergence. With `selft=0` on them only, the DC run took 70 s instead of 161 s. The extracted netlist carries no such parameter, so the dummies stay as they are.

## Singular DC sweeps on the extracted core

On the extracted core a `dac` bench sample took about 40 s at tt but 200-700 s at slow_cold, with eleven rounds of gmin stepping and "singular matrix" warnings on nodes such as xdut.xcore.net_145_106_27 (first whole run of signoff/aquel.toml on the extracted core, stopped before it finished). Those nodes are the rppd bodies, which the extraction gives a node of their own with only capacitance on it, so they float in DC. A 1 Tohm shunt from every node (`rshunt=1e12`, about 1 pA at these levels) and the KLU solver brought a copy of slow_cold sample 2 from 317 s to 28 s with the same figures to the last printed digit (`post.py dac` on both run folders). Both options are in the [spice] options of both configurations.

## DAC sweep lost the operating point at a crossed corner

At passives_fast_hot_low, sample 22, the `dac` bench stopped with "timestep too small" at the first point of the sweep at -300 mV, code 0, on the pre-amplifier device that is then off (dac_mismatch run of doc/corners.md, schematic). The same polarity swept from code 31 down converged at every code. That sweep now runs downward, and the post script orders any sweep by its code node. The crossing itself was not rerun.

## Swing with mismatch over its limit on the extracted core

The first whole run on the extracted core gave 1.579 Vpp,d for swing_high_mismatch at slow_hot, sample 8, against 1.575 (`signoff run signoff/aquel.toml`, before the pre-amplifier change). In that sample the off side of the output dropped 24.8 mV at +300 mV on the pins and 13.2 mV at -300 mV, and the two followers' outputs differed by 20 mV for the same input. Over the 30 slow_hot samples that difference had a sigma of 10.4 mV (the same run's DC sweeps, read at code 13). The layout draws each follower as one Nx=8 device where the schematic has two Nx=4, and the kit's HBT mismatch gives each instance an area spread of 10% whatever its size. With 20 mV less drive the output pair, degenerated by about 0.15 V at that current, no longer steered fully, and the residue differed between the two polarities. The trim loop sees only one of them. The pre-amplifier loads went from 62 to 68 ohm, which lifts I_P*R_P by 10% and gives the pair more drive. The same 30 slow_hot samples then gave 1.451-1.556 Vpp,d and an off-side drop of at most 17.9 mV (`signoff sim signoff/aquel.toml dac --corner slow_hot`), and the CI run gives 1.451-1.561 Vpp,d over all five corners. The pre-amplifier pair's on-side V_CE fell by about 45 mV, and its collector current now reaches 95.5% of the kit cell's rating at fast_hot (`ic_rating_trim` in the CI run).

## Model parameters silently skipped in Icarus

The model's first parameter reader picked each name with a `case` statement on strings. Icarus 13 compiled it, skipped the assignments with a "VVP ERROR" line and still exited with status 0, so the first tt comparison (0.080%, 0.0114 LSB, `signoff sim signoff/aquel.toml model --corner tt`) ran on the model's defaults and was void. The reader is now an if/else chain, and the model bench fails on any ERROR or FATAL line in the vvp output. A carriage return in a parameter file also read as the letter r and cut the names at slow_hot, which $fatal caught, and the reader now ends a line at 8'h0d too.

## Model too slow for the SAR testbench

The model stepped both poles every picosecond for the whole run, so one run of the SAR testbench took about ten minutes (`make logic`). The model now stops stepping once both poles sit within 1 nV of their targets and waits for vin or code to change, and the same bench runs in 3.8 s with the same results.

## Trim logic floorplan too small for the power grid

With CORE_UTILIZATION = 30 the stock flow stopped with PDN-0185, because the kit's power straps need more than the 53.6 um core that this gave. The flow now has a fixed 75.6 um core with a 17.5 um ring margin, which the cells fill to 22% (`make flow`).

## Sign-off did not pass on the CI host

The tree of 0f2fe12 failed CI with exit 2 after 1454 s. The part of the log that CI keeps ends with crossing and driver_core passed and an empty open-items list, so signoff/aquel.toml did not pass there, but the lines that name the failing check were not in the kept part. Two clean clones of the same tree passed `.ci/run` here: one with an empty HOME and no shared folder beside it, one with the shared folder beside it and the environment cleared to PATH, PYENV_ROOT, HOME and CI. All 36 figures of signoff/aquel.toml in both equalled those of the earlier run. The flow gave the same figures on 2, 4 and 8 cores and in three repeats, and at placement densities of 0.55 to 0.65 it had no route violations and 0.0875-0.0952 ns of hold slack at the fast corner (scratch runs of flow/config.mk). In the dac run folders of the first clone, letting every search decision within 1 mV of its threshold go either way gives no swing outside the swing rows' extremes. The cause is not known. make check took 24.1 min there against 26.2-28.0 min here, which fits a check that ended early, such as the faults check: its three copies of the project each carry the whole build, 1.25 GB, of which 0.45 GB were the dac bench's sweeps of every node. The dac bench now keeps only the seven nodes that its post script reads, and the sign-off target repeats the output of any configuration that did not pass after the open items, so that the kept end of a CI log names the failing check.

## Code lines driven by minimum buffers

The trim logic's outputs were constrained with a 0.02 pF load, so the flow put a minimum buffer on each, and the trim bench drove the DAC's code lines from the SAR through an ideal bridge with 50 ps edges, which hid it. The lines carry 0.08 to 0.92 pF (code0 to code4, charge of a full step at the slow corner on the extracted core, `make code-loads`), and code4 carries 16 switch gates and about 0.56 pF of extracted wire. With the kit's buf_1 on every line at transistor level, code4 crossed 50% 4.39 ns after the clock edge at slow_cold, against a decision on the falling edge 5 ns after it, and every search there ended at code 7 (trim bench on a patched copy). The flow's top, flow/trim_sar_top.sv, now instantiates buf_16, buf_16, buf_8, buf_4 and buf_2 on code4 to code0, buf_1 on busy and a buf_1 receiver on comp, the flow keeps them, its constraints carry the measured loads, and the trim and load benches simulate the same cells from the kit's SPICE netlist. code4 then crosses at 1.04 ns at slow_cold (`signoff sim signoff/aquel.toml trim --corner slow_cold --samples 0`). The planted fault code_drivers_minimum puts buf_1 back on every line and is caught by the flow's setup slack at the slow corner (-3.86 ns).

## Kept driver cells stopped the flow

Cells marked dont_touch before the floorplan were skipped by the flow's global connection, so they had no supplies (ODB-0383), and the resizer then failed while trying to buffer the SAR's side of the busy driver (RSZ-3006). flow/keep_drivers.tcl now connects the supplies before it marks the cells, and marks the nets on both sides of each kept cell too.

## Setup slack of the code lines at the slow corner

With the code required within a quarter LSB of the sense node's settling (4.16 ns before the falling edge) and drivers one size smaller on code0 to code3, setup slack at the kit's slow corner was -0.36 ns, and buf_1 on code0 was the slowest line (0.45 ns, 0.50 ns slew). The output delay is now derived from the smallest decision that the trim must get right, 1.75 mV at the comparator after the largest trial step, which gives 3.85 ns. code0 to code3 went one size up, and the clock tree uses buf_16 alone, which cut its latency from 0.32 to 0.26 ns. Setup slack is now +0.009 ns at the slow corner (`flow` bench), the thinnest margin of the flow.

## Trim code lost at every reset

code[4:0] were outputs only, and reset forced code 16, so after every power cycle the swing went back to 1.371 Vpp,d at fast_cold or 1.645 Vpp,d at slow_hot until a full search had run with the input held at +300 mV, vref applied and the clock running. The trim logic now has load and code_in[4:0]. A code stored off the macro is copied on a rising clk edge with load high, and done confirms it. The datasheet gives the power-up and production trim procedures, the logic testbench loads every code and checks load during a search, with start and before reset, and the `load` bench loads codes 5 and 26 on the whole driver and holds the DC swing against the static sweep at the same code (row load_swing).

## Comparator offset with vcc high and vdd low

With ff devices at 85 C, vcc at 2.625 V and vdd at 1.14 V, the offset sigma was 12.66 mV over 30 samples (`signoff sim signoff/supplies.toml offset --corner vcc_high_vdd_low_hot --samples 30`), because the preamplifier pair's inputs follow vcc/2 while its loads hung from vdd, and it sat at V_DS = 23 mV. The loads now return to a node at 0.56 of vcc from an rppd divider, so the pair's headroom no longer depends on vdd. The same run gives 2.71 mV on the final comparator.

## Comparator memory

The trip point moved with the side of the previous decision by 1.2 to 4.1 mV over the nine corners of both configurations (`comparator_memory` bench, the larger of a 3 mV and a 45 mV step), and it grew in proportion to the step, so the preamplifier was still settling rather than storing a decision. The latch's reset kicks the preamplifier outputs up by about 0.4 V, and the pair cannot follow a new trial until they come back. Returning the loads to the vcc divider with smaller capacitors alone brought tt from 2.54 to 1.74 mV and put ap at 1.66 V, over the 1.6 V limit of the lv MOS. A PMOS now shorts the two outputs for 2.2 to 2.8 ns after each rising clk edge. Its first window of 1.5 ns left 0.55 mV at tt and 0.63 mV at slow_cold, and 2.5 ns still left 0.51 mV at vcc_low_vdd_high_cold. That window gave 0.23 to 0.45 mV over the nine corners, before the two repairs below.

## Offset search creeping at the split-supply corner

The first secant search of the offset bench took the preamplifier's output difference too late, when it had already saturated, and some samples took 11 runs. Sampled at fixed instants instead, the search then crept forward one cell a run at vcc_high_vdd_low_hot, and with a cap of 16 runs two samples printed no offset. Same-side decisions now double the step, bisection takes over when the secant misbehaves, and the cap is 24 runs. The worst sample there takes 11 runs, and the average over the 30 samples at tt is 5.2 against 12 before, with every sample's offset the same to the printed digit (`signoff sim signoff/aquel.toml offset --corner tt --samples 30`, before and after, on the earlier comparator).

## Equaliser left conducting through the evaluation

The equaliser's gate came from a NAND on vdd, but an and ap sit above vdd (1.3 to 1.5 V), so a gate at vdd left the PMOS a few hundred millivolts from turning on through every evaluation. The first sign was in the DC benches: with the comparator held in reset, the whole driver's operating point failed in one dac mismatch sample in ten at the hot corners, and commenting out the equaliser alone let them converge (scratch copies of the failing run folders). The NAND's pull-ups now return to the preamplifier's supply node, so the equaliser's gate rises to it. The equaliser went from 4 to 8 um and its window from about 2.5 to 3 ns, which brought the memory residue to 0.20 to 0.37 mV over the nine corners. That raised the highest lv terminal to 1.603 V in one offset sample at fast_cold, over the 1.6 V limit, so the preamplifier's supply divider went from 0.58 to 0.56 of vcc. The highest lv terminal in the offset bench is now 1.537 V (fast_cold), the offset sigma 1.80 to 2.71 mV and the residue 0.20 to 0.37 mV over the nine corners (`signoff sim signoff/aquel.toml offset comparator_memory --corner tt,slow_cold,slow_hot,fast_cold,fast_hot` and `signoff sim signoff/supplies.toml offset comparator_memory`).

## DAC bench operating points at the hot corners

Even with the equaliser repaired, 10 of the 150 dac mismatch samples at slow_hot and fast_hot, and 2 of 30 at the crossed corner, found no operating point: gmin stepping, source stepping and the transient operating point all failed, with the pre-amplifier's off device named. The same samples converged with the earlier comparator, and with the new one less its equaliser timing, so the cause is the Newton path through the timing chain's logic nodes, not a second solution. codes.inc, which holds the clock high for every DC bench, now gives those nodes their known levels as first guesses (.nodeset), and all 180 samples converge to the same codes as before (`signoff sim signoff/aquel.toml dac --samples 30`, five corners, and `signoff sim signoff/crossing.toml dac`). Raising the iteration limit, gmin or rshunt did not help, and a supply ramp in the transient operating point left the later sweeps at zero supply.

## DAC bench made cheaper

The search visits five codes at each vref, so the first cheaper dac bench solved each trial code on its own operating point. That took longer than sweeping every code, because a fresh operating point costs about twenty sweep points on the extracted core (0.3 s against 0.012 to 0.02 s at tt). The bench now keeps one sweep of every code at the three vrefs for the search, and solves the swing only at the codes the searches settle on, at +300 mV from the lowest of them and at -300 mV from code 31 down. A first version swept the input from +300 mV through zero at each settled code, and the point at zero input found no operating point in 16 of 150 mismatch samples at the hot corners. Over 30 samples at tt every code and swing is the same to the printed digit as the bench that swept every code at both polarities, and user time fell from 140 s to 123 s (`signoff sim signoff/aquel.toml dac --corner tt --samples 30 -j 2`, the earlier deck run the same way from a scratch configuration).

## Planted faults built their layouts at once

With five planted faults, two of them rebuild the drawn core in their own copies of the project at the same time, and one build stopped because bondpad_code_pre.py was missing from the temporary folder. The kit's PCell library writes that file into the temporary folder, imports it and deletes it, so two builds at once remove each other's file. Each layout build now gets a temporary folder of its own (Makefile, KLAYOUT_RUN).

## Sense node still settling at the first trial

With the kit's driver cells and the SAR's 650 ps in the trim bench, the nominal search at slow_cold ended at code 9 instead of 10 (1.488 against 1.510 Vpp,d, `signoff sim signoff/aquel.toml trim --corner slow_cold --samples 0`, before the comparator repairs). A scratch reading of the saved sense node showed 2.25 mV of the first trial step (8 codes, about 43 mV at the comparator) still unsettled at the falling edge, against the 1.75 mV that the code lines' output delay assumes, and 0.94 mV at the marginal code-10 trial. With the repaired comparator the same search ends at code 10 (1.509 Vpp,d) and every trim row is met by 24 mV or more at the nine corners of both configurations, so we kept one clock per bit. The trim timing allows two clocks per bit if a later change needs more settling.

## Base helper beyond reach of its substrate tie

The base helper's only substrate tie sat under its pull-down resistor, below the lower ends of its 15 µm fingers, so the upper ends of the fingers were 24.5 µm from it, against the 20 µm that the kit's latch-up rule LU.b asks of every part of N+ active. The kit's deck passed it, because it passes a device when any part of it is within reach. A second tie now sits beside the upper half of the fingers, taken up to the TopMetal1 vss mesh clear of the vdd and ibias runs, and every part of the core's N+ active lies within 10.5 µm of a tie (`make substrate-ties`, before and after). `make check` runs that measure on every build of the core.

## Load bench in a folder with capital letters

Run from a clone in a folder whose name held capital letters, the load bench found no co-simulation: ngspice lowercases a d_cosim model's sim_args, so the absolute path to build/trim_sar.vvp named no file. At four corners the bench failed on the "Unable to open input file" line, and at slow_hot ngspice waited on the co-simulation that never started and did not end. The bench now links the compiled co-simulation into its run folder under a lower-case name and names the link relative to that folder, as the sign-off does for its deck benches, and `signoff sim signoff/aquel.toml load --corner tt` passes from such a folder. The other benches name the co-simulation through the sign-off and were not affected.
