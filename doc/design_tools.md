# divmag design tools

## 1. Device tables

`tools/gmid.tcl` measures nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 on the kit models at every corner of `signoff/tia.limits.toml` and writes one set of plain-text tables per corner. `tools/lookup.tcl` reads the tables and interpolates them for the sizing. The command `tclsh tools/gmid.tcl build/tables` builds every table; the options `--corners` and `--lengths` restrict a run for the tests.

### 1.1 Measurement

Every figure of a corner is taken from one ngspice run. The conditions are listed below.

| Item | Value |
|---|---|
| Corners | tt, ss_125c and ff_m40c, read from `signoff/tia.limits.toml` |
| Models | the continuous kit files of the corner's process, res and cap, in the order that sign-off includes them, MC switches off, seed 1 |
| Transistors | sky130_fd_pr__nfet_01v8 and pfet_01v8, one finger of W 10 um, L 0.15, 0.3, 0.5 and 1 um |
| Diffusion | ad = as = 0.29 W, pd = ps = 2 (W + 0.29), nrd = nrs = 0.29 / W |
| Bias | VGS 0 to vdd in 25 mV steps, VDS 0.1, 0.2, 0.4, 0.9 and 1.5 V |
| Terminals | source and bulk at 0 for the nfet and at vdd for the pfet, magnitudes tabled |
| Noise | one .noise analysis per bias point, 1 MHz to 100 MHz |
| res_high_po | widths 0p35, 0p69, 1p41, 2p85 and 5p73, L 10 and 40 um, 0.1 V across |
| cap_mim_m3_1 | squares of 10 and 30 um, AC at 1 MHz |
| Runs | one thread per run, at most two corners at a time |

The run `tclsh tools/gmid.tcl build/tables` of 2026-12-23 took 4.4 s and 5.9 CPU-seconds for the three corners.

The tables hold for fingers of 7 um and wider, because W 10 um lies in the kit's model bins for W of 7 um and more. A narrower finger is modelled by another bin and must be tabled on its own.

### 1.2 Table files

Each table file starts with comment lines (`#`) that name the device, the corner and the run. The next line names the columns, and each further line holds one number per column. The files of one corner are listed below.

| File | Columns |
|---|---|
| nfet_01v8_CORNER.tbl, pfet_01v8_CORNER.tbl | l vds vgs id_w gm_id gds_id vdsat cgg_w cgd_w ft sid_1m_w sid_100m_w sid_white_w |
| res_high_po_CORNER.tbl | w rsq rhead |
| cap_mim_m3_1_CORNER.tbl | ca cp |

The transistor columns are defined below. Every "per um" figure is divided by the drawn W.

| Column | Unit | Definition |
|---|---|---|
| l, vds, vgs | um, V | drawn L and the terminal bias |
| id_w | A/um | drain current per um |
| gm_id | 1/V | transconductance at the terminals over ID |
| gds_id | 1/V | output conductance at the terminals over ID |
| vdsat | V | Vdsat of the model instance |
| cgg_w | F/um | gate capacitance per um: the instance's cgg plus the overlap capacitances cgso, cgdo and cgbo |
| cgd_w | F/um | gate-drain capacitance per um: cgdo less the instance's cgd (dQg/dVd) |
| ft | Hz | gm / (2 pi Cgg) |
| sid_1m_w | A^2/Hz per um | drain noise current density at 1 MHz, every noise source of the device |
| sid_100m_w | A^2/Hz per um | the same at 100 MHz |
| sid_white_w | A^2/Hz per um | channel thermal noise and the thermal noise of the source and drain resistances, at 100 MHz |

The kit places a series resistance rsh nrs in the source and rsh nrd in the drain of each device. The model instance reports gm and gds at its inner nodes, so the tool refers them to the terminals by dividing both by 1 + (gm + gmbs) Rs + gds (Rs + Rd). Rs and Rd are taken from the drop between the terminal and inner voltages at full VGS of each sweep. The capacitances are those of the inner nodes.

The flicker noise of the short devices reaches well above 1 MHz. At L 0.15 um, gm/ID 11 and tt, the nfet's noise power density at 100 MHz is still 3.3 times its white part (section 1.5), so sid_100m_w must not be read as white noise.

### 1.3 Lookup

`gmid::load PATH` reads a table and fails on a missing file, a field that is not a number, or a row with too few or too many fields. `gmid::lookup TABLE COLUMN X ?-in XCOLUMN? ?-NAME VALUE ...?` interpolates COLUMN linearly against XCOLUMN (vgs unless given) over the rows whose other named columns equal the given values.

```tcl
set table [gmid::load build/tables/nfet_01v8_ss_125c.tbl]
gmid::lookup $table id_w 11 -in gm_id -l 0.15 -vds 0.9
```

The rules below apply to every lookup.

- The named columns must match tabled values exactly, so l and vds are taken from the grid, never interpolated.
- A point outside the range of the rows fails, and the message gives the range.
- When XCOLUMN is not monotonic, only its last strictly monotonic run in file order is used. VGS rises down the transistor tables, so a lookup in gm_id uses the branch towards strong inversion. The pfet at L 0.15 um has a second gm/ID hump at low VGS that is therefore out of range, and its usable gm/ID ends at 15.4 (tt), 11.9 (ss_125c) and 19.5 (ff_m40c) at VDS 0.9 V.

### 1.4 Transistors at L 0.15 um

The tables below give ID/W and fT against gm/ID for one finger at L 0.15 um and VDS 0.9 V, from the run `tclsh tools/gmid.tcl build/tables` of 2026-12-23. A dash marks a gm/ID beyond the table's range at that corner.

nfet_01v8:

| gm/ID (1/V) | ID/W tt (uA/um) | ID/W ss_125c | ID/W ff_m40c | fT tt (GHz) | fT ss_125c | fT ff_m40c |
|---|---|---|---|---|---|---|
| 5 | 75.7 | 58.8 | 106 | 46.2 | 37.1 | 63.0 |
| 8 | 36.0 | 26.8 | 59.6 | 35.8 | 27.9 | 57.7 |
| 11 | 17.6 | 12.2 | 36.8 | 24.8 | 17.9 | 49.6 |
| 14 | 7.77 | 4.48 | 22.7 | 14.5 | 8.7 | 39.2 |
| 17 | 3.03 | 0.970 | 12.6 | 7.2 | 2.5 | 27.1 |
| 20 | 1.14 | 0.048 | 5.17 | 3.3 | 0.2 | 13.7 |

pfet_01v8:

| gm/ID (1/V) | ID/W tt (uA/um) | ID/W ss_125c | ID/W ff_m40c | fT tt (GHz) | fT ss_125c | fT ff_m40c |
|---|---|---|---|---|---|---|
| 5 | 21.5 | 16.9 | 25.0 | 15.3 | 12.5 | 17.3 |
| 8 | 8.39 | 5.54 | 10.5 | 9.9 | 7.0 | 11.9 |
| 11 | 3.59 | 1.40 | 5.23 | 6.1 | 2.6 | 8.3 |
| 14 | 1.27 | - | 2.67 | 2.9 | - | 5.6 |

fT falls steeply with L. The table below gives fT in GHz at gm/ID 11 and VDS 0.9 V, from the same run.

| L (um) | nfet tt | nfet ss_125c | nfet ff_m40c | pfet tt | pfet ss_125c | pfet ff_m40c |
|---|---|---|---|---|---|---|
| 0.15 | 24.8 | 17.9 | 49.6 | 6.08 | 2.65 | 8.33 |
| 0.3 | 9.90 | 6.64 | 13.3 | 2.63 | 1.46 | 3.72 |
| 0.5 | 4.02 | 2.65 | 5.62 | 1.12 | 0.68 | 1.53 |
| 1 | 1.13 | 0.78 | 1.56 | 0.30 | 0.18 | 0.42 |

### 1.5 Drain noise

The table below gives the drain noise current of a device biased at gm/ID 11, L 0.15 um and VDS 0.9 V, scaled to 1 mA of drain current, from the same run. Gamma is the white density over 4kT gm at the corner's temperature.

| Device, corner | White (pA/rtHz) | 1 MHz (pA/rtHz) | 100 MHz (pA/rtHz) | Gamma |
|---|---|---|---|---|
| nfet, tt | 15.2 | 160 | 27.6 | 1.27 |
| nfet, ss_125c | 19.6 | 123 | 26.3 | 1.58 |
| nfet, ff_m40c | 12.2 | 230 | 35.3 | 1.04 |
| pfet, tt | 14.5 | 19.0 | 14.5 | 1.15 |
| pfet, ss_125c | 15.2 | 17.3 | 15.2 | 0.95 |
| pfet, ff_m40c | 13.6 | 20.0 | 13.7 | 1.30 |

### 1.6 res_high_po

The sheet resistance is the slope of R against L of two resistors of each width, multiplied by the drawn width. The head resistance is half the resistance extrapolated to zero length, so a resistor of drawn width W and length L measures rsq L / W + 2 rhead. The table below gives the sheet resistance and its ratio to tt, from the run `tclsh tools/gmid.tcl build/tables` of 2026-12-23.

| Width | rsq tt (Ohm) | rsq ss_125c | rsq ff_m40c | ss_125c / tt | ff_m40c / tt |
|---|---|---|---|---|---|
| 0p35 | 348.2 | 407.1 | 298.4 | 1.169 | 0.857 |
| 0p69 | 325.0 | 386.5 | 273.4 | 1.189 | 0.841 |
| 1p41 | 324.7 | 389.4 | 271.0 | 1.199 | 0.835 |
| 2p85 | 324.6 | 390.8 | 269.8 | 1.204 | 0.831 |
| 5p73 | 324.6 | 391.5 | 269.3 | 1.206 | 0.830 |

The design review takes 0.84 of typical at ff_m40c and 1.19 at ss_125c. Every width lies within 2.1 percent of these figures. The narrowest width departs most, because the kit shifts the effective width of every resistor by the same amount at each corner.

The head resistance from the same run is given below.

| Width | rhead tt (Ohm) | rhead ss_125c | rhead ff_m40c |
|---|---|---|---|
| 0p35 | 481.7 | 538.3 | 426.6 |
| 0p69 | 262.8 | 296.5 | 230.4 |
| 1p41 | 138.9 | 157.6 | 121.1 |
| 2p85 | 71.6 | 81.4 | 62.2 |
| 5p73 | 36.4 | 41.4 | 31.6 |

### 1.7 cap_mim_m3_1

The capacitance of a 10 um and a 30 um square is split into an area and a perimeter term, C = ca A + cp P. The kit's model holds only an area term over a width and length widened by a corner-dependent edge bias, and cp is that bias seen as a perimeter term. The table below is from the run `tclsh tools/gmid.tcl build/tables` of 2026-12-23.

| Corner | ca (fF/um^2) | cp (fF/um) | ca / ca at tt |
|---|---|---|---|
| tt | 2.000 | 0.152 | 1.000 |
| ss_125c | 2.230 | 0.278 | 1.115 |
| ff_m40c | 1.780 | 0.049 | 0.890 |

### 1.8 Tests

`tests/gmid.test` builds tables for the three corners at L 0.15 um in a scratch folder. It compares one point of every transistor column with a separate ngspice run of one 13 um device (operating point, AC at the gate and at the drain, and .noise), a 23 um long res_high_po 1p41 at ss_125c and a 17 by 23 um MIM capacitor at ff_m40c, each within 2 percent. It compares the res_high_po ratio of every width with the design review within 3 percent, and checks the lookup, the corner reader and the tool's failure paths. In the run `tclsh tests/run.tcl gmid` of 2026-12-23, all 41 cases passed in 2.8 s. The largest differences against the separate runs were 0.31 percent for the nfet (sid_1m_w at VGS 0.8 V, VDS 0.9 V), 1.09 percent for the pfet (id_w at VGS 0.9 V, VDS 0.4 V), and below 0.01 percent for the resistor and the capacitor.

## 2. Phantom-zero capacitor

Cf is placed in parallel with Rf in the global feedback path and adds a left-half-plane zero to the loop gain at Zf = 1/(2π Rf Cf). `tools/cf.tcl` chooses Cf in two ways. Both are shown here on the bipolar loop of the EE214 design project report (Part 1, sections d) to j)). That loop has T0 of 14.44, p1 of 1.53 GHz, p2 of 1.778 GHz, p3 of 52.84 GHz and Rf of 1 kOhm.

### 2.1 Formula method

The formula method solves T0 = 2 |Zf|^2 / (|p1| |p2|) for Zf and sets Cf = 1/(2π Rf |Zf|). Only p1 and p2 enter, and the sign of a pole is ignored. The results below were produced by `tclsh tools/cf.tcl formula -t0 14.44 -p1 1.53g -p2 1.778g -rf 1k`.

| Quantity | Value |
|---|---|
| Phantom zero Zf | 4.432 GHz |
| Cf | 35.91 fF |

The report gives 35.9 fF.

### 2.2 Root-locus method

The root-locus method steps Cf in one ngspice batch run and takes the closed-loop poles of each step from a pole analysis. It picks the smallest Cf whose dominant pair lies within 45 degrees of the negative real axis (|Im| ≤ |Re|). The dominant pair is the two poles nearest the origin. The pole analysis uses a current input (`pz ... cur pol`), because a voltage input on the current-driven node would short that port and cut the loop. The report's loop is modelled with ideal elements in `tests/cases/cf/report_3pole.sp`. In that model Cf also loads the 2 pF input node, so p1 falls by about 2 percent at 40 fF. The table below was produced by `tclsh tools/cf.tcl locus -deck tests/cases/cf/report_3pole.sp -in in -out out -list "0 10f 20f 24f 25f 30f 35.9f 40f"`.

| Cf (fF) | Dominant pair (GHz) | Angle (deg) | Within 45 deg |
|---|---|---|---|
| 0 | −1.270 ± j6.308 | 78.62 | no |
| 10 | −2.585 ± j6.053 | 66.87 | no |
| 20 | −4.052 ± j5.416 | 53.20 | no |
| 24 | −4.695 ± j4.988 | 46.73 | no |
| 25 | −4.862 ± j4.857 | 44.97 | yes |
| 30 | −5.744 ± j4.000 | 34.85 | yes |
| 35.9 | −6.907 ± j1.955 | 15.81 | yes |
| 40 | −5.087 and −10.57 (real) | 0.00 | yes |

At Cf = 0 the pair matches the roots that the report computes for the uncompensated loop (−1.27 ± j6.31 GHz at 78.62 degrees). The pick is 25 fF. A sweep from 20 fF to 40 fF in 1 fF steps gives the same pick, and it equals the value the report settles on by trial in section j). The pick lies only 0.03 degree inside the rule, so a small change in how the model loads the input node can move it by one step. The formula's 35.9 fF puts the pair at 15.8 degrees and so over-compensates the loop. With p3 removed from the model the pick is 24 fF, so the difference comes mainly from the terms the formula drops (1/p1 + 1/p2 and the 1 in 1 + T0) rather than from p3.

### 2.3 Tests

`tests/cf.test` checks the formula on the report's case within 1 percent, with p1 and p2 in both orders, and its failure on an Rf or T0 of zero or below and on garbled input. On `tests/cases/cf/loop_2pole.sp`, whose dominant pair is solved in closed form in the test, the sweep from 12 to 82 fF in 5 fF steps picks 47 fF against the closed-form value of 44.97 fF. A deck with a floating node and a deck with no operating point fail, and a sweep range with no qualifying Cf exits non-zero.

## 3. Pole-list model

`tools/polelist.tcl` computes the closed-loop figures of a loop gain T(s) = T0 (1 + s/z) / prod(1 + s/p) with left-half-plane poles p and at most one left-half-plane zero z: peaking, −3 dB bandwidth, loop crossover and phase margin, on a grid of 200 points per decade from 1 MHz to 100 GHz. Bandwidth and crossover are interpolated between grid points; the phase margin is taken at the first grid point past crossover, so it is within about 1 degree for the loops in the tests.

### 3.1 Phase unwrap

The phase of T comes from `atan2`, wrapped to (−180, 180] degrees. Where the loop phase falls through −180 degrees the wrapped value jumps by +360, and the unwrap subtracts 360 from any step above 180. It has no branch for a step below −180, because the loop phase of this model never rises through −180 (or any odd multiple of 180) degrees:

- Write θ = atan(f/z) and θi = atan(f/pi), each in (0, 90) degrees. The phase is θ − Σθi, and it is at −180 degrees where Σθi = 180 + θ.
- Against ln f, each term changes as sin(2θ)/2 and sin(2θi)/2. The phase rises there only if sin 2θ > Σ sin 2θi.
- sin 2x is concave on [0, 90] degrees and zero at both ends, so for a fixed sum Σθi = 180 + θ the least value of Σ sin 2θi is at the corner with two θi at 90 degrees, one at θ and the rest at 0, where it equals sin 2θ. That corner needs poles at zero or infinite frequency, which `polelist::check` refuses, so Σ sin 2θi > sin 2θ and the phase is falling at every crossing.

The grid resolves a step only while the phase changes by less than 180 degrees between two grid points; that holds up to several hundred coincident poles.

### 3.2 Tests

`tests/polelist.test` checks one and two poles against closed-form bandwidth, crossover, margin and peaking, pole order, the phantom zero, and bad input. Two cases have the phase past −180 degrees before crossover, with margins worked out in the test: three poles of 100 MHz with T0 = 27 (crossover 282.8 MHz, margin −31.59 degrees) and five poles of 100 MHz with T0 = 32 (173.2 MHz, −120 degrees). Both fail when the unwrap adds 360 in place of subtracting it. `tests/cf.test` checks a number with a leading point (`.5p` is 0.5e-12) and a lone point, which fails.
