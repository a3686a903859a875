# Drawn core layout

The drawn core `driver_core` holds the output stage, the cascode bias, the level shifter and the tail DAC in one flat cell. It is built from the kit's PCells (library SG13_dev) with hand-placed straps by `make layout`, which runs layout/driver_core.py in KLayout and writes build/gds/driver_core.gds. Every device size is read from the four block netlists, so a resized resistor or device is redrawn as it stands there. The script also writes build/gds/driver_core.json, the path geometry and cut counts that `make layout-estimates` reads.

The core is 436 µm by 354 µm, of which signoff counts 154,050 µm² as its area figure. It passes the kit's DRC with zero errors, keeps every part of its N+ active within 20 µm of a substrate tie (see the kit notes below) and matches the schematic in LVS:

    make layout
    signoff run signoff/driver_core.toml --only drc,lvs
    make substrate-ties
    signoff extract signoff/driver_core.toml driver_core
    make layout-estimates

In the CI run (`make check` on a clean clone) the core alone gives 31.3 GHz of bandwidth at slow_hot (core_bandwidth), and every bench of signoff/aquel.toml runs on this extracted core, with the whole driver at 24.2 GHz at slow_hot.

![driver_core, devices and Metal1 to Metal4](driver_core_layout.png)

The picture comes from `make layout-png` (layout/driver_core_png.py). It shows the devices and Metal1 to Metal4 only.

## Floorplan

The output column sits on the vertical axis of the core, with the DAC array below it and the base helper to the left of the array. From top to bottom the column holds:

- the vcc strap (TopMetal2, 10 µm) across the whole core, with the vcc pin on the axis
- the two back-terminations, each directly above its own cascodes
- the cascodes, two a side, spaced from their own emitter count
- the input pair, two Nx=10 a side, each with its own degeneration resistor directly below
- the tail plate (Metal2 to Metal5 stacked) under the degeneration resistors
- the four peaking capacitors and the tail bleed resistor

The followers (two Nx=4 a side) and their bias resistors sit at the outer ends of the input-pair row. The right half is drawn once and mirrored, with bn, emn and outp on the right and bp, emp and outn on the left. Only the cascode bias breaks the symmetry. It sits to the right of the followers, with its decoupling MIM under the vcasc TopMetal1 strap, and vcasc crosses the column on Metal5 to both cascode base bars.

Each output node is one Metal1 plate, 4.05 µm tall, that runs along the collector strips of its two cascodes and meets the lower head of its back-termination. The back-termination is a single 30 µm resistor centred over its cascodes, and its vcc head goes straight up a via stack into the TopMetal2 strap. The output pin is a 10 µm stack from the plate to TopMetal1 under the resistor's centre. No output metal runs beside the cascode emitter plates, and the two outputs do not cross, so they meet only across the 6 µm gap on the axis.

The back-terminations used to be four 15 µm fingers interleaved n p n p, with the two output buses crossing under them on Metal2 and Metal3. That layout gave each output 56 to 62 fF of wiring. The interleave was not common-centroid either, so we gave it up for one resistor a side, whose centroids lie 49 µm apart. Over that distance a sheet gradient of 1%/mm would move the two resistors apart by 0.05%, 25 mΩ of 50 Ω. This departs from the architecture's plan of an interdigitated pair.

The tail leaves the plate on a 10 µm Metal4 trunk on the axis, turns right along the top of the array and runs down a 10 µm Metal4 bus on the array's right edge. There it meets a 2 µm Metal3 tail track in every row that holds units.

## Tail DAC array

Every output unit is the same cell: the Nx=8 device, its 200 Ω rppd emitter resistor beside it in the same orientation, its own 16 µm switch drawn as one finger, and a substrate tap. Under every cell a via stack takes the switch source to the TopMetal1 vss mesh. LVS merges the switch slices of a bit into the schematic's single switch (59 slices make xmm, 16 make xmb4, and so on). The half unit uses the same cell with an Nx=4 device, a 1 µm resistor and an 8 µm switch. The reference switch is one 16 µm finger, the base helper four 15 µm fingers for the schematic's twelve, and the start-up device two 10 µm fingers for its four. LVS compares the merged width, and each drawn finger is one device in the extracted netlist.

Each row carries Metal3 tracks: the tail track and the six gate nets (code0 to code4, then vdd) above the devices, and the bias line and the shared source nodes of the multi-unit groups (sb1 to sb4, then sm) below. The sparsest nets lie next to the tail and the bias line. A row carries a track only for the nets of its own units, and only as far as the last of them, so the two dummy rows carry none. On the left edge, Metal4 buses join the rows, and the code and vdd buses end in their pins below the array. sb0 and the half unit's source node stay inside their cells.

The grid is 12 by 12 cells, and the outer ring holds 44 dummy units. A dummy is the npn13G2 with every terminal on vss, which LVS drops, and its substrate tap. It has no resistor and no switch, because the extraction keeps both as devices, and the nearest active resistor or switch is 8 µm or more away. The four centre cells hold the reference.

Every other slot is paired with its image through the array centre, and each pair goes to one group, so every group's centroid is the array centre exactly. b0 and the half unit share the pair nearest the centre. The odd floor unit is paired with a dummy, and two further pairs are dummies. Which pair goes to which group is found by a seeded search in the script, which spreads each bit evenly over the rows and the columns, keeps its units out of each other's eight neighbours and holds its mean distance from the centre at the array's (3.94 cells). The first cut gave pairs out by distance alone and left bits 3 and 4 bunched in the two centre rows.

| group | units | mean distance from the centre | units in each row, 1 to 10 | units in each column, 1 to 10 |
|---|---|---|---|---|
| b4 | 16 | 4.00 cells | 2 2 1 2 1 1 2 1 2 2 | 2 1 2 2 1 1 2 2 1 2 |
| b3 | 8 | 3.99 cells | 1 1 1 1 0 0 1 1 1 1 | 1 0 1 1 1 1 1 1 0 1 |
| b2 | 4 | 3.85 cells | 0 0 1 0 1 1 0 1 0 0 | 1 0 1 0 0 0 0 1 0 1 |
| b1 | 2 | 3.81 cells | 0 1 0 0 0 0 0 0 1 0 | 0 0 0 1 0 0 1 0 0 0 |

DAC placement, top row first (m floor, b4 to b0 bits, h half unit, ref reference, d dummy):

| row | c0 | c1 | c2 | c3 | c4 | c5 | c6 | c7 | c8 | c9 | c10 | c11 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 11 | d | d | d | d | d | d | d | d | d | d | d | d |
| 10 | d | b4 | d | b3 | m | m | m | b4 | m | m | m | d |
| 9 | d | m | m | b4 | m | b3 | m | b1 | m | m | b4 | d |
| 8 | d | b3 | d | m | m | b4 | m | m | m | m | b2 | d |
| 7 | d | m | m | b4 | m | m | h | b3 | m | b4 | m | d |
| 6 | d | d | m | m | m | ref | ref | b4 | b2 | m | m | d |
| 5 | d | m | m | b2 | b4 | ref | ref | m | m | m | m | d |
| 4 | d | m | b4 | m | b3 | b0 | m | m | b4 | m | m | d |
| 3 | d | b2 | m | m | m | m | b4 | m | m | d | b3 | d |
| 2 | d | b4 | m | m | b1 | m | b3 | m | b4 | m | m | d |
| 1 | d | m | m | m | b4 | m | m | m | b3 | d | b4 | d |
| 0 | d | d | d | d | d | d | d | d | d | d | d | d |

The script prints this map when run with DAC_MAP=1 in its environment.

The eight Nx=1 reference units lie in one line in the upper centre cells. Their collector, base and emitter bars run straight across them. The lower centre cells hold the 4 by 4 network (two strings a sub-row, chained with Metal1 jumpers), the always-on reference switch, xrk and xmstart. xrk is turned so that its refc end faces xmstart, and refc stays inside the two centre cells. ibias runs in on Metal5 from the pin at the left edge, past the base helper, to xrk's far end.

## Extracted nets

`signoff extract` writes build/extracted/driver_core.spice, a flat netlist that keeps the schematic's port order. Inner nets of the blocks are prefixed with their instance names. The figures below are sums of its wiring capacitors, from `signoff extract signoff/driver_core.toml driver_core` on the layout of this note and on the first cut.

| net | first cut | this layout | largest parts now |
|---|---|---|---|
| outp, outn | 61.5 fF, 55.9 fF | 23.4 fF each | 10.5 fF to vss, 7.7 fF to the cascode emitter node, 2.1 fF to the resistor body |
| outp to outn | 16.0 fF | 0.02 fF | |
| xout emp, emn | 49.5 fF each | 42.8 fF each | 11.9 fF to vcasc |
| bp, bn | 19.5 fF each | 20.0 fF each | |
| vcasc | 54 fF | 56 fF | |
| tail | 1.67 pF | 1.13 pF | 0.68 pF to vss |
| xdac bias line | 1.10 pF | 0.69 pF | 0.38 pF to vss, 61 fF to sb1 |
| xdac refc | 15 fF | 15 fF | |
| xdac er, sr | 23 fF, 9 fF | 22.5 fF, 10 fF | |
| xcasc mid | 2.8 fF | 2.8 fF | |
| ibias | 51 fF | 51 fF | |

| extracted netlist | first cut | this layout |
|---|---|---|
| MOS devices | 298 | 98 |
| npn13G2 devices | 152 | 152 |
| rppd devices | 173 | 122 |
| Rfloat lines | 173 | 122 |

The per-unit emitter nodes (em_0 and the like) come out under names made from the PCell's emitter text and are not referred to by any bench.

Every Rfloat line is the body of an rppd resistor. Magic extracts the resistor body (its pres layer) as a node of its own, which connects to nothing, so the capacitance to the body is left on a floating net. The drawing cannot tie it to a supply. The 49 dummy resistors and the second finger of each back-termination are gone, and the 122 bodies left belong to the schematic's resistors. Removing these nets has to happen in the extraction or in the netlist the benches read.

The bias line and the tail still carry most of their capacitance to vss, through the TopMetal1 mesh over the row tracks and through the devices' own strips. The helper loop met its row on the first cut's 1.10 pF bias line. It has not been rerun on this layout.

## Wire resistance

Extraction is capacitance only, so the high-current paths are estimated from the script's geometry by `make layout-estimates` (layout/estimates.py). It takes every sheet resistance, cut resistance and current limit from the kit's tech LEF, the high values: 0.135 Ω/sq on Metal1, 0.103 Ω/sq on Metal2 to Metal5, 0.021 Ω/sq on TopMetal1, 0.0145 Ω/sq on TopMetal2, 20 Ω a cut for Via1 to Via4, 4 Ω for TopVia1 and 2.2 Ω for TopVia2. Every figure in this section comes from that command on the layout of this note, except the step responses of the base bars, whose runs are named with them.

### Back-termination paths

Each path runs from the vcc pin on the axis along the strap to the resistor's centre, down its vcc stack, through the resistor and out of its lower head into the plate, and up the pin stack to TopMetal1. The table gives the wire part, without the resistor.

| element | outn | outp |
|---|---|---|
| vcc strap from the axis, TopMetal2 | 0.036 Ω | 0.036 Ω |
| vcc stack, 310 cuts each of Via1 to Via4, 70 TopVia1, 15 TopVia2 | 0.462 Ω | 0.462 Ω |
| lower head into the pin stack, Metal1 plate | 0.056 Ω | 0.056 Ω |
| pin stack, 168 cuts each of Via1 to Via4, 44 TopVia1 | 0.567 Ω | 0.567 Ω |
| wire part of the whole path | 1.120 Ω | 1.120 Ω |

The two paths are mirror images, so they differ by nothing against the 0.05 Ω allowed. That holds while vcc reaches the strap at the axis or symmetrically about it. Fed from one end of the strap, the paths would differ by 49 µm of strap, 0.07 Ω.

### Degeneration paths

Each pair device drives its own resistor through a short run of its Metal2 emitter plate. The resistor's upper head is a Metal1 pad of 8 rows of Via1 under a Metal2 pad, and its lower head a Metal1 pad of 7 rows of Via1 onto the tail plate. The script solves each head as a ladder of Metal1, one rung a row of cuts, and Metal2 where the current leaves upwards. The tail plate stacks four metals and is taken as one node.

| device | upper head | upper head and emitter run | lower head | lower head alone | path |
|---|---|---|---|---|---|
| bp side, outer | 328 Via1 | 0.080 Ω | 287 Via1 | 0.077 Ω | 0.157 Ω |
| bp side, inner | 328 Via1 | 0.080 Ω | 287 Via1 | 0.077 Ω | 0.157 Ω |
| bn side, inner | 328 Via1 | 0.080 Ω | 287 Via1 | 0.077 Ω | 0.157 Ω |
| bn side, outer | 328 Via1 | 0.080 Ω | 287 Via1 | 0.077 Ω | 0.157 Ω |

All four paths stay under the 0.2 Ω limit with the LEF's cut resistance.

### DAC return

Each unit returns through an identical via stack to the TopMetal1 mesh, so only the mesh potential differs from unit to unit. The mesh has a 16 µm stripe on every row and 8 µm columns at the left edge, after columns 3 and 8 and at the right edge. It meets vss only at the pin, at the top of the second column. The script solves the mesh as a grid of 2 µm squares from the GDS, with 0.2 mA drawn at every unit's stack and at the reference switch (0.1 mA at the half unit) at code 31, and the helper's 0.8 mA pull-down on the left column.

| group | units | mean against the reference | spread inside the group |
|---|---|---|---|
| floor (m) | 59 | −142 µV | 1122 µV |
| b4 | 16 | −167 µV | 1195 µV |
| b3 | 8 | −208 µV | 1192 µV |
| b2 | 4 | −75 µV | 424 µV |
| b1 | 2 | −149 µV | 684 µV |
| b0 | 1 | +94 µV | 0 |
| half unit | 1 | −225 µV | 0 |

Every group is within 0.5 mV of the reference, which sits 2.39 mV above the vss pin. The spread inside a group is up to 1.2 mV, and it averages out over each group's units.

### DAC tail path

The DAC units sink the tail current through their own collectors, so every ohm between the tail plate and a unit lowers that unit's V_CE by its share of the drop. Each collector rises on a 2 µm Metal2 riser through 16 Via2 to its row's 2 µm Metal3 tail track. The track runs from the row's first unit to the edge bus and lands on it through 84 Via3. The edge bus, the header and the trunk are solved from the GDS as one Metal4 grid of 2 µm squares, with the tail plate taken as one node. Each track is solved as a line fed from the bus, with every conducting unit's current drawn at its riser. The DAC current is 15.2 mA at code 16 and 18.3 mA at code 31, shared over the conducting units in proportion to their size.

| row | units | current at code 31 | track, farthest unit to the bus | Via3 array | edge bus to tail plate, row alone | drop at code 16 | drop at code 31 |
|---|---|---|---|---|---|---|---|
| 1 | 9 | 1.82 mA | 15.97 Ω | 0.24 Ω | 4.53 Ω | 70.7 mV | 82.9 mV |
| 2 | 10 | 2.02 mA | 15.97 Ω | 0.24 Ω | 4.31 Ω | 68.2 mV | 83.4 mV |
| 3 | 9 | 1.82 mA | 15.97 Ω | 0.24 Ω | 4.08 Ω | 67.0 mV | 81.6 mV |
| 4 | 10 | 2.02 mA | 15.97 Ω | 0.24 Ω | 3.85 Ω | 66.2 mV | 81.2 mV |
| 5 | 8 | 1.62 mA | 15.97 Ω | 0.24 Ω | 3.63 Ω | 62.7 mV | 75.6 mV |
| 6 | 7 | 1.42 mA | 14.48 Ω | 0.24 Ω | 3.40 Ω | 59.2 mV | 70.2 mV |
| 7 | 10 | 1.92 mA | 15.97 Ω | 0.24 Ω | 3.17 Ω | 63.1 mV | 74.1 mV |
| 8 | 9 | 1.82 mA | 15.97 Ω | 0.24 Ω | 2.95 Ω | 56.3 mV | 69.1 mV |
| 9 | 10 | 2.02 mA | 15.97 Ω | 0.24 Ω | 2.72 Ω | 56.8 mV | 68.8 mV |
| 10 | 9 | 1.82 mA | 15.97 Ω | 0.24 Ω | 2.49 Ω | 51.6 mV | 62.1 mV |

Rows are numbered as in the placement table. The drop is taken at the farthest conducting unit of the row, with every row's current on the bus at once. The whole DAC current crosses the header and the trunk, and the current in the bus grows row by row below them, so the lowest rows drop the most. The track adds its own part, because each row's current runs along up to 16 Ω of Metal3.

The lowest V_CE of a conducting unit is 0.332 V at slow_cold in the `trim` bench (see the failure log, Lowest DAC V_CE taken over floating units). The extracted core carries no wire resistance, so that figure has none of the drop in it. Less the worst drop, the estimate is 0.261 V at code 16 and 0.249 V at code 31. Both stay above the 0.22 V where the `dac_compliance` row starts to judge a unit's current. The 0.332 V was taken over the whole trim search, not at code 31, so pairing it with the code 31 drop is the pessimistic reading. Wider tail tracks, or tracks fed from both ends, would lower the track's part.

### Base bars

The output pair's bases and the followers' bases each hang on a 0.24 µm Metal1 bar along the base rails of their devices. The pair's bar is fed at its outer end from the follower emitters through 3 Via1, and the followers' bar from the core's pp or pn pin at its outer end. Every emitter draws an equal share of the base current at its own base contact, so the series resistance that the bar adds is the mean drop over the emitters for the bar's whole current. The two sides are mirror images.

| bar | length | end to end | feed | nearer device | farther device | series at the bases, with the feed |
|---|---|---|---|---|---|---|
| output pair, bp and bn | 49.47 µm | 27.83 Ω | 3 Via1, 6.67 Ω | 7.57 Ω | 14.41 Ω | 17.66 Ω |
| followers, pp and pn | 24.98 µm | 14.05 Ω | pin | 3.88 Ω | 7.61 Ω | 5.74 Ω |

The 17.7 Ω at the pair's bases sits inside the resonant loop of the follower's inductive output and the pair's input capacitance, so it damps the ringing and slows the path. We put both figures into a scratch copy of the `level_shift_step` deck at fast_cold as lumped resistors in series with each base, and probed the pair's bases behind them. The large-step overshoot went from 2.02% to 1.83% and the impedance peak from 5.37 dB to 0.99 dB, while the bandwidth from the source to the pair's bases fell from 59.6 GHz to 45.4 GHz and the 10-90% rise from 11.3 ps to 13.2 ps. With 50 pH added in series with each pair base, the overshoot was 14.5% without the bars and 7.0% with them. The baseline comes from `signoff sim signoff/aquel.toml level_shift_step --corner fast_cold --samples 0`. The lumped resistors leave the bars' own capacitance on the feed side, and the effect on the whole driver's bandwidth was not simulated.

### Current density

Straps are sized for 40 mA on vcc and vss and 18.3 mA on outp, outn and tail, against the LEF's limits.

| strap | layer | width | current | density | limit |
|---|---|---|---|---|---|
| vcc strap | TopMetal2 | 10.0 µm | 40.00 mA | 4.00 mA/µm | 16 mA/µm |
| vss, DAC mesh column and pin link | TopMetal1 | 8.0 µm | 19.10 mA | 2.39 mA/µm | 15 mA/µm |
| vss, followers' own branch | TopMetal1 | 4.0 µm | 15.20 mA | 3.80 mA/µm | 15 mA/µm |
| tail trunk, header and edge bus | Metal4 | 10.0 µm | 18.45 mA | 1.84 mA/µm | 2 mA/µm |
| tail track, each row | Metal3 | 2.0 µm | 2.00 mA | 1.00 mA/µm | 2 mA/µm |
| tail plate, each half | Metal2 to Metal5 | 14.4 µm | 9.15 mA | 0.64 mA/µm | 2 mA/µm |
| pair collector and cascode emitter plate | Metal4 | 42.9 µm | 18.30 mA | 0.43 mA/µm | 2 mA/µm |
| pair emitter plate | Metal2 | 18.5 µm | 9.15 mA | 0.49 mA/µm | 2 mA/µm |
| follower collector plate | Metal4 | 20.7 µm | 7.20 mA | 0.35 mA/µm | 2 mA/µm |
| follower emitter to bias resistor | Metal2 | 10.0 µm | 7.20 mA | 0.72 mA/µm | 2 mA/µm |
| output plate, into each collector | Metal1 | 18.5 µm | 9.15 mA | 0.49 mA/µm | 1 mA/µm |
| output plate, along it past the resistor's ends | Metal1 | 4.05 µm | 3.18 mA | 0.78 mA/µm | 1 mA/µm |
| back-termination lower head | Metal1 | 30.0 µm | 18.30 mA | 0.61 mA/µm | 1 mA/µm |

| via array | cuts | current | capacity |
|---|---|---|---|
| back-termination vcc stack | 310 Via1, 310 Via2, 310 Via3, 310 Via4, 70 TopVia1, 15 TopVia2 | 18.30 mA | 98.0 mA |
| output pin stack | 168 Via1, 168 Via2, 168 Via3, 168 Via4, 44 TopVia1 | 18.30 mA | 61.6 mA |
| degeneration upper head | 328 Via1 | 9.15 mA | 131.2 mA |
| degeneration lower head | 287 Via1 | 9.15 mA | 114.8 mA |
| pair collector strip, a device | 38 Via1, Via2, Via3 | 9.15 mA | 15.2 mA |
| follower collector strip, a device | 15 Via1, Via2, Via3 | 3.60 mA | 6.0 mA |
| tail track to edge bus, each row | 84 Via3 | 2.00 mA | 33.6 mA |
| DAC unit vss stack | 16 Via1, 16 Via2, 16 Via3, 16 Via4, 1 TopVia1 | 0.20 mA | 1.4 mA |

The tail trunk and edge bus run at 1.84 mA/µm at code 31, close to the Metal4 limit, and are the first straps to widen if the tail current grows. The output plate carries 0.78 mA/µm on Metal1 where the outer parts of the collectors feed the resistor from beyond its ends.

## Kit notes

- An npn13G2's substrate ring has no contact. Every unit cell has its own ptap1 on vss, and the followers, the helper and the reference have theirs nearby. The base helper has two, one beside each half of its 15 µm fingers, each taken to the TopMetal1 vss mesh.
- The kit's latch-up rule LU.b asks that every part of N+ Activ in PWell lie within 20 µm of a pSD tie. The kit's deck passes a device when any part of it is within reach, so `make substrate-ties` (layout/substrate_ties.py, run by `make check` before the sign-off) measures every part, with the layers derived as the deck derives them. In the CI run every part lies within 10.5 µm of a tie.
- The deck's tie layer is all p+ Activ in PWell, and so holds the npn13G2's uncontacted ring. Counting only ties with a contact (`python3 layout/substrate_ties.py build/gds/driver_core.gds --contacted`, on this layout), 21 collector strips lie farther than 20 µm: those of the twelve dummies in the DAC array's left column, of the input pair and the cascodes (up to 60 µm), and of the cascode bias device (78.5 µm). Neither the kit's deck nor the project's check asks for this.
- Dummy devices with every terminal on vss are dropped by LVS, so the schematic needs no dummy section. The extraction keeps them, so a dummy costs simulation time.
- Magic extracts each rppd body as a floating node, so every drawn resistor adds one Rfloat line.
- TopMetal1 wider than 30 µm needs slits. The vss return is therefore a mesh of stripes, not a plane.
- Two Metal4 plates wider than 5 µm need 0.6 µm between them. Each emitter plate stops 0.62 µm below the collector plate of the same device.
- The rppd PCell reaches 0.61 µm below its origin in pSD and EXTBlock, so the back-termination sits 5.2 µm above the cascodes, clear of their substrate rings.
