# Drawn core layout

The drawn core `driver_core` holds the output stage, the cascode bias, the level shifter and the tail DAC in one flat cell. It is built from the kit's PCells (library SG13_dev) with hand-placed straps by `make layout`, which runs layout/driver_core.py in KLayout and writes build/gds/driver_core.gds. Every device size is read from the four block netlists, so a resized resistor or capacitor is redrawn as it stands there.

The first cut is 436 µm by 366 µm, of which signoff counts 159,630 µm² as its area figure. It passes the kit's DRC with zero errors and matches the schematic in LVS:

    make layout
    signoff run signoff/driver_core.toml --only drc,lvs
    signoff extract signoff/driver_core.toml driver_core

The core_bandwidth row has not been run on this layout yet.

![driver_core, devices and Metal1 to Metal4](driver_core_layout.png)

The picture comes from `make layout-png` (layout/driver_core_png.py). It shows the devices and Metal1 to Metal4 only.

## Floorplan

The output column sits on the vertical axis of the core, with the DAC array below it and the base helper to the left of the array. From top to bottom the column holds:

- the vcc strap (TopMetal2, 10 µm) across the whole core
- the back-terminations
- the output buses, outn to the left on Metal3 and outp to the right on Metal2, each leaving 42 µm from the axis
- the cascodes, two Nx=8 a side
- the input pair, two Nx=10 a side, each with its own degeneration resistor directly below
- the tail plate (Metal2 to Metal5 stacked) under the degeneration resistors
- the four peaking capacitors and the tail bleed resistor

The followers (two Nx=4 a side) and their bias resistors sit at the outer ends of the input-pair row. The right half is drawn once and mirrored, with bn, emn and outp on the right and bp, emp and outn on the left. Only the cascode bias breaks the symmetry. It sits to the right of the followers, with its decoupling MIM under the vcasc TopMetal1 strap, and vcasc crosses the column on Metal5 to both cascode base bars.

The tail leaves the plate on a 10 µm Metal4 trunk on the axis, turns right along the top of the array and runs down a 10 µm Metal4 bus on the array's right edge. There it meets a 2 µm Metal3 tail track in every row.

The back-terminations are four 15 µm fingers interleaved n p n p, and each output's pair of fingers is mirrored in the other's. The two output buses cross under the fingers on different layers. Where they run side by side, each bus keeps one half of the 10 µm height, so they do not overlap there. Each half carries a single finger's current.

## Tail DAC array

Every output unit is the same cell: the Nx=8 device, its 200 Ω rppd emitter resistor beside it in the same orientation, its own 16 µm two-finger switch and a substrate tap. Under every cell a via stack takes the switch source to the TopMetal1 vss mesh. LVS merges the switch slices of a bit into the schematic's single switch (59 slices make xmm, 16 make xmb4, and so on). The half unit uses the same cell with an Nx=4 device, a 1 µm resistor and an 8 µm switch.

Each row carries Metal3 tracks: the tail track and the six gate nets (vdd, code4 to code0) above the devices, and the bias line and the shared source nodes of the multi-unit groups (sm, sb4 to sb1) below. On the left edge, Metal4 buses join the rows, and the code and vdd buses end in their pins below the array. sb0 and the half unit's source node stay inside their cells.

The grid is 12 by 12 cells, and the outer ring holds 44 dummy units with every terminal on vss, which LVS drops. The four centre cells hold the reference. Every other slot is paired with its image through the array centre, and each pair goes to one group. Pairs are taken in order of distance from the centre and given to the group furthest behind its share, so each bit's centroid is the array centre exactly. b0 and the half unit share the pair nearest the centre. The odd floor unit is paired with a dummy, and two further pairs are dummies.

DAC placement, top row first (m floor, b4 to b0 bits, h half unit, ref reference, d dummy):

| row | c0 | c1 | c2 | c3 | c4 | c5 | c6 | c7 | c8 | c9 | c10 | c11 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 11 | d | d | d | d | d | d | d | d | d | d | d | d |
| 10 | d | m | b3 | m | b4 | m | b4 | m | d | m | b4 | d |
| 9 | d | m | m | d | m | b4 | m | b1 | m | b2 | m | d |
| 8 | d | m | m | m | m | m | m | b2 | m | m | b4 | d |
| 7 | d | m | m | m | b3 | m | h | m | d | b4 | m | d |
| 6 | d | m | m | m | m | ref | ref | b4 | b4 | b3 | b3 | d |
| 5 | d | b3 | b3 | b4 | b4 | ref | ref | m | m | m | m | d |
| 4 | d | m | b4 | d | m | b0 | m | b3 | m | m | m | d |
| 3 | d | b4 | m | m | b2 | m | m | m | m | m | m | d |
| 2 | d | m | b2 | m | b1 | m | b4 | m | m | m | m | d |
| 1 | d | b4 | m | d | m | b4 | m | b4 | m | b3 | m | d |
| 0 | d | d | d | d | d | d | d | d | d | d | d | d |

The script prints this map when run with DAC_MAP=1 in its environment.

The eight Nx=1 reference units lie in one line in the upper centre cells. Their collector, base and emitter bars run straight across them. The lower centre cells hold the 4 by 4 network (two strings a sub-row, chained with Metal1 jumpers), the always-on reference switch, xrk and xmstart. xrk is turned so that its refc end faces xmstart, and refc stays inside the two centre cells (15 fF extracted). ibias runs in on Metal5 from the pin at the left edge, past the base helper, to xrk's far end.

## Extracted nets

`signoff extract` writes build/extracted/driver_core.spice, a flat netlist that keeps the schematic's port order. Inner nets of the blocks are prefixed with their instance names.

| net in the schematic | extracted name | wiring capacitance |
|---|---|---|
| bp, bn (follower outputs) | bp, bn | 19.5 fF each |
| tail | tail | 1.67 pF |
| vcasc | vcasc | 54 fF |
| outp, outn | outp, outn | 61.5 fF, 55.9 fF (16 fF between them) |
| xout emp, emn | xout_emp, xout_emn | 49.5 fF each |
| xdac bias line | xdac_bias | 1.10 pF |
| xdac refc | xdac_refc | 15 fF |
| xdac er, sr | xdac_er, xdac_sr | 23 fF, 9 fF |
| xdac sm, sb4 to sb0, sh | xdac_sm, xdac_sb4 to xdac_sb0, xdac_sh | |
| xdac gz | xdac_gz | |
| xcasc mid | xcasc_mid | 2.8 fF |
| ibias | ibias | 51 fF |

The per-unit emitter nodes (em_0 and the like) come out under names made from the PCell's emitter text and are not referred to by any bench.

The bias line carries 1.10 pF, much more than the 0.3 pF that the helper-loop margin was estimated with. Most of it comes from the bias track that runs the full width of every row. The tail carries 1.67 pF for the same reason, from its 2 µm track in every row under the vss mesh. Both should be checked by the helper_stability and bandwidth rows on the extracted core before the floorplan is taken further.

## Wire resistance

Extraction is capacitance only, so the high-current paths are estimated by hand from the script's geometry. We use the typical-corner sheet and contact resistances of the kit's Magic extraction rules: Metal1 0.110 Ω/sq, Metal2 to Metal5 0.088 Ω/sq, TopMetal1 0.018 Ω/sq, TopMetal2 0.011 Ω/sq, 9 Ω a cut for Via1 to Via4, 2.2 Ω for TopVia1 and 1.1 Ω for TopVia2. The tech LEF gives the high-corner values (0.103 Ω/sq, 20 Ω a cut), which scale the via terms by 2.2. Where that moves a figure past its limit, it is said below.

### Back-termination paths

Each path runs from the vcc strap above a finger through the finger's via stack, the two fingers in parallel, their output heads and straps, and the bus to the pin. The wire part is the path resistance less the 50 Ω of the two fingers. The near finger's current travels 18 µm of 10 µm bus, and the far finger's a further 8 µm at 10 µm and 24 µm at 4.7 µm.

| element (a finger unless stated) | outn | outp |
|---|---|---|
| vcc stack, 155 cuts Via1 to Via4, 34 TopVia1, 7 TopVia2 | 0.45 Ω | 0.45 Ω |
| output head, 124 Via1 | 0.073 Ω | 0.073 Ω |
| Via2, 124 at each finger (outn) or 147 at the pin (outp) | 0.073 Ω | 0.061 Ω |
| bus, Metal3 (outn) or Metal2 (outp), mirrored | as drawn | as drawn |
| wire part of the whole path | 0.598 Ω | 0.623 Ω |

The two paths differ by 0.025 Ω, inside the 0.05 Ω allowed. Via2 sits in each finger's branch on outn but in the common run on outp, which is the whole difference. If vcc is fed only from the left end of the strap, outn's fingers are on average 16 µm nearer, and 0.018 Ω more comes on top. With the LEF's values the difference becomes 0.055 Ω, so a second pass should equalise the two Via2 counts.

### Degeneration paths

Each pair device drives its own resistor through a 2.6 µm run of its Metal2 emitter plate (18.5 µm wide), a 164-cut Via1 array in the resistor's upper head, the resistor, and a 164-cut Via1 array in its lower head onto the tail plate.

| element | resistance |
|---|---|
| emitter plate, Metal2 | 0.012 Ω |
| upper head, 164 Via1 and Metal1 spreading | 0.061 Ω |
| lower head, 164 Via1 and Metal1 spreading | 0.061 Ω |
| each of the four paths | 0.134 Ω |

All four paths are drawn alike (mirrored about the axis), and each stays under the 0.2 Ω limit at the typical values. With the LEF's 20 Ω a cut they reach 0.29 Ω. Taking the Metal2 emitter plate down over a second rank of Via1 at each head, or widening the heads, would bring them back under 0.2 Ω at that corner too.

### DAC return

Each unit returns through an identical via stack to the TopMetal1 mesh, so only the mesh potential differs from unit to unit. The mesh has a 16 µm stripe on every row and 8 µm columns at the left edge, after columns 3 and 8 and at the right edge. It meets vss only at the pin, at the top of the second column. We solved the mesh as a resistor grid, with 0.2 mA drawn at every unit's stack (0.1 mA at the half unit) at code 31 and the helper's 0.8 mA pull-down on the left column.

| group | units | mean return against the reference |
|---|---|---|
| floor (m) | 59 | −169 µV |
| b4 | 16 | −181 µV |
| b3 | 8 | −167 µV |
| b2 | 4 | −144 µV |
| b1 | 2 | −183 µV |
| b0 | 1 | +105 µV |
| half unit | 1 | −264 µV |

Every group is within 0.5 mV of the reference. The spread inside a group is up to 1.3 mV, and it averages out over each group's units.

### Current density

Straps are sized for 40 mA on vcc and vss and 18.3 mA on outp, outn and tail, against the kit's LEF limits (1 mA/µm Metal1, 2 mA/µm Metal2 to Metal5, 15 mA/µm TopMetal1, 16 mA/µm TopMetal2, 0.4 mA a Via1 to Via4 cut, 1.4 mA a TopVia1, 10 mA a TopVia2).

| strap | layer | width | current | density |
|---|---|---|---|---|
| vcc | TopMetal2 | 10 µm | 40 mA | 4.0 mA/µm |
| vss, DAC mesh column and pin link | TopMetal1 | 8 µm | 19.1 mA | 2.4 mA/µm |
| vss, followers' own branch | TopMetal1 | 4 µm | 15.2 mA | 3.8 mA/µm |
| outp bus | Metal2 | 10 µm (4.7 µm under one finger) | 18.3 mA (9.15 mA) | 1.83 (1.95) mA/µm |
| outn bus | Metal3 | 10 µm (4.7 µm under one finger) | 18.3 mA (9.15 mA) | 1.83 (1.95) mA/µm |
| tail trunk, header and edge bus | Metal4 | 10 µm | 18.45 mA | 1.85 mA/µm |
| tail track, each row | Metal3 | 2 µm | 2.0 mA | 1.0 mA/µm |
| tail plate, each half | Metal2 to Metal5 | 4 × 2.2 µm | 9.15 mA | 1.04 mA/µm |
| cascode collector plate | Metal4 | 35.5 µm | 18.3 mA | 0.52 mA/µm |
| pair collector and cascode emitter plate | Metal4 | 42.9 µm | 18.3 mA | 0.43 mA/µm |
| pair emitter plate | Metal2 | 18.5 µm | 9.15 mA | 0.49 mA/µm |
| follower collector plate | Metal4 | 20.7 µm | 7.2 mA | 0.35 mA/µm |
| follower emitter to bias resistor | Metal2 | 10 µm | 7.2 mA | 0.72 mA/µm |

| via array | cuts | current | capacity |
|---|---|---|---|
| termination output head, a finger | 124 Via1 | 9.15 mA | 49.6 mA |
| termination vcc stack, a finger | 155 Via1 to Via4, 34 TopVia1, 7 TopVia2 | 9.15 mA | 47.6 mA (TopVia1) |
| outp pin | 147 Via2 | 18.3 mA | 58.8 mA |
| degeneration head, each | 164 Via1 | 9.15 mA | 65.6 mA |
| cascode collector strip, a device | 31 Via1, Via2, Via3 | 9.15 mA | 12.4 mA |
| pair collector strip, a device | 38 Via1, Via2, Via3 | 9.15 mA | 15.2 mA |
| follower collector strip, a device | 15 Via1, Via2, Via3 | 3.6 mA | 6.0 mA |
| tail track to edge bus, each row | 80 Via3 | 2.0 mA | 32 mA |
| DAC unit vss stack | 16 Via1 to Via4, 1 TopVia1 | 0.2 mA | 6.4 mA, 1.4 mA |

The output buses run at 1.83 to 1.95 mA/µm at code 31, close to the Metal2 and Metal3 limit. They are the first straps to widen if the tail current grows.

## Kit notes

- An npn13G2's substrate ring has no contact. Every unit cell has its own ptap1 on vss, and the followers, the helper and the reference have theirs nearby (the kit's latch-up rule LU.b wants a tie within 20 µm of any N+ Activ).
- Dummy devices with every terminal on vss are dropped by LVS, so the schematic needs no dummy section.
- TopMetal1 wider than 30 µm needs slits. The vss return is therefore a mesh of stripes, not a plane.
- Two Metal4 plates wider than 5 µm need 0.6 µm between them. Each emitter plate stops 0.62 µm below the collector plate of the same device.
