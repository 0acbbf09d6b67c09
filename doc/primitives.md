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

## 3. Tests

`make test` runs `tests/res_array.test` and `tests/cap_array.test`. For each procedure they check a value just past every parameter limit, unknown, missing and non-numeric parameters, a missing and a garbled parameter file, the device count of two built sizes against the count the parameters imply, and the area of one built size against a hand calculation from its parameters within 10 percent.
