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
| nfet_01v8_body_CORNER.tbl | vsb vds vgs id_w gm_id gmb_id vdsat |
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

The body-effect table holds the nfet of the first length (0.15 um unless `--lengths` says otherwise) with its bulk 0, 0.3, 0.6 and 0.9 V below its source, from the same sweeps; vgs and vds are taken from the source, and gmb_id is the bulk transconductance at the terminals over ID. The grid search uses it for every nfet whose source is above ground. `gmid-check-body` in `tests/gmid.test` compares one point at ss_125c and VSB 0.6 V with a separate run of a 13 um device whose source is raised 0.6 V above a grounded bulk, within 2 percent in id_w, gm_id, gmb_id and vdsat. At tt, 5.8 uA/um and VDS 0.9 V, the table puts Vgs at 0.700, 0.744, 0.778 and 0.804 V for the four VSB values (run `make tables` of 2026-12-23).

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

## 4. Grid search

`tools/size_tia.tcl` searches sizes on a grid in two modes. Every table value is looked up once per grid current, device and corner before the loops, so the loop body does arithmetic only (design review, finding 9). The pick follows one total order, so it does not depend on the order of the loops (finding 8). An empty grid, or one with no feasible point, fails with a non-zero exit, writes no proposal and names the inequality that removed the last points.

### 4.1 Report mode

The report mode re-implements the grid search of the EE214 design project report (Part 2, section 1.2.4, and its appendix, Matlab optimization code) over the common-gate stage's drain resistor Rx and current ix, the Cherry-Hooper stage's resistors r1, r2 and local feedback resistor Rf, and its branch currents i1 and i2. The grids, the window 0.9 V ≤ ix Rx ≤ 1.6 V, the six headroom inequalities, the gain bound Avtot > 1.2e4 and the four time-constant bounds are those of the listing. The listing's `Cqd1 = 0.24*Cqs1` is read as Cgd1 = 0.24 Cgs1, a conversion error. The inequalities are applied in a fixed order that puts the cheap ones first, and each count is an exact per-point count.

Two device models are run. The report model is the listing's own (gm = 10 I, Cgs = 100 fF per 2 mA, Cgd = 0.24 Cgs, Cpa = 2 pF). The tables model takes gm, Cgs = (cgg_w − cgd_w) W and Cgd = cgd_w W of nfet_01v8 at tt from `build/tables`, at L 0.15 um, VDS 0.9 V and gm/ID 10, which gives W 44.50 um, Cgs 44.58 fF and Cgd 10.93 fF per mA. gm is 10 I in both models and the listing's taub uses fixed capacitors, so the two models differ only in tauA, tauC and tau_dominant.

The survivor counts of the run `make sizing` of 2026-12-23 (`tclsh tools/size_tia.tcl report -model both`) are given below, in the order applied.

| Inequality | Report model | Tables model |
|---|---|---|
| grid points | 239 912 400 | 239 912 400 |
| window on ix Rx (loop-body visits) | 48 739 600 | 48 739 600 |
| (6) i1 + i2 < 2.5 mA | 22 495 200 | 22 495 200 |
| (3) i2 (r1 + r2) ≤ 1.45 V | 22 396 320 | 22 396 320 |
| (4) i1 Rf + i2 r1 < 0.1 V | 5 676 639 | 5 676 639 |
| (2) i2 r2 − i1 Rf < 1.5 V | 5 676 639 | 5 676 639 |
| (5) Va + i2 (r1 + r2) ≥ 1 V | 5 474 085 | 5 474 085 |
| (1) Va < 1.7 − i2 r1 − i1 Rf | 5 474 085 | 5 474 085 |
| gain Avtot > 1.2e4 | 594 202 | 594 202 |
| tau_dominant < 150 ps | 188 735 | 188 735 |
| taub < 100 ps | 33 602 | 33 602 |
| tauA < 30 ps | 681 | 1 903 |
| tauC < 100 ps (feasible) | 681 | 1 903 |

The design review gives 48.7 million loop visits and 5.47 million headroom survivors, which the run reproduces. Inequalities (1) and (2) remove no point of this grid: inside the window, (4) implies (1), and (3) implies (2). In exact arithmetic 54 more points survive, because 2 022 points lie exactly on inequality (5) and rounding puts 54 of them just below 1 V. On small grids the counts and the pick equal a point-by-point evaluation (`report-search-brute` in `tests/size_report.test`).

The pick follows one total order: the smallest of the largest of tauA, taub and tauC first, then the smallest ix + i1 + i2, then each value's rank in its grid. The report's own update rule is not used. The picks are given below.

| Model | ix (mA) | Rx (Ohm) | r1 | r2 | i2 (mA) | i1 (mA) | Rf (Ohm) | Avtot | largest tau (ps) |
|---|---|---|---|---|---|---|---|---|---|
| report | 2.1 | 450 | 10 | 685 | 0.9 | 0.5 | 110 | 12 423 | 70.68 (taub) |
| tables | 2.3 | 400 | 10 | 635 | 1.3 | 0.7 | 60 | 12 875 | 55.13 (taub) |

The report's published point (R1 10, R2 635, Rf 125, I1 0.5 mA, I2 0.9 mA, Ix 2.3 mA, Rx 400) and its two grid neighbours in Rf are evaluated below with both models. The listing's Rf grid of 10:25:500 does not hold 125.

| Rf (Ohm) | Avtot | tau_dominant (ps) | taub (ps) | tauA (ps) | tauC (ps) | Verdict |
|---|---|---|---|---|---|---|
| 125 (published) | 11 114 | 94.36 / 93.60 | 70.98 | 27.34 / 24.71 | 34.45 / 31.07 | fails the gain bound only, both models |
| 110 | 9 768 | 94.36 / 93.60 | 67.89 | 27.16 / 24.55 | 34.16 / 30.81 | fails the gain bound only, both models |
| 135 | 12 038 | 94.36 / 93.60 | 73.04 | 27.46 / 24.82 | 34.64 / 31.25 | meets every inequality and bound, both models |

Where two figures are given, the first is the report model's and the second the tables model's. The published point meets every headroom inequality and every time-constant bound but not the listing's own gain bound. Among the neighbours, only Rf 135 Ohm passes.

### 4.2 Design mode

The design mode searches the amplifier's own DC-coupled chain (architecture, section 3.2) at tt, ss_125c and ff_m40c, with the corners read from `signoff/tia.limits.toml`. Each side is modelled as below.

| Stage | Devices (role) | Level rule |
|---|---|---|
| Common-gate input | nfet CG (cg), resistor sink Rs, drain resistor RD, MIM Cdom at the drain | input node = Icg Rs, gate from the replica, drain = vdd − Icg RD |
| Cherry-Hooper stage 1 | nfet pair (m1), nfet shunt pair (m2), nfet tails (t1, t2), loads R1 and R2 to vdd, local RF1 | x and y from the two nodal equations, the pair's source one body-affected Vgs below its gate |
| Isolating buffer | nfet follower (f1) and sink (k1) | source = gate − Vgs at its own VSB |
| Cherry-Hooper stage 2 | pfet pair (m3) in its own N-well tied to the source, pfet tail (t3), nfet shunt pair (m4) and tail (t4), load R3 to ground, R4 to vdd, local RF2 | as stage 1, with the pfet source one Vgs above its gate |
| Output | nfet follower (f2) and sink (k2) | as the buffer |

Each device's W is set at tt from its gm/ID and L: gm/ID 11 for the CG device, 15 for the nfet Cherry-Hooper pairs, 14 for the pfet pair and 12 for the followers, tails and sinks; L 0.15 um in the signal path, 0.5 um for tails and sinks. At the other corners Vgs, Vdsat, gm, gds and the capacitances are taken at the same current density. Body effect comes from the body-effect table (section 1.2), interpolated in VSB, and each follower's source is solved by fixed-point iteration. Resistors are only those res_array draws: width 1p41 (2p85 or 5p73 where a 1p41 unit would be shorter than 1 um), units in series to keep a unit at most 40 um long, length on the 0.005 um grid, and the value at each corner from the sheet and head resistance of that corner's table. Capacitors are MIM squares with the value at each corner from area and perimeter.

The inequalities are applied in the order below, and each is checked at all three corners.

1. Vds − Vdsat of at least 50 mV on every device of each stage in turn (cg, ch1, f1, ch2, f2 levels). The CG device's margin is taken at its VSB.
2. DC current in Rf at tt of at most 30 uA (|Vout − Vin| / Rf), then the levels again with the shift of the CG current that the Rf current causes at each corner.
3. Supply current of at most 10 mA, counting both sides, the replica at 1/8 of the CG current, and 0.25 mA for the reference and its diode branches.
4. Tz = 2 Rf T0 / (1 + T0) of at least 2 kOhm and T0 of at least 1.5 at every corner, so that the loop crosses unity and its phase margin is a figure. T0 = a / Rf, with a the product of the CG transimpedance (the share of the input current that enters the CG device, seen from its source with its gds and RD, times its drain resistance), both Cherry-Hooper gains from the 2 x 2 nodal matrix with each node loaded by its device's gds, and both follower gains gm / (gm + gmb + gds of the follower and its sink), the output one also loaded by Rf. The CG device's gds at L 0.15 um (0.38 mS at 0.55 mA) cuts its gain by a quarter, so it cannot be left out.
5. Input-referred differential noise of at most 250 nA over 1 to 350 MHz at every corner, from the sink, Rf, RD, the CG channel (white and 1/f, from the table) and the stage-1 pair, integrated in closed form. The figure is the per-side root sum divided by √2.
6. The pole-list bounds at every corner through `polelist::figures`: phase margin of at least 45 degrees, peaking of at most 1 dB, bandwidth of at least 400 MHz (a design target 14 percent over the 350 MHz row), and every pole past the first two above 2.5 times the crossover. A loop whose gain stays below unity has no crossover and is reported with 180 degrees of margin. The poles are the CG drain (dominant), the input node, the two poles of each Cherry-Hooper stage (a complex pair is placed at its natural frequency), the buffer output and the output node; Cf gives the phantom zero. Junction capacitance, which the tables do not hold, is estimated at 1 fF per um of W on each drain and source node.

The first five are cheap, so every grid point is counted through them. The pole-list figures take about 20 ms a corner, so the survivors are sorted in pick order and tried in turn up to 400 of them; the first that meets all bounds is the pick. When none of the first 400 does, the search fails as undecided rather than looking further.

The pick order is, first, the least relative margin of Tz, noise and the device levels (Tz / 2 kOhm − 1, 250 nA / noise − 1, margin / 50 mV − 1) in steps of 0.02, largest first; then the supply current, smallest first; then the grid values in loop order, smallest first.

The grid below gives the values of each variable, per side, in the loop order.

| Variable | Values |
|---|---|
| Icg (mA) | 0.4, 0.5, 0.6 |
| input node at tt (V), sets Rs | 0.5, 0.55, 0.6 |
| RD (Ohm) | 1000, 1200, 1400, 1600 |
| stage 1 current per device (mA) | 0.3, 0.4, 0.5 |
| R1, R2, RF1 (Ohm) | 1000 to 2500; 800 to 2000; 600 to 1500 |
| buffer current (mA) | 0.2, 0.3 |
| stage 2 current per device (mA) | 0.3, 0.4, 0.5 |
| R3, R4, RF2 (Ohm) | 2000 to 4000; 800 to 2000; 600 to 1500 |
| output follower current (mA) | 0.2, 0.3 |
| Rf (Ohm) | 1500, 1700, 1900, 2100, 2300 |
| Cdom (pF) | 0, 0.4, 0.8 |
| Cf (fF) | 0, 30, 60, 90 |

The survivor counts of the run `make sizing` of 2026-12-23 are given below.

| Inequality | Points that survive |
|---|---|
| grid points | 622 080 000 |
| cg levels | 518 400 000 |
| ch1 levels | 312 768 000 |
| f1 levels | 290 304 000 |
| ch2 levels | 1 883 520 |
| f2 levels | 984 960 |
| Rf DC current at tt | 7 680 |
| levels with the Rf current | 5 760 |
| supply current | 5 760 |
| Tz and T0 at every corner | 1 224 |
| noise at every corner | 1 224 |
| pole-list bounds, tried in pick order | first pass at the 96th point |

The second Cherry-Hooper stage is the tight part of the chain. Its pfet pair must sit low enough to leave its tail saturated and high enough that the nfet shunt pair behind it keeps its own tail saturated, so the buffer output has a window of about 0.1 V that moves with the corner. The search took 37.8 s.

The proposal is Icg 0.5 mA, input node 0.5 V at tt (Rs 1.0 kOhm), RD 1.2 kOhm, stage 1 at 0.3 mA per device with R1 1.0 kOhm, R2 800 Ohm and RF1 1.5 kOhm, the buffer at 0.3 mA, stage 2 at 0.3 mA per device with R3 2 kOhm, R4 1 kOhm and RF2 1.5 kOhm, the output follower at 0.3 mA, Rf 2.3 kOhm, Cdom 0.8 pF and Cf 90 fF, at 4.97 mA of supply current. Its figures from the same run are given below.

| Figure | tt | ss_125c | ff_m40c |
|---|---|---|---|
| T0 | 1.77 | 2.11 | 2.14 |
| Tz (Ohm) | 2939 | 3719 | 2632 |
| noise (nA, differential) | 138.7 | 156.6 | 125.1 |
| DC current in Rf (uA) | −11.6 | −49.0 | 43.3 |
| phase margin (deg) | 95.0 | 87.6 | 80.0 |
| crossover (MHz) | 196 | 194 | 323 |
| bandwidth (MHz) | 490 | 435 | 725 |
| peaking (dB) | 0.23 | 0.06 | 0.90 |
| least Vds − Vdsat (mV) | 130 (t4) | 72 (m3) | 129 (t4) |
| input node, output (V) | 0.500, 0.473 | 0.590, 0.456 | 0.422, 0.506 |

The loop gain is about half the architecture's estimate of 3.5, because the levels of stage 2 limit its load resistors, so Tz depends on T0 more strongly than planned. The DC current in Rf stays within 30 uA only at tt: the input node rises with the resistor corner while the output falls, so at ss_125c and ff_m40c Rf carries 43 to 49 uA. That current is counted in the levels. The sink term agrees with the closed form 4kT/Rs at 300 K over 349 MHz with Rs 1.0 kOhm, 76.1 nA per side, as the run prints.

`design/tia/params.tcl` started from this proposal.

### 4.3 Benchmark

`make bench-sizing` runs the full report grid once with the report model and times it, then times a counted slice of 200 headroom survivors with the nine table lookups (id_w, cgg_w and cgd_w for each of the three currents) inside the loop body. The run of 2026-12-23 is given below. It is a benchmark for this section, never a timed test.

| Run | Figure |
|---|---|
| full grid, lookups before the loops | 48 739 600 visits, 5 474 085 survivors, 2.05 s, 0.37 us per survivor |
| 200 survivors, nine lookups each | 4.25 s, 21.3 ms per survivor |
| ratio per survivor | about 57 000 |
| full grid at the slice's rate | about 32 h |

The design review estimated 148 s per corner for nine lookups per survivor. `gmid::lookup` selects its rows from the whole table on every call (1 460 rows), so one lookup takes about 2.4 ms and the full grid would take over a day. The hoisted search makes exactly 39 lookups for the tables model (13 currents, three quantities each).

### 4.4 Model check at the proposal

The model is checked at tt at the grid point that the header of `design/tia/params.tcl` names as drawn. It is the point of `build/sizing/proposal.tcl` (section 4.2) with RD, the stage-2 load and Cdom moved to the values that give the drawn lengths (1150.8 Ohm, 1774.9 Ohm and 920.2 fF), because the levels were re-centred for the PTAT reference (`doc/tia.md`, section 5.3). The values in `params.tcl` are not exactly on the grid. Each W is the proposal's three-decimal value rounded to 0.01 um, the tails and sinks are drawn at their reference's finger width, and the stage-2 pairs were re-sized outside the search, at a W that the search's gm/ID does not give; `design-node-1` holds those two as the only departures. The resistors and capacitors are those of the point. The check therefore searches the grid point itself as a one-point grid and takes `size::design::figures` of its survivor.

Each node capacitance of one side is written out term by term from the device values of the tt table and compared with the `nodes`, `cd1_dev` and `cin_dev` that `loop_gain` returns. Cj is the junction estimate of 1 fF per um of W. The Miller factor of a device is 1 + gm R, with R = R1 ∥ RF1 ∥ 1/gds for m1, R2 ∥ RF1 for m2, R3 ∥ RF2 ∥ 1/gds for m3 and R4 ∥ RF2 for m4, as the model takes them. The follower gains are Af1 = 0.812 and Af2 = 0.739. The terms and sums are given below.

| Node | Terms (fF) | Hand sum (fF) | Model (fF) |
|---|---|---|---|
| CG drain (cd1, without Cdom) | Cgd(cg) 6.97, Cgs(m1) 48.80, 3.380 Cgd(m1) 43.78 | 99.55 | 99.55 |
| CG source (cin, without Cpd and Cf) | Cgs(cg) 28.06 | 28.06 | 28.06 |
| stage 1 x (cx1) | Cgs(m2) 48.80, Cgd(m1) 12.95, 3.347 Cgd(m2) 43.36, Cj(m1) 52.78 | 157.89 | 157.89 |
| stage 1 y (cy1) | Cgd(m2) 12.95, Cgd(f1) 5.40, (1 − Af1) Cgs(f1) 4.03, Cj(m2) 52.78 | 75.17 | 75.17 |
| buffer output (cb1) | Cgs(m3) 225.85, 3.378 Cgd(m3) 17.09, Cgd(k1) 12.35, Cj(f1) 21.98, Cj(k1) 50.47 | 327.74 | 327.74 |
| stage 2 x (cx2) | Cgs(m4) 48.80, Cgd(m3) 5.06, 3.700 Cgd(m4) 47.93, Cj(m3) 237.24 | 339.02 | 339.02 |
| stage 2 y (cy2) | Cgd(m4) 12.95, Cgd(f2) 5.40, (1 − Af2) Cgs(f2) 5.59, Cj(m4) 52.78 | 76.72 | 76.72 |
| output (cout) | Cload 100.00, Cgd(k2) 12.35, Cj(f2) 21.98, Cj(k2) 50.47 | 184.80 | 184.80 |

The hand sums equal the model's within 1e-9 relative, as do the poles that follow from them. The poles at tt are given below.

| Pole | Formula | tt (MHz) |
|---|---|---|
| dominant (CG drain) | 1 / (2π RD (Cdom + cd1)), with RD 1150.8 Ohm and Cdom 920.2 fF | 135.6 |
| input | (g + 1/Rs + 1/Rf) / (2π (Cpd + cin + Cf)), with Cpd 2 pF and Cf 90.0 fF | 485.8 |
| stage 1 | 2 x 2 nodal matrix of cx1 and cy1, a complex pair placed at its natural frequency | 3755, 3755 |
| buffer output | (gm + gmb) of f1 / (2π cb1) | 2047 |
| stage 2 | 2 x 2 nodal matrix of cx2 and cy2 | 2395, 2395 |
| output | (gm + gmb of f2 + 1/Rf) / (2π cout) | 4004 |

The model's T0 and dominant pole are compared with the loop-gain bench on the schematic at tt. The bench was run as `signoff sim signoff/tia.toml loopgain --corner tt --schematic --out DIR` on 2026-12-24, and the tests run it the same way into their scratch folder. The bench's p1 is the frequency where |T| falls to 0.707 T0, so it also holds the higher poles and the zero of Cf. Both figures are given below.

| Figure | Model | Bench | Model against bench | Test tolerance |
|---|---|---|---|---|
| T0 | 1.666 | 2.099 | −20.6 % | ±25 % |
| p1 (MHz) | 135.6 (dominant pole) | 130.55 | +3.9 % | ±10 % |

The model's T0 is 21 percent low at tt, and the cause has not been traced; the model also keeps the stage-2 pairs at the search's own W. In the same run the bench crosses unity at 236 MHz with 91.7 degrees of margin, against the model's 168 MHz and 101.3 degrees. On the proposal point before the re-centring, Cgs(m1) taken with the wrong sign in cd1 moved the dominant pole from 4.9 to 17.7 percent over the bench, so the 10 percent tolerance catches that error.

### 4.5 Tests

`tests/size_report.test` works each report inequality and bound on single points in closed form: one point that meets all of them, and for each a point just past it that fails only that one. Inequalities (1), (2) and (5) cannot fail alone on the report model, as shown above, so each is tested failing with its partner. It checks the search against a point-by-point count on small grids, the pick on a two-point grid in both orders, ties split by the current and then by the ranks, an empty grid, a grid with no feasible point (no proposal written, the binding inequality named), the table device values, the count of 39 lookups, missing and garbled tables, bad options, and the full grid's visits and survivors.

`tests/size_design.test` builds tables at L 0.15 and 0.5 um in a scratch folder. It checks that a Cherry-Hooper input at 0.9 V is rejected at ss_125c because its tail has less than 50 mV of Vds − Vdsat, that 1.15 V is accepted and that the threshold lies between 0.9 and 1.15 V with points 10 mV either side of it on the right sides (finding 7). It checks that Rf of 1.3 kOhm with T0 of 6 gives Tz below 2 kOhm at ff_m40c, with the resistor value and Tz also computed in the test from the table (finding 1), and that 1.9 kOhm passes. It checks the Cherry-Hooper gain and levels in closed form, resistor and capacitor drawing, a one-point grid that fails in the chain and names "ch1 levels", an empty grid, the same pick with grid values in both orders, and a missing table, a garbled table, a missing corner, a garbled corner, an unknown option and a garbled grid value, each of which fails.

It also draws a resistor on a table of one sheet and head value, so that a unit lands exactly at 40 um and is drawn as one unit, while 1 Ohm more gives two units. A table without head resistance fails. A follower returns the lesser of its sink's and its own Vds − Vdsat, each the lesser in turn, and a sink without Vdsat fails. A loop without crossover has the one-pole closed-form bandwidth at T0 of 0.5 and 0.99, and T0 of 1.0, a response that stays within 3 dB to 100 GHz and a garbled pole each give an error. At the proposal (section 4.4) the tests compare `params.tcl` with its grid point, the device values with the table, and each node sum and pole with the model, and a point off the grid fails. T0 and p1 are compared with the bench within the tolerances of section 4.4, and bench output without p1 fails.
