# divmag primitive library

Each primitive is a Tcl procedure in `lib/` that draws into the current Magic edit cell. It checks its parameters, draws every unit with the kit's Magic generator into a unit cell of its own and places it, routes and labels the ports on metal, and returns its bounding box, its ports with their layers and the devices it drew. `tools/build_primitive.tcl` runs a procedure in batch Magic from a parameter file in `tests/cases/primitives/` and writes `build/primitives/CELL.gds`, the netlist `CELL.spice` and a short `CELL.info`. Units are drawn without a ring of their own, so that a guard ring drawn around them is the only tap wall.

A parameter file holds one `key value` pair a line, with `#` comments. A missing, misspelt, non-numeric, off-grid or out-of-range parameter stops the build with a message that names it.

## 1. res_array

### 1.1 Description

res_array draws an interdigitated array of res_high_po resistors. The units stand side by side as vertical stripes, dummies at both ends, and the units of each resistor are chained in column order, joined alternately at the top and the bottom head. Joins run on metal2 tracks above and below the array, and each resistor's two terminals have full-width metal2 tracks of their own on the outside. Dummy units have both heads tied to the body. A tap row on each side connects the body, a p+ tap in the substrate or an n+ tap in an n-well that encloses the array.

### 1.2 Parameters

The parameters are listed below.

| Key | Values | Default | Meaning |
|---|---|---|---|
| procedure | res_array | required | procedure name |
| width | 0p35, 0p69, 1p41, 2p85, 5p73 | required | kit device width |
| length | 0.5 to 100 um, on the 0.005 um grid | required | drawn length of one unit |
| units | 1 to 32 | required | units in series per resistor |
| count | 1 to 8 | required | number of resistors |
| pattern | letters A to H, each used `units` times | mirrored groups (ABBA, ABCCBA) | column order |
| dummies | 0 to 4 | 0 | dummy units at each end |
| body | psub, nwell | psub | body of the array |

The ports are `a1 b1 a2 b2 ... body`, in that order. a and b of each resistor are on metal2 and the body is on metal1 of the left tap row. Each unit appears in the netlist as `sky130_fd_pr__res_high_po_WIDTH` with `l` equal to the drawn unit length.

### 1.3 Sizes built

The three sizes below are signed off by `signoff/primitives.toml`. Areas and wiring capacitances are the figures of the run `signoff run signoff/primitives.toml` of 2026-12-23.

| Cell | Resistors | Unit | Dummies, body | Devices | Area (um2) | Wiring (fF) |
|---|---|---|---|---|---|---|
| res_array_small | 2 x 2 units, ABBA | 0p69, 4 um | 1 a side, psub | 6 | 108.3 | 9.75 |
| res_array_medium | 3 x 2 units, ABCCBA | 1p41, 6 um | 1 a side, psub | 8 | 271.7 | 22.95 |
| res_array_large | 2 x 10 units | 0p69, 8 um | 2 a side, nwell | 24 | 532.1 | 90.14 |

The matching bench `benches/primitives/match.sp` measures each resistor at DC on the netlist extracted with wiring resistance ("rc"). The table gives the first resistor and the worst ratio error of the other resistors against it, from the same run.

| Cell | R1 tt (Ohm) | R1 ss_125c | R1 ff_m40c | Ratio error, worst corner (ppm) | Row |
|---|---|---|---|---|---|
| res_array_small | 4929 | 5777 | 4201 | 6.7 | at most 5000 |
| res_array_medium | 3389 | 4014 | 2860 | 806 | at most 5000 |
| res_array_large | 43408 | 51219 | 36785 | 0.8 | at most 5000 |

As a hand check of res_array_small at tt, the kit's sheet resistance of 325.0 Ohm and head resistance of 262.8 Ohm for 0p69 (`make tables`) give 325.0 x 4 / 0.69 + 2 x 262.8 = 2410 Ohm a unit, or 4820 Ohm for two, and the routing adds about 110 Ohm, against 4929 Ohm measured. The medium size's ratio error comes from the unequal length of its three resistors' join tracks.

## 2. cap_array

### 2.1 Description

cap_array draws an array of cap_mim_m3_1 units. With the `centroid` placement, every row is mirrored about the centre and alternate rows are swapped (ABBA over BAAB), so each capacitor's units share one centroid. Top plates are routed on metal4 and bottom plates on metal3, through channels between the units. A ring of dummy units can surround the array. Each dummy's top and bottom plates are tied to the bottom-plate net of capacitor 1.

### 2.2 Parameters

The parameters are listed below.

| Key | Values | Default | Meaning |
|---|---|---|---|
| procedure | cap_array | required | procedure name |
| unit_w, unit_l | 2 to 30 um, multiples of 0.01 um | required | MIM size of one unit |
| units | 1 to 32 | required | units per capacitor |
| count | 1 to 4 | required | number of capacitors |
| placement | rows, centroid | centroid for count 2 or 4, else rows | unit arrangement |
| dummies | 0, 1 | 0 | ring of dummy units |

The centroid placement takes two capacitors with an even number of units or four capacitors with a multiple of four; other combinations stop with a message. The ports are `t1 b1 t2 b2 ...`, top plate first, with t on metal4 and b on metal3. Each unit appears in the netlist as `sky130_fd_pr__cap_mim_m3_1` with its `w` and `l`, top plate first.

### 2.3 Sizes built

The three sizes below are signed off by `signoff/primitives.toml`. Areas and wiring capacitances are the figures of the run `signoff run signoff/primitives.toml` of 2026-12-23.

| Cell | Capacitors | Unit | Placement, dummies | Devices | Area (um2) | Wiring (fF) |
|---|---|---|---|---|---|---|
| cap_array_small | 1 x 2 units | 4 x 4 um | rows, none | 2 | 78.0 | 7.94 |
| cap_array_medium | 2 x 4 units | 4 x 4 um | centroid, ring | 24 | 1158.4 | 61.07 |
| cap_array_large | 2 x 8 units | 8 x 8 um | centroid, ring | 36 | 4499.7 | 254.2 |

The matching bench drives one top plate at 1 MHz with every other plate at ground and reads the current of its own bottom plate, on the netlist extracted with wiring resistance and capacitance. The table gives the first capacitor and the ratio error of the second against it, from the same run.

| Cell | C1 tt (fF) | C1 ss_125c | C1 ff_m40c | Ratio error, worst corner (ppm) | Row |
|---|---|---|---|---|---|
| cap_array_small | 73.1 | 84.6 | 62.8 | | |
| cap_array_medium | 149.0 | 172.0 | 128.3 | 6155 | at most 10000 |
| cap_array_large | 1125.5 | 1275.5 | 986.6 | 2375 | at most 10000 |

As a hand check of cap_array_medium at tt, the kit's 2.000 fF/um2 and 0.152 fF/um (`make tables`) give 4 x (2.000 x 16 + 0.152 x 16) = 137.7 fF, and the extracted top-to-bottom wiring of capacitor 1 adds 11.2 fF, against 149.0 fF measured. The ratio error of the medium size comes from that wiring, 11.2 fF on capacitor 1 against 10.4 fF on capacitor 2. The dummy ring sits on b1, so the coupling of each top plate to the other capacitor's bottom plate also differs (2.7 fF against 1.1 fF on the medium size).

## 3. diff_pair

### 3.1 Description

diff_pair draws a matched pair of nfet_01v8 or pfet_01v8 transistors, sides A and B, as fingers in one or two rows. Every finger is a diffusion island of its own with a drain strip, a gate and a source strip, so each finger has the same neighbours and both sides have the same junction areas. A separate-source pair needs no other arrangement for the same reason. The pattern is one tile of letters that is repeated along each row, and dummy fingers stand at both ends of every row.

In one row every finger has its drain on the left, the gate contacts are on top and the gate tracks above the row, and the source and drain tracks lie below it. In two rows the lower row has its gate contacts at the bottom and the upper row on top, and both rows reach the source and drain tracks in the channel between them. The upper row has its drain on the right, and its track order is the reverse of the lower row's. Each side has half its fingers in each row, so both sides have the same stub lengths to their drain, source and gate tracks. Tracks are metal2 and stubs metal1. A net with a track on both sides of a row (the gates, and the sources in two rows) is joined by metal1 links at both ends of the tracks. The source links lie inside the gate links, and the right end mirrors the order of each group, so that neither side always has the outer link.

Each dummy has its strips and gate covered by one metal1 column that runs across the tracks to the tap rows, so every terminal of a dummy is on the body. The tap rows run the full width below the array and, with two tap rows, above it. They are p+ taps in the substrate for an nfet pair, or n+ taps for a pfet pair in an n-well that encloses the whole cell.

A large pair can also repeat its tile upward, so that the array does not become a long strip. The array is then a stack of blocks, each drawn as one or two rows exactly as above with its own tracks, and every block holds the same tiled rows. A tap row lies between neighbouring blocks, so each finger stays next to a tap row. It spans the unit rows only, and the end links pass it on metal1. Each net's tracks in all blocks are joined by its end links, which have a via on every track of the net, so the drains also get end links once there is more than one block. Drain links lie inside the source links. In a pair without dummies, each inner tap row is joined to the body links by a metal2 strip across the end links.

### 3.2 Parameters

The parameters are listed below.

| Key | Values | Default | Meaning |
|---|---|---|---|
| procedure | diff_pair | required | procedure name |
| type | nfet, pfet | required | nfet_01v8 or pfet_01v8 |
| w | 0.42 to 20 um, multiples of 0.01 um | required | W of one finger |
| l | 0.15 to 4 um, multiples of 0.01 um | required | gate length |
| fingers | 2 to 64, a multiple of the A units in all rows | required | fingers a side |
| dummies | 0 to 4 | 1 | dummy fingers at each end of every row |
| pattern | letters A and B, one row or two rows joined by `/`, bottom row first | ABBA | tile repeated along the rows |
| rows | 1 to 8, a multiple of the rows of the pattern | rows of the pattern | unit rows, the tile repeated upward in blocks |
| source | common, separate | common | one source net, or one a side |
| taps | 1, 2 | 2 | tap row below the array, or below and above |

The planner finds the centroid of each side's fingers in column and row positions, and a pattern whose A or B centroid is not the centre of the array stops the build with a message that names both. ABBA and ABBA/BAAB pass, and AABB or AA/BB are refused. ABBA/BAAB takes a multiple of four fingers a side, so the stage-1 pair with ten fingers a side is drawn in one row, or in two rows with the whole-row tile ABBAABBAAB/BAABBAABBA. In four rows ABBA/BAAB takes a multiple of eight.

Each further block adds a tap row, its own track groups and longer end links, so more rows cost area, and they pay where the pair would otherwise be several times longer than it is high. The builds below show the trade for the stage-2 pfet pair (5.93 um fingers, L 0.15 um, ABBA/BAAB, common source, one dummy an end). The sizes are Magic's bounding boxes, without the implant margin.

| Fingers a side | Rows | Columns | Size (um) | Area (um2) |
|---|---|---|---|---|
| 40 | 2 | 42 | 46.32 x 21.18 | 981.1 |
| 40 | 4 | 22 | 28.52 x 41.55 | 1185.0 |
| 64 | 2 | 66 | 70.56 x 21.18 | 1494.5 |
| 64 | 4 | 34 | 40.64 x 41.55 | 1688.6 |

The 40 fingers of `design/tia/params.tcl` fit two rows at a ratio of about 2 to 1. A pair grown towards 64 fingers is drawn in four rows, which gives a nearly square cell for 13 percent more area.

The ports are `da db ga gb s body` for a common source and `da db ga gb sa sb body` for separate sources, in that order. The drain, gate and source ports are on metal2 at the middle of their tracks, and where a net has more than one track the port is on the lowest. The body is on metal1 of the bottom tap row. Each finger appears in the netlist as `sky130_fd_pr__nfet_01v8` or `sky130_fd_pr__pfet_01v8` with its `w` and `l`, and each dummy has all four pins on body.

### 3.3 Sizes built

The three sizes below are signed off by `signoff/primitives.toml`. The medium size is the stage-1 input pair of `design/tia/params.tcl` and the large size the common-gate pair, with the finger W rounded to the 0.01 um that the generator needs (52.8 against 52.78 um, and 28.4 against 28.37 um). Areas, device counts and wiring capacitances are the figures of the run `signoff run signoff/primitives.toml` of 2026-12-24, in which each size was DRC-clean on the KLayout and Magic decks and LVS-clean. The area is that of the GDS, whose implant layers reach 0.125 um beyond the diffusion.

| Cell | Type, W x fingers a side, L (um) | Pattern, source, dummies | Devices | Area (um2) | Wiring (fF) |
|---|---|---|---|---|---|
| diff_pair_small | pfet, 2 x 2, 0.15 | ABBA, common, 1 an end | 6 | 53.7 | 17.78 |
| diff_pair_medium | nfet, 5.28 x 10, 0.15 | ABBA, common, 1 an end | 22 | 246.3 | 60.60 |
| diff_pair_large | nfet, 3.55 x 8, 0.15 | ABBA/BAAB, separate, 2 an end of each row | 24 | 296.2 | 63.26 |

### 3.4 Matching

The bench `benches/primitives/diff_pair.sp` runs on the netlists extracted with wiring resistance ("rc"). Each pair has a tail current source, both drains at one DC level through 0 V sense sources, and its gates at a common DC level plus and minus half of a differential voltage. Two operating points at 0 and 1 mV and six secant steps on the difference of the drain currents find the differential voltage that makes the two drain currents equal. That voltage is the input offset. The current difference left after the search is below 1 ppm of the current a side in every run. The two sources of the large size meet one tail outside the cell, so each side's own source wiring is part of the figure. The currents a side are those of the amplifier at the same current density, 0.3 mA for the stage-1 pair, 0.5 mA for the common-gate pair, and 5 uA for the small pfet size, which is about the current density of the stage-2 pfet pair.

The systematic offset from the layout, measured without mismatch by the same run, is given below.

| Cell | Current a side | tt (uV) | ss_125c (uV) | ff_m40c (uV) | Row |
|---|---|---|---|---|---|
| diff_pair_small | 5 uA | 0.76 | 0.77 | 0.76 | at most 500 |
| diff_pair_medium | 0.3 mA | 8.65 | 8.77 | 8.51 | at most 500 |
| diff_pair_large | 0.5 mA | 1.75 | 1.56 | 1.95 | at most 500 |

The limit keeps one pair's systematic share of the amplifier's 10 mV output offset row (`doc/tia.md`, section 8) to a tenth. In ngspice runs of the amplifier's schematic netlist from `signoff run signoff/tia.toml` of 2026-12-24, without mismatch, a 1 mV source in series with one gate moves the differential output by the amounts below. The tt deck was that of the offset bench and the other corners used the op bench's decks, each with the source added; these decks were made for this section and not kept.

| Source added at | tt (mV) | ss_125c (mV) | ff_m40c (mV) |
|---|---|---|---|
| gate of one stage-1 input device | 1.59 | 1.67 | 1.66 |
| gate of one common-gate device | 1.77 | 1.88 | 1.97 |
| gate of one stage-2 input device | 0.74 | 0.69 | 0.65 |

At the largest of these gains, 500 uV at a pair's input is 0.99 mV at the output. The medium size's 8.7 uV comes from the resistance of its 21 um source and drain tracks. A trial build with tracks of 1.5 um in place of 0.5 um gave 1.6 uV at tt (`signoff sim` of 2026-12-24, not kept), while exchanging the order of the two drain tracks gave 9.9 uV.

The random offset was measured on 40 fixed-seed mismatch samples at tt by the same run. The kit's threshold mismatch of nfet_01v8 is `sw_mm_vth0_sky130_fd_pr__nfet_01v8` = 3.356 mV um in `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice`, and that of pfet_01v8 is `sw_mm_vth0_sky130_fd_pr__pfet_01v8` = 5.856 mV um. `continuous/models_fet.spice` draws it for each device over the square root of its own W L, and for nfet_01v8 it multiplies the result by the model's length and width factors, which are 1.535 at W 5.28 um and L 0.15 um and 1.620 at W 3.55 um. The Pelgrom estimate of the pair is A √(2 / (W L)) with W the total of one side, and the table gives it alone and with those factors.

| Cell | Gate area a side (um2) | Pelgrom (mV) | With the model's factors (mV) | Measured sigma (mV) | Row (stretch) |
|---|---|---|---|---|---|
| diff_pair_small | 0.60 | 10.69 | 10.69 | 9.01 | |
| diff_pair_medium | 7.92 | 1.69 | 2.59 | 2.88 | at most 2.1 |
| diff_pair_large | 4.26 | 2.30 | 3.72 | 3.98 | at most 1.9 |

The measured sigmas lie within 16 percent of the estimate with the factors, and a sigma from 40 samples has a standard error of 11 percent. The small size has no row, and its sigma is taken from the same 40 sample logs. The stretch limits are the sigma that alone would hold the 10 mV output row at three sigma, 10 mV / (3 × 1.59) for the stage-1 pair and 10 mV / (3 × 1.77) for the common-gate pair, at tt. Both are missed, as the amplifier's own offset row is. The stage-1 pair would need about 1.9 times its gate area and the common-gate pair about 4.4 times to meet them.

As a hand check of diff_pair_medium, the finger pitch is 0.15 + 2 × (0.145 + 0.085 + 0.06) + 0.28 = 1.01 um, so the width is 21 × 1.01 + 2 × 0.365 = 21.94 um. The height is two tap rows of 0.41 um, four gaps of 0.3 um, three source and drain tracks of 0.5 um with two gaps of 0.28 um, the unit of 5.28 + 0.13 + 0.44 = 5.85 um, and two gate tracks of 0.32 um with one gap of 0.28 um, which is 10.85 um. The drawn area is therefore 21.94 × 10.85 = 238.0 um2, and Magic's bounding box is 238.05 um2. The implants add 0.125 um on each side, giving 22.19 × 11.10 = 246.3 um2, which is the sign-off figure.

## 4. current_mirror

### 4.1 Description

current_mirror draws a ratioed mirror of nfet_01v8 or pfet_01v8 units of one W and L. Each unit is a single-finger device drawn by the kit's generator, and every unit has the same orientation, with its drain on the left. With the `centroid` placement the units stand in two rows and the top row is the bottom row reversed, so the array is point-symmetric and the centroid of every device lies on the array centre. The `interdigitated` placement uses one row, which is mirrored about its centre when at most one unit count is odd. Dummy units stand at both ends of every row, with drain, gate and source joined on metal1 to the common source.

The gates of a row are joined by a metal1 bus along their pads, below the bottom row and above the top row. The reference is diode-connected in the layout, because the drain strip of every reference unit runs on metal1 into the gate bus. Drains are taken on metal1 to metal2 tracks in a channel between the two rows, or above a single row. The reference track in the middle of the channel serves both rows. Each output has one track for each row, and the two are joined by a metal1 column right of the array. Every source has a via column from metal1 up to a metal3 plane that covers the array, so that all units see nearly the same source resistance. A tap column on each side, or a ring of taps, connects the body. The tap is p+ in the substrate for nfet units and n+ for pfet units, in an n-well that encloses the array. The build stops when any unit lies more than 14.5 um from a tap, to keep the kit's 15 um latch-up rule.

### 4.2 Parameters

The parameters are listed below.

| Key | Values | Default | Meaning |
|---|---|---|---|
| procedure | current_mirror | required | procedure name |
| type | nfet_01v8, pfet_01v8 | required | kit device |
| w | 0.5 to 20 um, multiples of 0.01 um | required | W of one unit |
| l | 0.15 to 4 um, multiples of 0.01 um | required | L of one unit |
| ratio | unit counts joined by colons, reference first (as 2:12:6) | required | 1 to 128 units a device, 1 to 10 outputs, 256 units in all |
| dummies | 0 to 4 | 1 | dummy units at each end of every row |
| placement | interdigitated, centroid | centroid when every count is even, else interdigitated | unit arrangement |
| taps | sides, ring | sides | a tap column on each side, or a ring |

The centroid placement needs an even unit count for every device, and other ratios stop with a message. The planner checks every centroid plan and refuses one in which a device's centroid is off the array centre. Each output adds a track for each row and, in two rows, a join column right of the array at a pitch of 0.82 um, so a mirror with many outputs moves its right tap column away from the units. The amplifier's nfet bias tree (bias_ref with bias_nfet, the three tails and two each of buf_sink and out_sink, 2:2:24:24:24:12:12:12:12 on the 4.2 um unit) has eight outputs and 124 units, and it is drawn in two rows of 64 columns with `taps ring`, 95.1 x 20.2 um. With `taps sides` the latch-up check stops it. The ports are listed below, in their netlist order.

| Port | Layer | Net |
|---|---|---|
| ref | metal2 | reference drain and every gate, where the reference current is fed in |
| out1 to outK | metal2 | drain of each output, on its bottom-row track |
| s | metal3 | common source (vss for nfet units, vdd for pfet units) |
| body | metal1 | left tap column (substrate for nfet units, n-well for pfet units) |

Each unit appears in the netlist as `sky130_fd_pr__nfet_01v8` or `sky130_fd_pr__pfet_01v8` with its `w` and `l`, with pins in the order drain, gate, source and body. Dummies have drain, gate and source on s.

### 4.3 Sizes built

The three sizes below are signed off by `signoff/primitives.toml`. Areas and wiring capacitances are the figures of the run `signoff run signoff/primitives.toml` of 2026-12-24. Each size was DRC-clean on the KLayout and Magic decks and LVS-clean in that run. The area is that of the GDS bounding box, which includes the tap implant 0.125 um beyond each tap.

| Cell | Type, ratio | Unit W, L (um) | Placement, dummies, taps | Devices | Area (um2) | Wiring (fF) |
|---|---|---|---|---|---|---|
| current_mirror_small | nfet_01v8, 1:2 | 2, 0.5 | interdigitated, 1 a row end, sides | 5 | 42.09 | 6.22 |
| current_mirror_medium | nfet_01v8, 2:12:6 | 4.2, 0.5 | centroid, 1 a row end, sides | 24 | 269.2 | 59.25 |
| current_mirror_large | pfet_01v8, 4:24:12 | 4.71, 0.5 | centroid, 2 a row end, ring | 48 | 570.1 | 206.9 |

The medium size is the amplifier's bias reference (bias_ref, two units at 50 uA) with half a Cherry-Hooper tail (12 units) and half a sink (6 units) on the same unit. The large size is a reduced pfet bias tree on the unit of bias_pdiode, at the same 6.25 uA a unit.

### 4.4 Matching

The matching bench `benches/primitives/current_mirror.sp` feeds each reference from an ideal source at the size's nominal current, 10 uA for the small size, 50 uA for the medium size and 25 uA for the large size. Each output drain is held at the reference voltage by a VCVS, and its current is read through a 0 V source in series. The netlist is extracted with wiring resistance ("rc"). The error of an output is its current ratio to the reference divided by its drawn ratio, less one, in ppm. The table gives the reference's gate-source voltage at tt and the worst output error at each corner, from the same run.

| Cell | Vgs or Vsg tt (V) | Error tt (ppm) | Error ss_125c | Error ff_m40c | Row |
|---|---|---|---|---|---|
| current_mirror_small | 0.762 | 3.0 | 2.6 | 3.5 | at most 5000 |
| current_mirror_medium | 0.769 | 136.8 | 122.1 | 161.2 | at most 5000 |
| current_mirror_large | 1.085 | 70.1 | 67.3 | 78.0 | at most 5000 |

Every output of every size measures slightly low, and the worst output is out1 of the medium and large sizes, which carries the most current. The amplifier's tails and sinks take their currents from these mirrors, so the ratio error is an error of the stage currents. The row of 5000 ppm keeps that systematic error at 0.5 percent, well below the random error below, so the wiring is never the larger term.

The random error is taken from 30 fixed-seed mismatch samples at tt. The row's figure is the error of the output with the fewest units, because it has the largest spread, and the row judges its standard deviation. The results are listed below.

| Cell | Output | Sigma tt (ppm) | Row |
|---|---|---|---|
| current_mirror_small | out1, 2 units | 85913 | at most 35000, stretch |
| current_mirror_medium | out2, 6 units | 25391 | at most 35000 |
| current_mirror_large | out2, 12 units | 24373 | at most 35000 |

The bound of 35000 ppm keeps three sigma near 10 percent of a stage current. What that does to the whole amplifier is judged by its offset and PSRR benches, so this row only catches a mirror drawn too small for its ratio. The small size's 2 um units are smaller than any mirror unit of the amplifier, so its row is a stretch row, printed and gating nothing.

As a hand check of the medium size, the pitch is L + 0.58 um of diffusion + 0.28 um of gap = 1.36 um. The 12 columns span 11 x 1.36 + 1.08 = 16.04 um, the two output join columns add 0.5 + 2 x 0.32 + 0.5 = 1.64 um, and a tap gap and tap on each side add 2 x 0.91 = 1.82 um, for 19.5 um. The height is 2 x 4.2 um of rows, 3.1 um for the five tracks between them, 2 x 0.44 um of gate pads and 2 x 0.5 um of tap gaps, for 13.38 um. The drawn area is therefore 260.9 um2, which the build reports exactly, and with the implant margin 19.75 x 13.63 = 269.2 um2, against 269.2 um2 measured.

## 5. guard_ring

### 5.1 Description

guard_ring draws a closed band of tap diffusion around an inner box, either a p+ tap in the P-substrate or an n+ tap in an n-well. The band's inner edge lies the clearance outside the inner box on every side. The tap is four rectangles that abut without overlap: the bottom and top sides run the full outer width, and the left and right sides fill the height between them. The local interconnect, metal1 and metal2 bands are the same ring shrunk by their enclosures (0.04 um for li, 0.06 um for metal1 and metal2), so every band is closed at the corners as well.

Contacts (licon with an mcon above it) stand at the pitch both along and across the band. Each corner square holds a grid of them. Each side has columns at exactly the pitch between the two corner grids, and the slack is shared between both ends, so the first column of a side lies between one and one and a half pitches from its corner grid. A side shorter than twice the pitch keeps only its corner contacts, which can then stand closer than the pitch. A metal2 ring has a via1 strip along the straight part of each side, and Magic places the via1 cuts in it. The strips stop at the corners so that no two of them meet.

An n ring has an n-well 0.2 um beyond both edges of the tap (`well ring`), or one n-well over the band and the whole inner box (`well full`). A ring around a pfet block takes `well full`, which joins the ring's well with the block's wells. A ring around nfet devices must take `well ring`, which keeps the inner box in the substrate. Its clearance must then be at least 0.54 um, which is the well's 0.2 um plus the 0.34 um spacing from n-well to n+ diffusion.

A gap opens one side, centred on that side to within one 5 nm grid step. It removes the tap, li, metal and via1 over gap_width plus each layer's enclosure, and contacts closer than 0.12 um to the opening are left out. The n-well of an n ring stays closed across the gap, because an opening narrower than the n-well spacing rule would be a DRC error. The gap exists to build opened rings for the guard-ring rule's cases. A ring in a design has no gap.

The guard-ring check counts only the tap shapes of a ring instance as wall. In Magic, and in a GDS read back into Magic, the tap of a p ring is the layers `psubdiff` and `psubdiffcont`, and the tap of an n ring is `nsubdiff` and `nsubdiffcont`. The contact type takes the place of the diffusion under every cut, so the wall is the union of the two layers of its pair. In the GDS the tap is layer 65/44 (tap) with 94/20 (psdm) or 93/44 (nsdm).

### 5.2 Parameters

The parameters are listed below.

| Key | Values | Default | Meaning |
|---|---|---|---|
| procedure | guard_ring | required | procedure name |
| tap | p, n | required | p+ tap in the substrate, or n+ tap in an n-well |
| well | ring, full | ring | n ring only: n-well under the band, or over the band and the inner box |
| net | a letter, then letters, digits or _ | required | port name |
| inner | llx lly urx ury in braces, -1000 to 1000 um on the 0.005 um grid, at least 1 um a side | required | box that the ring encloses |
| clearance | 0.27 to 50 um, at least 0.54 um for an n ring with `well ring`, on the grid | required | inner box to the tap's inner edge |
| width | 0.44 to 10 um, on the grid | required | tap width |
| pitch | 0.36 to 10 um, on the grid | 0.36 | contact pitch along and across the band |
| metal | m1, m2 | m1 | top metal of the ring |
| gap_side | none, left, right, top, bottom | none | side with an opening |
| gap_width | 0.27 um up to the side's inner edge, on the grid | required with a gap | width of the opening in the tap |

The side's inner edge is the inner box's side plus twice the clearance. The least clearance of 0.27 um is the tap to diffusion spacing (difftap.3) for a diffusion that reaches the edge of the inner box. The least width of 0.44 um is the narrowest band whose metal1 holds a 0.26 um via1 tile, and it also gives an n-well band of 0.84 um (nwell.1). The least pitch of 0.36 um is the mcon size plus the mcon spacing. The one port is the net, labelled on metal1 or metal2 over the full length of the bottom side, or of the top side when the gap is at the bottom. The netlist is a subcircuit with that port and no device, because the taps are wires to the body.

### 5.3 Placing a ring

A ring is drawn into a cell of its own and placed in the cell that it guards with `divmag::place_named CELL X Y ID`. The procedure places an instance of CELL with its origin at X Y (um) and sets the instance id, such as `input_pair_ring`. The id must be a letter followed by letters, digits or _. Magic keeps an instance's old id with only a warning when the new id is already taken, so place_named reads the id back, and in that case it deletes the instance again and stops with a message. Magic writes the id into the GDS and reads it back from there. The example below draws a ring around the box of diff_pair_large and places it.

```tcl
load input_ring -silent
divmag::guard_ring {procedure guard_ring tap p net vss inner {-2.98 -0.125 14.09 17.225}
                    clearance 1 width 1.2 pitch 0.48}
load tia_amp
divmag::place_named input_ring 0 0 input_pair_ring
```

### 5.4 Sizes built

The three sizes are listed below. The large size encloses the GDS box of diff_pair_large, implants included, placed at the origin. The area is that of the GDS bounding box, which includes the p+ implant 0.125 um beyond the tap of a p ring and the n-well 0.2 um beyond the tap of an n ring. Areas and wiring capacitances are the figures of the run `signoff run signoff/primitives.toml` of 2026-12-24. In that run each size was DRC-clean on the KLayout and Magic decks.

| Cell | Tap, well | Inner box (um) | Clearance, width, pitch (um) | Metal | Contacts | Area (um2) | Wiring (fF) |
|---|---|---|---|---|---|---|---|
| guard_ring_small | p | 10 x 8 | 0.5, 0.44, 0.5 | m1 | 80 | 122.88 | 0 |
| guard_ring_medium | n, full | 20 x 15 | 1, 0.6, 0.5 | m2 | 160 | 438.96 | 62.66 |
| guard_ring_large | p | 17.07 x 17.35 | 1, 1.2, 0.48 | m1 | 336 | 477.84 | 0 |

The net of a p ring is the substrate itself, so its extracted netlist holds no capacitance. The medium size's 62.66 fF is the capacitance of its net to the substrate. The n-well's area capacitance alone (120 aF/um2 in the kit's Magic extraction rules) gives 0.120 x 438.96 = 52.7 fF of it.

signoff's LVS check fails every ring with "the schematic holds no device", because the netlist of a ring has no device line. In its place, `tests/guard_ring.test` reads the small size's GDS back into Magic and checks that the tap shapes form one closed loop around the inner box, and that the netlist holds exactly the port. It also checks the one opening of a ring built with a gap.

As a hand check of guard_ring_small, the ring's outer box is the inner box grown by the clearance and the width, and the implant adds 0.125 um on each side. The width is 10 + 2 x (0.5 + 0.44 + 0.125) = 12.13 um and the height is 8 + 2 x (0.5 + 0.44 + 0.125) = 10.13 um, so the area is 12.13 x 10.13 = 122.88 um2, the sign-off figure. The tap itself covers 11.88 x 9.88 - 11 x 9 = 18.37 um2.

## 6. pnp_array

### 6.1 Description

pnp_array draws an array of pnp_05v5 units for the core of a PTAT bias cell. A reference unit or group is set against a ratioed side in the same array, as the centre unit of a 3 x 3 array against its eight neighbours for 1:8. The unit is the kit's fixed W0p68L0p68 or W3p40L3p40 device, drawn once by the kit's generator into a unit cell and placed at the kit's own array pitch of 3.72 um or 6.44 um. At that pitch the collector rings of neighbouring units abut and the n-well bases are 1.27 um apart, the minimum n-well spacing. A ring of dummy units can surround the array.

Each row has a metal1 base bus on the top band of its base rings, with a contact every 0.5 um. Metal1 collector buses run along the horizontal collector bands, one where two rows meet and one along each outer edge. Two metal2 tracks cross the emitter pads of every row, e_out below e_ref, and each unit has a via to the track of its own side. The tracks run to two metal1 columns right of the array. The base buses end at a metal2 column left of the array, and the collector buses pass under it to a metal1 column further out. Each dummy has its emitter pad joined to the base bus on metal1, so its emitter and base are on b and its collector on c, and LVS keeps it as a device.

The collector of a substrate pnp is the p-substrate, so c is the substrate of the whole die and must be the bias cell's ground. Unlike the other primitives, every unit carries its own collector tap ring, because that ring is part of the kit's device.

### 6.2 Parameters

The parameters are listed below.

| Key | Values | Default | Meaning |
|---|---|---|---|
| procedure | pnp_array | required | procedure name |
| device | W0p68L0p68, W3p40L3p40 | required | kit unit, `sky130_fd_pr__pnp_05v5_DEVICE` |
| rows, columns | 1 to 9 | required | units of the array in each direction, without dummies |
| pattern | rows of R and O joined by `/`, bottom row first | central unit as R, or the central two where a side is even | reference (R) and ratioed (O) units |
| dummies | 0, 1 | 0 | ring of dummy units |

The planner finds the centroid of each side in column and row pitches and refuses a pattern whose reference or ratioed side is off the array centre, with a message that names the side and its offset. The default pattern is always centred, and an array whose default would hold no ratioed unit (as 2 x 2) needs a pattern. The ports are listed below, in their netlist order.

| Port | Layer | Net |
|---|---|---|
| e_ref | metal1 | emitters of the reference units, on the outer right column |
| e_out | metal1 | emitters of the ratioed side, on the inner right column |
| b | metal2 | every base, and the emitter and base of each dummy, on the inner left column |
| c | metal1 | every collector, which is the substrate, on the outer left column |

Each unit appears in the netlist as `sky130_fd_pr__pnp_05v5_W0p68L0p68` or `sky130_fd_pr__pnp_05v5_W3p40L3p40` with pins in the kit's order c, b and e, and no parameters.

### 6.3 Sizes built

The three sizes below were signed off by the run `signoff run signoff/primitives.toml` of 2026-12-24. Each size was DRC-clean on the KLayout and Magic decks and LVS-clean in that run. The device counts, areas and wiring capacitances are the figures of the same run. The GDS bounding box is the Magic bounding box, because no layer of the kit's unit reaches beyond its cell.

| Cell | Unit | Array, ratio | Dummies | Devices | Area (um2) | Wiring (fF) |
|---|---|---|---|---|---|---|
| pnp_array_small | W0p68L0p68 | 3 x 3, 1:8 | none | 9 | 162.85 | 16.95 |
| pnp_array_medium | W0p68L0p68 | 3 x 3, 1:8 | ring of 16 | 25 | 409.26 | 35.31 |
| pnp_array_large | W3p40L3p40 | 3 x 3, 1:8 | none | 9 | 438.98 | 29.75 |

As a hand check of the small size, the array is 2 x 3.72 + 3.98 = 11.42 um on a side. The two columns on each side add 0.3 + 0.32 + 0.48 + 0.32 = 1.42 um, so the cell is 14.26 x 11.42 um, or 162.85 um2, which is the sign-off figure.

### 6.4 Matching

The bench `benches/primitives/pnp_array.sp` runs on the netlists extracted with wiring resistance ("rc"). Both sides of each array are fed at their emitters by ideal sources of the same current, with base and collector at ground, so the reference runs at eight times the current density of each ratioed unit. The emitter voltage difference is then compared with kT/q ln 8, which the bench computes from the run's temperature (T = 300.15 K at 27 C gives 53.78 mV). The currents put the reference unit near 5 percent of its model's high-injection knee (ikf of 33 uA for W0p68L0p68 and 386 uA for W3p40L3p40), which is 2 uA a side for the small and medium sizes and 20 uA a side for the large size.

The values of kT/q ln 8 at the three corners are given below.

| | tt (mV) | ss_125c (mV) | ff_m40c (mV) |
|---|---|---|---|
| kT/q ln 8 | 53.78 | 71.35 | 41.78 |

The measured emitter voltage differences and their errors against kT/q ln 8, from the run of section 6.3, are listed below.

| Cell | Current a side | tt (mV) | ss_125c (mV) | ff_m40c (mV) | Error tt, ss_125c, ff_m40c (%) | Row |
|---|---|---|---|---|---|---|
| pnp_array_small | 2 uA | 57.88 | 77.18 | 44.61 | 7.62, 8.18, 6.78 | at most 10 |
| pnp_array_medium | 2 uA | 57.88 | 77.18 | 44.61 | 7.62, 8.18, 6.79 | at most 10 |
| pnp_array_large | 20 uA | 56.09 | 74.68 | 43.60 | 4.29, 4.67, 4.36 | at most 10 |

The bias cell's resistor is first sized from kT/q ln 8, so this error is the error of its PTAT current. The row of 10 percent keeps it below the res_high_po spread that the cell must absorb anyway, +17 and -15 percent between tt and the two other corners for res_array_small (section 1.3). The dummy ring changes the figure by 0.002 mV, because the kit's model has no dependence on the layout around a unit. Its value lies in the gradients and edge effects of the process, which the model does not show.

The error grows quickly with current on the W0p68L0p68 unit. At 5 uA a side, the small size measured 13.21, 15.19 and 12.06 percent at tt, ss_125c and ff_m40c, in an earlier run of the same configuration with the bench at that current, which was not kept. A bias cell with this unit must therefore run its reference near 2 uA or below, or use the W3p40L3p40 unit.

As a hand check of the small size at tt, the kit's model of W0p68L0p68 (`models_bjt.spice`) gives the terms below. The model's emitter current at the reference is 2 uA, and each ratioed unit carries 0.25 uA.

| Term | Formula | Value (mV) |
|---|---|---|
| kT/q ln 8 | Vt ln 8, Vt = 25.865 mV | 53.78 |
| emission coefficient | (nf - 1) Vt ln 8, nf = 1.028 | 1.51 |
| high injection | nf Vt ln((1 + q1r Icr / ikf) / (1 + q1o Ico / ikf)), ikf = 33.4 uA at 27 C, Icr = 1.86 uA, Ico = 0.233 uA | 1.52 |
| reverse Early voltage | nf Vt ln(q1r / q1o), q1 = 1 / (1 - Vbe / VAR), VAR = 4.3 V, q1 = 1.215 and 1.196 | 0.43 |
| base current | nf Vt ln(αr / αo), β = 13.5 and 13.9 | -0.06 |
| model's series resistance | (2 - 0.25) uA x re + (Ibr - Ibo) x rb, re = 219 Ohm, rb = 316 Ohm, Ibr - Ibo = 0.122 uA | 0.42 |
| model total | | 57.59 |
| emitter contacts of the extracted unit | (2 - 0.25) uA x 162 Ohm | 0.29 |
| total | | 57.88 |

The model total is the 57.595 mV that `signoff sim` with `--schematic` gave at tt on 2026-12-24. The extracted netlist has 162 Ohm between the e_ref port and the reference device, most of it in the contacts and li of the emitter inside the kit's unit, and this accounts for the difference to the 57.88 mV measured. The model's re of 219 Ohm may already hold the same contacts, in which case the extracted figure is high by about 0.3 mV. On the large size the same resistance is 37 Ohm at 17.5 uA, or 0.64 mV, against 55.449 mV on the schematic.

## 7. Guard-ring rule

### 7.1 Description

A protected instance must lie inside a closed ring of tap drawn by the ring instance that guards it. Extraction joins an opened or missing ring to the same supply net, so LVS cannot see the fault, and `tools/guard_check.tcl` checks the ring from the geometry instead. Both instances are named by instance id in the top cell, as `divmag::place_named` gives them (`input_pair` with `input_pair_ring`, and `feedback` with `feedback_ring`).

The check is run as below, and `make check-guard` runs it on `build/tia/tia.gds` with the two pairs of the amplifier. `GUARD_LAYOUT`, `GUARD_CELL` and `GUARD_PAIRS` select another layout.

```
tclsh tools/guard_check.tcl [-work DIR] [-timeout SECONDS] LAYOUT CELL PROTECTED:RING ...
```

The arguments are listed below.

| Argument | Meaning |
|---|---|
| LAYOUT | a .gds file, or the .mag file of the top cell with its cells beside it |
| CELL | the top cell |
| PROTECTED:RING | instance ids of a protected instance and its ring, one pair an argument (a path such as `blk/feedback` names an instance inside a placed cell) |
| -work DIR | keeps Magic's log, the cell files and the geometry file in DIR |
| -timeout SECONDS | time limit of the Magic run, 300 s by default |

The check prints one line a pair, PASS or FAIL with the pair and the reason, and exits with status 1 when any pair fails.

### 7.2 What is read

Magic reads the layout in batch and writes a geometry file, and tclsh judges it. The file holds the bounding box of the top cell, the bounding box of each protected instance, the tap shapes drawn in the ring instance's own cell, and the nwell shapes of every cell of the hierarchy that overlap the ring. Coordinates are carried in nm. The tap layers are psubdiff and psubdiffcont for a p+ ring, nsubdiff and nsubdiffcont for an n+ ring, and their mv types. Each cell is saved into the work folder and its .mag text is parsed, so shapes, instance transforms and array steps are read as Magic stores them. Array steps were checked against Magic's own flatten of a turned array.

Magic writes every instance id into GDS property 61 of its SREF and reads it back, so the ids survive a GDS write and read. A GDS written by a tool that leaves out property 61 gets Magic's default ids, and every named pair then fails as missing.

Only the ring instance's own tap counts as wall. Tap drawn by any other cell is open area, including a ring that the kit's generator draws around a unit (`guard 1`), tap rows inside a primitive, and tap of a cell placed inside the ring cell. Units inside a protected instance are therefore drawn with `guard 0`.

### 7.3 Flood fill

The fill runs over a grid compressed to the edges of the top cell, the protected box and the wall. The tap shapes are first merged into bands, so that a ring of many contact tiles gives a few grid lines. The fill starts from every open grid cell of the protected box and steps to all eight neighbours of a grid cell. Two tap shapes that meet only at a corner point therefore leave an opening, which a fill with four neighbours would miss. A fill that reaches a grid cell on the edge of the top cell means an open ring.

The verdicts are listed below.

| Condition | Verdict |
|---|---|
| the fill stays inside the ring, and the tap type fits the well | PASS |
| the fill reaches the boundary of the top cell (ring opened, ring not around the whole protected box, or ring without tap of its own) | FAIL |
| the protected or the ring instance is not in the top cell, or is an array | FAIL |
| a p+ tap of the ring overlaps nwell, or an n+ tap is not covered by nwell | FAIL |
| the layout is missing or unreadable, Magic reports a read error, crashes or times out, or the geometry file has a line that cannot be parsed | FAIL |

### 7.4 Limits

The check judges the ring's geometry only. It does not see whether the ring is contacted, connected to the right net or DRC-clean, since those belong to extraction and DRC. The protected instance is taken as its bounding box, so the whole box must lie inside the hole of the ring. Other shapes inside the ring are not checked. Non-Manhattan tap in the ring cell, or non-Manhattan nwell in any cell, stops the check as a fail. Only nwell counts as well, and deep nwell is not read. Read errors are found from Magic's messages during the read, because Magic reports them without a Tcl error.

### 7.5 Cases

The cases are built by `tests/cases/guard/make_cases.tcl` in one batch Magic run from res_array, guard_ring and the kit's nfet generator, and their expected verdicts are in `tests/cases/guard/expected.txt`. `tests/guard_check.test` builds them in its scratch folder, runs the check on each and compares the verdict and the printed reason with the table. The table gives the verdicts of the run `tclsh tests/run.tcl guard_check` of 2026-12-24, which ended with 37 passed and 0 failed, so every case met its expected verdict.

| Case | Layout | Expected | Measured | Reason printed |
|---|---|---|---|---|
| a_closed | closed p+ ring around a res_array | PASS | PASS | feedback_ring (p+ tap, 412 shapes) encloses feedback |
| a_mag | case a_closed read from .mag files | PASS | PASS | as a_closed |
| a_n | closed n+ ring in its own well | PASS | PASS | feedback_ring (n+ tap, 424 shapes) encloses feedback |
| nest | case a_closed placed one level down, plain and turned by 90 degrees, two pairs | PASS | PASS | blk/feedback_ring and blk_r/feedback_ring enclose their feedback |
| b_gap | gap of one contact pitch (0.36 um) in the right side | FAIL | FAIL | fill reaches the boundary at (8.370, -0.600) um |
| b_plugged | the same gap filled exactly by p+ tap of another instance | FAIL | FAIL | fill reaches the boundary at (8.370, -0.600) um |
| c_no_ring | ring left out | FAIL | FAIL | ring instance feedback_ring is not in cell guard_c |
| d_kit_gap | two nfet units with the kit's own rings inside an opened ring | FAIL | FAIL | fill reaches the boundary at (-2.235, 0.000) um |
| d_kit_closed | the same units inside a closed ring | PASS | PASS | input_pair_ring (p+ tap, 204 shapes) encloses input_pair |
| e_absent | res_array placed under its default instance id | FAIL | FAIL | protected instance feedback is not in cell guard_e |
| f_p_in_well | closed p+ ring under an nwell drawn by the top cell | FAIL | FAIL | p+ tap of feedback_ring lies in nwell |
| f_n_no_well | closed n+ ring with its well erased | FAIL | FAIL | n+ tap of feedback_ring lies outside nwell |
| g_gds_garbled | case a_closed cut off at two thirds, with bytes appended | FAIL | FAIL | Error while reading cell "case_feedback", Unexpected EOF |
| g_mag_garbled | case a_closed .mag with a rect line of letters | FAIL | FAIL | File guard_g contained format error |
| h_missing | no such file | FAIL | FAIL | cannot be read, no such readable file |

The plug of b_plugged closes the ring exactly, and the test `guard-plug-1` shows that the case would pass if the plug's tap counted as wall. The flood fill is also tested on rectangle lists alone, with a closed square ring (closed), the same ring with a gap of one unit (open), two sides that meet only at a corner point (open), an empty wall list (open) and garbled rectangles (error).

## 8. Tests

`make test` runs `tests/res_array.test`, `tests/cap_array.test`, `tests/diff_pair.test`, `tests/current_mirror.test`, `tests/guard_ring.test`, `tests/pnp_array.test` and `tests/guard_check.test`. For each procedure they check a value just past every parameter limit, unknown, missing and non-numeric parameters, a missing and a garbled parameter file, the device count of two built sizes against the count the parameters imply, and the area of one built size against a hand calculation from its parameters within 10 percent. `tests/diff_pair.test` also checks the centroids of ABBA and ABBA/BAAB against the array centre, three patterns that are not centred, the equal stub reach of both sides in two rows, and the W a side of the small and large sizes. At 64 fingers a side in four rows it checks the centroids, the equal stub reach in each block, the dummies at the ends of every row, the inner tap row and the end links of every net. `tests/current_mirror.test` also checks the centroids of the common-centroid plan, refuses a plan that is not centred, and checks the W of each output. It checks the centroids and unit counts of plans with eight and ten outputs.

Each of the two primitives has a fourth size beyond its first limit, signed off with the other sizes by `signoff run signoff/primitives.toml`: `diff_pair_xlarge` is a pfet pair of 64 fingers of 5.93 um a side in four rows, and `current_mirror_xlarge` an nfet mirror with ten outputs (2:2:4:4:4:2:2:2:2:2:2 on the 4.2 um unit) in a tap ring. `diff_pair-build-4` and `current_mirror-build-4` check the device count and the W of each side or output in the netlist that the procedure writes for these cases. `diff_pair-build-4` also draws an nfet pair of 16 fingers a side in four rows without dummies and with `taps 1`, whose netlist it checks; that layout is not signed off.

`tests/guard_ring.test` also checks that the plan of a closed ring encloses its inner box with no break, that a ring with a gap has exactly one opening of the given width on the given side, and, on a built ring read back from its GDS, the closed tap loop and its one port. `tests/pnp_array.test` checks a value just past every parameter limit, unknown, missing and non-numeric parameters, patterns of the wrong letters, shape or content, and a missing and a garbled parameter file. It checks the side counts and centroids of the default plans with and without the dummy ring, refuses a reference off the centre, checks the device pins of the dummies, the device count on each emitter net of the built small and medium sizes, and the area of the small size against the hand calculation of section 6.3. `tests/guard_check.test` builds every guard case of section 7 and compares its verdict with the table.
