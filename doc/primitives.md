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

### 3.2 Parameters

The parameters are listed below.

| Key | Values | Default | Meaning |
|---|---|---|---|
| procedure | diff_pair | required | procedure name |
| type | nfet, pfet | required | nfet_01v8 or pfet_01v8 |
| w | 0.42 to 20 um, multiples of 0.01 um | required | W of one finger |
| l | 0.15 to 4 um, multiples of 0.01 um | required | gate length |
| fingers | 2 to 32, a multiple of the A units of the pattern | required | fingers a side |
| dummies | 0 to 4 | 1 | dummy fingers at each end of every row |
| pattern | letters A and B, one row or two rows joined by `/`, bottom row first | ABBA | tile repeated along the rows |
| source | common, separate | common | one source net, or one a side |
| taps | 1, 2 | 2 | tap row below the array, or below and above |

The planner finds the centroid of each side's fingers in column and row positions, and a pattern whose A or B centroid is not the centre of the array stops the build with a message that names both. ABBA and ABBA/BAAB pass, and AABB or AA/BB are refused. ABBA/BAAB takes a multiple of four fingers a side, so the stage-1 pair with ten fingers a side is drawn in one row, or in two rows with the whole-row tile ABBAABBAAB/BAABBAABBA.

The ports are `da db ga gb s body` for a common source and `da db ga gb sa sb body` for separate sources, in that order. The drain, gate and source ports are on metal2 at the middle of their tracks, and where a net has two tracks the port is on the lower one. The body is on metal1 of the bottom tap row. Each finger appears in the netlist as `sky130_fd_pr__nfet_01v8` or `sky130_fd_pr__pfet_01v8` with its `w` and `l`, and each dummy has all four pins on body.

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
| ratio | unit counts joined by colons, reference first (as 2:12:6) | required | 1 to 128 units a device, 1 to 6 outputs, 256 units in all |
| dummies | 0 to 4 | 1 | dummy units at each end of every row |
| placement | interdigitated, centroid | centroid when every count is even, else interdigitated | unit arrangement |
| taps | sides, ring | sides | a tap column on each side, or a ring |

The centroid placement needs an even unit count for every device, and other ratios stop with a message. The planner checks every centroid plan and refuses one in which a device's centroid is off the array centre. The ports are listed below, in their netlist order.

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

## 5. Tests

`make test` runs `tests/res_array.test`, `tests/cap_array.test`, `tests/diff_pair.test` and `tests/current_mirror.test`. For each procedure they check a value just past every parameter limit, unknown, missing and non-numeric parameters, a missing and a garbled parameter file, the device count of two built sizes against the count the parameters imply, and the area of one built size against a hand calculation from its parameters within 10 percent. `tests/diff_pair.test` also checks the centroids of ABBA and ABBA/BAAB against the array centre, three patterns that are not centred, the equal stub reach of both sides in two rows, and the W a side of the small and large sizes. `tests/current_mirror.test` also checks the centroids of the common-centroid plan, refuses a plan that is not centred, and checks the W of each output.
