# divmag

divmag is a Magic layout primitive library for sky130A and, built from it, a differential wideband transimpedance amplifier (TIA) for a lidar photodiode pair, followed by a class-AB output buffer. Each primitive is a Magic Tcl procedure that draws its devices from the kit's generators, places, routes and labels them, and emits the SPICE netlist of what it drew. The amplifier follows the MOS Cherry-Hooper design of the EE214 design project report (Part 2, sections 1.1 and 1.2) with a DC-coupled level chain, a resistor input sink and phantom-zero compensation.

## 1. Commands

Two commands serve a fresh machine. Both run from the repository root.

| Command | Effect |
|---|---|
| `make` | builds every view into `build/` and runs `signoff run` on each configuration |
| `make test` | runs the project's own tests and prints `N passed, N failed` last |

`bash .ci/run` is the continuous-integration job. It installs the Debian packages it uses, runs `make test`, builds from source, runs every sign-off configuration whole, prints `signoff/pending` and the wall time of each step, and fails when any step fails.

## 2. Tools

The project needs the tools below on the path, with the sky130A kit under `$PDK_ROOT`.

| Tool | Version | Use |
|---|---|---|
| Magic | 8.3 | layout procedures, batch drawing, extraction inside sign-off |
| xschem | 3.4 | schematics and testbenches |
| ngspice | 45 | tables, benches and the phantom-zero sweep |
| netgen | 1.5 | LVS inside sign-off |
| KLayout | 0.30 | the kit's DRC deck inside sign-off |
| tclsh with tcllib | 8.6, tcllib 2.0 | tools and tests (tcltest) |
| signoff | installed command | the project's sign-off |

`signoff` is the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason, so the block is not signed off.

## 3. Layout

The folders below hold the sources. Nothing under `build/` is committed.

| Folder | Contents |
|---|---|
| lib | primitive procedures and shared layout helpers (rules, vias, taps, labels, netlist writer, parameter files) |
| design/tia | the amplifier's sizes, device list, generated xschem schematics and symbols, and its layout generator |
| tools | batch drivers and design tools |
| benches | ngspice benches and xschem testbenches run by sign-off |
| signoff | configurations, copies of the locked limits, the pending list |
| tests | tcltest files, own cases, fixtures, fault patches |
| doc | datasheets and the design review table |

## 4. Make targets

`make` runs the targets below in order; each can also be run alone.

| Target | Effect |
|---|---|
| primitives | draws every primitive size into `build/primitives/` |
| tables | device tables of the kit at the three corners into `build/tables/` |
| sizing | the report's grid search and the design search, `build/sizing/proposal.tcl` |
| netlists | xschem netlists of the amplifier and its testbenches |
| layout | draws the amplifier's laid-out cells, `tia_fb` and `tia_amp`, into `build/tia/` |
| signoff | `signoff run` on every configuration: the primitives, the amplifier, and the amplifier at the crossing corners |
| levels | device levels, noise terms and reference startup on the schematic at every corner of `signoff/levels.toml` |
| bias-rows | the bias chain's stretch rows on the schematic (delivered and CG current spread, least cold bandwidth of 20 samples) with their second check |
| check-figures | second checks of the amplifier's bench figures on the last sign-off run |

`make schematics` and `make benches` rewrite the committed schematics and testbenches from their scripts, `make cf` runs the compensation study of `doc/tia.md`, `make bias-study` runs the bias chain's area study of `doc/tia.md`, `make bench-sizing` times the grid search, `make check-guard` runs the guard-ring rule on the drawn layout, and `make pictures` redraws the layout pictures of `doc/tia.md`.
