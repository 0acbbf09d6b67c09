..
   ----------------------------------------------------------------------------
   design_review.rst    Design review findings and their cover
   ----------------------------------------------------------------------------

Design review
=============

The plan was read in three passes, one each for ordinary operation, limits and
mode changes, and budgets. The table lists every finding that held, with the
case that fails, its severity, the fix taken into the architecture, and the
test or run that covers it. Where that test or run belongs to a part that is
not built yet, the entry says so and names the part.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 1
     - Rf of 1.3 kOhm with a loop gain of 6 gives 1.87 kOhm at ff_m40c, below
       the 2 kOhm row, because res_high_po falls to 0.84 of typical there.
     - high
     - Rf of 1.9 kOhm sized at ff and low resistance, loop gain near 3.5,
       resistor and MIM tables per corner in the sizing.
     - Partly built. ``gmid-check-5`` in ``make test`` holds the kit's
       res_high_po ratio to typical at ff_m40c and ss_125c within 3 percent of
       0.84 and 1.19 for every width, and ``gmid-check-3`` checks the tabled
       sheet resistance against a separate run. ``design-tz-1`` in
       ``tests/size_design.test`` rejects Rf of 1.3 kOhm with T0 of 6 at
       ff_m40c and checks the printed Tz against 2 Rf T/(1+T) computed in the
       test. On the schematic, ``signoff run signoff/tia.toml`` measures 2651 Ohm at ff_m40c (ac
       bench), and 2 Rf T0/(1+T0) from the loopgain bench's T0 of 2.21 and
       the op bench's Rf of 1930 Ohm gives 2658 Ohm (``doc/tia.md``, section
       5.1).
   * - 2
     - With the input pole dominant (1.2 GHz) and Cherry-Hooper poles at 2.3 to
       5.8 GHz, no phantom zero gives a positive phase margin at a loop gain
       of 6.
     - high
     - One deliberate dominant pole at 100 to 150 MHz, the input pole second,
       Cf trims the margin; the grid search bounds crossover and margin at
       three corners.
     - ``signoff run signoff/tia.toml`` on the schematic: the loopgain bench gives 96.5 deg
       at 199 MHz crossover at ss_125c and 88.3 deg at 344 MHz at ff_m40c,
       with the dominant pole at the CG drain (p1 110 and 181 MHz). The
       design search bounds crossover and margin on a pole list
       (``make sizing``).
   * - 3
     - A MOS input sink at ss and 125 C gives 262 nA rms differential from the
       sink alone, over the 250 nA row.
     - high
     - Resistor sink with a replica-biased CG gate; noise budgeted term by
       term from the kit at three corners, 1/f included.
     - Partly built. The drain noise tables (white, 1 MHz and 100 MHz) are
       checked against a separate .noise run of one device by
       ``gmid-check-1`` and ``gmid-check-2`` in ``make test``; at ss_125c they
       give gamma 1.58 for the nfet at gm/ID 11 and L 0.15 um (``make
       tables``). The schematic's noise bench in ``signoff run signoff/tia.toml`` prints each
       device group's term at three corners (``doc/tia.md``, section 6): the
       sink resistors give 56.9 nA and the total 195.6 nA at ss_125c. The
       one-device comparison of the sink with its budget row is not built
       yet.
   * - 4
     - A MOS sink at 0.45 V is in triode at ss and 125 C (Vdsat 0.48 V,
       current 25 percent low).
     - medium
     - Resistor sink; the input node level and the DC current in Rf are
       counted in the bias.
     - The op bench in ``signoff run signoff/tia.toml`` prints the input node (0.544 V at
       ss_125c), the CG current, the DC current in each Rf and every
       transistor's Vds - Vdsat; the least is 108 mV at ss_125c and 84 mV at
       ff_m40c (``doc/tia.md``, section 5.2).
   * - 5
     - Halving the CG width moves gm_cg by 14 to 17 percent and the input pole
       by about 10 percent, while the bandwidth margin is over 40 percent, so
       the cg_w_halved fault cannot fail bw_3db.
     - high
     - The patched schematic is measured at three corners before the entry is
       written; if the row holds, the entry stays and is listed as a miss.
       The design is never slowed to catch it.
     - ``signoff run signoff/tia.toml`` runs the fault on the schematic:
       493, 377 and 629 MHz at tt, ss_125c and ff_m40c, so the row holds and
       ``tia:faults:cg_w_halved`` is listed (``doc/tia.md``, section 9).
   * - 6
     - The kit's generators draw a ring around every unit by default, so a
       flood fill stops at a unit's own ring and an opened or removed guard
       ring passes.
     - high
     - Only the named ring instance's own tap counts as wall, and units
       inside protected instances are drawn without their own ring.
     - ``tests/guard_check.test`` in ``make test`` builds the cases of
       ``tests/cases/guard/`` and compares each verdict with its table: units
       with their own kit rings inside an opened named ring fail
       (``d_kit_gap``), the same units inside a closed ring pass, and a gap
       plugged by another cell's tap fails (``b_plugged``). The primitives
       draw their units without a ring of their own (``make primitives``);
       the pnp_array unit brings the kit's collector ring, which the check
       counts as open area. The amplifier's rings wait for its layout.
   * - 7
     - The report's headroom inequalities let an nfet Cherry-Hooper input sit
       at 0.9 V, which leaves a sky130 tail in triode, and an nfet stage 2
       would need stage 1's output at 1.97 V.
     - medium
     - The report's inequalities are reproduced and the design's own level
       chain is added, with a pfet stage 2.
     - ``design-chain-1`` and ``design-chain-2`` in ``tests/size_design.test``
       reject a Cherry-Hooper input at 0.9 V at ss_125c on its tail's
       Vds - Vdsat and accept a point just inside; ``report-point-published``
       in ``tests/size_report.test`` shows the report's own point failing its
       gain bound. The op run of the schematic at three corners waits for the
       schematic.
   * - 8
     - The report's pick depends on the loop order, and with no feasible point
       its code fails on an undefined variable.
     - medium
     - One total order for the pick; no feasible point gives a non-zero exit,
       no proposal and the binding inequality.
     - ``report-pick-first``, ``report-pick-current``, ``report-pick-rank``,
       ``report-empty``, ``report-infeasible`` and ``report-no-proposal`` in
       ``tests/size_report.test``; ``design-pick-1``, ``design-pick-2`` and
       ``design-chain-3`` in ``tests/size_design.test``.
   * - 9
     - Table lookups inside the loops make the grid search take 7.4 minutes
       for three corners.
     - medium
     - Lookups once per current, device and corner before the loops.
     - ``report-full-grid`` in ``tests/size_report.test`` checks the full
       grid's 48 739 600 visits and 5 474 085 survivors, and
       ``report-tables-lookups`` counts 39 lookups for the whole grid.
       ``make bench-sizing`` logs 2.05 s for the full grid against about
       57 000 times as long per survivor with the lookups in the loop.
   * - 10
     - Magic's resistance extraction can fail on the feedback cell, which
       holds no MOS, and that would void the loop-gain bench.
     - medium
     - Parasitics "c" on tia_fb, "rc" on tia_amp and tia; the split's phase
       margin compared once with the peaking of the whole tia.
     - Not built yet. Waits for the amplifier layout. On the primitives, "rc"
       extraction of res_array, which holds no MOS either, succeeded in
       ``signoff run signoff/primitives.toml``.
   * - 11
     - CI does not close on a 2-core machine, because each ngspice start loads
       the kit for about 5 s and the amplifier alone needs over 100 starts.
     - medium
     - Budget in CPU-minutes, at most 100; each fault rebuilds only its cell;
       ``.ci/run`` logs each step's wall time.
     - ``.ci/run`` prints each step's wall time. The full run under two cores
       waits for the amplifier.

Second review
-------------

A second reading of the plan and the specification found the cases below.
Cases 2 and 3 were worked on the plan's pole list (T0 of 3.5, poles at 0.13,
0.5, 2.5, 3.5, 4 and 5 GHz, phantom zero at 1 GHz) with
``tclsh tools/plan_cases.tcl``. Case 1 needs the amplifier and was not
simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 12
     - A crossing study that runs only the op bench passes ss transistors with
       low resistance at 125 C, although the Cherry-Hooper gain falls to about
       0.67 of nominal and Tz to about 1.95 kOhm, below the 2 kOhm row.
     - high
     - The study runs op, ac, noise and loopgain at every crossing case and
       compares every binding row.
     - ``signoff sim signoff/crossing.toml`` with op, ac, noise and loopgain
       at ss, 125 C and low resistance: Tz 1868 Ohm misses the row and T0 of
       0.85 leaves no crossover; listed as ``crossing:ss_125c_res_low``
       (``doc/tia.md``, section 10). The whole crossing study waits for its
       pending row.
   * - 13
     - One photodiode wired across inp and inn loads each side with 4 pF and
       leaves the diode without reverse bias. The plan's input pole falls from
       0.5 to 0.28 GHz and its peaking rises from 0.44 to 1.24 dB, while the
       benches, with grounded capacitors, still pass.
     - high
     - The datasheet and port table state the photodiode connection (each
       diode to its own bias node, 2 pF to ground per input), and the
       benches build that source network.
     - The ac, noise, op and loopgain benches give each input its own
       {cpd} to ground and drive one current source across the pair
       (``benches/tia/make_benches.tcl``); ``doc/tia.md``, section 2, states
       the connection. The generated datasheet waits for its pending row.
   * - 14
     - A model with Tz0, natural frequency and Q alone cannot meet both model
       rows. On the plan's pole list the best such model within 10 degrees of
       phase up to 350 MHz is 1.12 dB out up to 700 MHz.
     - medium
     - A fitted right-half-plane zero in the model, the fit and the table,
       which brings the same fit to 0.17 dB and 9.3 degrees.
     - ``tools/polelist.tcl`` fit tests in ``make test``; the model itself
       waits for step 7, and the rule stands in its pending row.

Third review
------------

The schematic as built departs from the plan (loop gain near 2.1 against
3.5, up to 68 uA of DC current in Rf, the stage-2 pfet pair in its own well,
Cf bounded by bandwidth), so it was read again in three passes, for
ordinary operation, limits and mode changes, and budgets, with 40 one-thread
ngspice runs on the schematic netlists and the sign-off models. The runs
were made for the review and not kept; the cases that the project now runs
name their runs below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 15
     - Hot with low resistance at any process: ff, 125 C, low resistance
       gives Tz 1741 Ohm, BW 336 MHz and T0 0.73; at tt, T0 falls from 2.14
       at 27 C to 1.30 at 125 C. The specification's hot corner has high
       resistance, which hides the loss.
     - high
     - The block's own PTAT reference, whose current goes as T/R, with the
       levels re-centred (finding 23).
     - ``signoff run signoff/crossing.toml`` in CI: at ff, 125 C and low
       resistance Tz is 2658 Ohm and the bandwidth 590 MHz on the schematic
       (``doc/tia.md``, section 10).
   * - 16
     - A DC difference of the input currents of 60 uA takes the bandwidth at
       ss_125c to 363 MHz and 80 uA to 316 MHz; at ff_m40c 150 uA collapses
       Tz. No row covers it.
     - medium
     - A datasheet limit of 50 uA, withdrawn because it fails the bandwidth
       row on the current design. A DC servo would lift it.
     - None in the project yet.
   * - 17
     - No input clamp: a 5 mA, 5 ns pulse takes an input to 4.2 V at tt, and
       Rf pulls the output common mode above vdd.
     - medium
     - Datasheet limits of 2 mA of pulse current and at most 1.3 V of cathode
       bias, so the diode clamps itself.
     - None in the project yet; an overload bench would cover it.
   * - 18
     - 50 fF of wiring on each of the 24 tia_amp nets raises the peaking at
       ff_m40c from 0.025 to 0.63 dB and lowers the phase margin from 88.3
       to 81.9 degrees.
     - medium
     - Keep the stage-2 and output nodes short in the layout and choose Cf
       again on the first extraction (window up to 150 fF).
     - The extracted tia at ff_m40c, once the layout exists.
   * - 19
     - At 1.71 V, ss, -40 C and high resistance the stage-2 nfet tail keeps
       35 mV of Vds - Vdsat, below the 50 mV rule, while every row holds.
     - low
     - Not mended. With the PTAT reference the case is worse: at 1.71 V,
       ss, -40 C and high resistance the reference's error-amplifier device
       Mea keeps 21.1 mV and the stage-2 nfet tail 30.5 mV (``signoff sim
       signoff/levels.toml levels --corner ss_m40c --at vdd=1.71
       --schematic`` of 2026-12-24), while the reference current holds at
       33.8 uA against 35.0 uA at 1.8 V. The case is not a corner of
       ``signoff/levels.toml``; 1.71 V is run hot with low resistance only.
     - ``make levels`` covers the nine corners, where the least figure is
       61.9 mV; this case is run only by the command above, outside CI.
   * - 20
     - The offset stretch row needs a sigma 4.8 times lower than the 20 mV
       measured, about 23 times the area of the dominant devices.
     - low
     - An offset servo rather than area; the stretch row stays missed.
     - The offset bench's 40 samples in ``signoff run signoff/tia.toml``.
   * - 21
     - Mismatch runs only at tt; the replica's single finger gives a CG
       current sigma of 5.5 percent, unchecked at the other corners.
     - low
     - A replica of 2 to 4 fingers at a 1/4 ratio in the next sizing.
     - None yet.
   * - 22
     - The datasheet said a current "out of inn" raises outp, which the
       photodiode connection cannot give.
     - low
     - ``doc/tia.md``, section 2, now gives vod = Tz (Ip - In) / 2 and states
       that a single lit diode sees half of Tz.
     - Read against the op bench's ``dvout_10ua_mv``.

Fourth review
-------------

The landed schematic and the layout plan were read again, once for the
circuit in ordinary use and at its limits, and once for the layout,
extraction and fault plan where the parts meet. The table keeps the
architecture's numbering. An entry whose cover belongs to a part not built
yet names that part, and is brought up to date as the part lands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 23
     - The rows hang on an ideal, temperature-flat 50 uA reference. At
       ss_125c a reference 10 percent low gives 349.8 MHz; ff, 125 C and low
       resistance give 1741 Ohm and 336 MHz.
     - high
     - The block's own reference with a current that goes as T/R, with
       startup, and the levels re-centred around it.
     - ``signoff run signoff/crossing.toml`` in CI, which holds every
       binding row at the three specification corners and six crossing
       corners (all met on the schematic), the project row ``startup`` in
       ``signoff/tia.toml`` and ``signoff/crossing.toml``, and ``make levels``
       (``tools/check_levels.tcl``), which fails when a transistor has less
       than 50 mV of Vds - Vdsat or the reference current at 5 us is more
       than 2 percent off at any of the nine corners (least 61.9 mV, on the
       stage-2 pfet pair at ff, 125 C, low resistance, 1.71 V).
   * - 24
     - 70 fF of wiring on each signal node of each side gives 1.00 dB of
       peaking at ff_m40c while the phase margin stays above 76 degrees.
     - high
     - A budget per node and side (architecture, section 1.5) and Cf trimmed
       again on the extracted netlist.
     - Not met yet. The node table of ``tia_amp`` (``doc/tia.md``,
       section 13, ``tools/node_caps.tcl``) has b, x2, y2 and out over
       their 50 fF, up to 204 fF, and the closed loop of the extracted
       ``tia_amp`` and ``tia_fb`` (bench ``ac_cells``) peaks by 2.08,
       2.05 and 1.89 dB, as the finding predicted, while the phase
       margin stays at 72.7 degrees or more. ``tia:spec:peaking`` carries
       the figures until ``tia`` is drawn and Cf is trimmed again.
   * - 25
     - 100 uA of DC on one input at ss_125c gives 258 MHz; 200 uA collapses
       Tz to 117 Ohm.
     - medium
     - No DC-restore loop in this release; the 50 uA limit fails on the
       current design and is withdrawn.
     - Not built yet: the op and ac benches with 50 uA on one input, with
       the hand-over views.
   * - 26
     - A 2 mA, 5 ns pulse into inp leaves a -313 mV tail on the output that
       takes 7.1 ns to recover to 1.55 mV.
     - medium
     - No input clamp in this release; the recovery is recorded.
     - Not built yet: the overload step bench, with the hand-over views.
   * - 27
     - The guard-ring rule as a command bench is refused on a clean layout
       and cannot catch an open ring.
     - high
     - Each guard fault is a ``[[fault]]`` with ``command = "make
       check-guard"`` and ``says`` set to the ring's FAIL line; sign-off runs
       the command on the clean copy too.
     - ``guard_ring_removed`` in ``signoff run signoff/tia.toml``, caught
       with ``FAIL  feedback:feedback_ring``, and ``guard_ring_opened``,
       caught with ``FAIL  input_pair:input_pair_ring``, while the clean
       check passes.
   * - 28
     - The guard pairs named top-level instances, so the clean ``tia`` would
       report both rings missing, and one pair covered one branch.
     - high
     - Pairs with full instance paths from the checked cell.
     - ``make check-guard`` on ``tia_fb`` with ``feedback:feedback_ring``
       and on ``tia_amp`` with ``input_pair:input_pair_ring``. The three
       paths from ``tia`` come with the ``tia`` layout.
   * - 29
     - diff_pair stops at 32 fingers a side, current_mirror at 6 outputs,
       and the CG finger of 3.54625 um is off the 0.005 um grid.
     - high
     - Extend the primitives, give each finger width on the grid and the
       finger count in ``params.tcl``.
     - diff_pair takes 64 fingers a side in up to 8 rows and
       current_mirror 10 outputs, each with an ``xlarge`` case in
       ``signoff/primitives.toml``; ``make layout`` draws every group of
       ``params.tcl``, whose finger widths now lie on the 0.01 um grid
       (``tia_layout-grid-1``, the ``cg_w_halved`` sizes included), and
       the fault's build draws ``tia_amp``.
   * - 30
     - The op and noise benches read devices by schematic name, which
       extraction renumbers, so they cannot run on the extracted netlist.
     - high
     - Benches that feed rows print port quantities only; the per-device
       levels and noise terms move to a target of their own on the
       schematic.
     - The benches of ``signoff/tia.toml`` print port quantities only,
       held by ``check_levels-split`` in ``tests/check_levels.test``, with
       one exception: the stretch row ``reference_spread`` reads the
       reference current from the device while ``tia`` has no layout. The
       levels, noise terms and reference startup run on the schematic in
       ``signoff/levels.toml`` through ``make levels``, which CI runs.
   * - 31
     - The node table read 0 fF because RC extraction puts the wiring on
       ``NODE__*`` pieces, and 10 fF on the top-level wires cannot hold with
       the outputs far from the inputs they feed.
     - high
     - Sum each node with its ``NODE__*`` pieces; ``tia_amp`` brings each
       output beside the input it feeds, and ``tia_fb`` puts ``a`` and
       ``b`` on the edge that faces it.
     - ``tests/tia_layout.test`` sums node ``a`` of the extracted
       ``tia_fb`` with its pieces and checks it against a sum written out
       piece by piece, within 10 percent. ``tools/node_caps.tcl`` writes
       the node table of ``tia_amp``, and ``tia_layout-amp-1`` checks its
       node inp the same way (33.6 against 35.7 fF). The wiring of ``tia``
       comes with that layout.

Fifth review
------------

The move of the reference into the block changed the architecture, so the
reference and the re-centred levels were read once more by a fresh reader,
in two passes: ordinary use with its limits and mode changes, and budgets
with the gaps in verification. Each case was run on the schematic with the
sign-off models; the decks were made for the review and not kept, and the
cases that the project now runs name their runs below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 32
     - The reference's own mismatch takes the bandwidth below 350 MHz cold:
       at ss_m40c 5 of 40 samples miss (least 306.5 MHz), at
       ff_m40c_res_high 4 of 40 (least 313.7 MHz). The bandwidth follows
       the reference current at 2.2 percent per percent; 1 percent more W
       on Mpa gives 4.2 percent more current.
     - high
     - Not mended in this release. Less gain from the cell's own mismatch
       (smaller shift resistors or a pfet-input error amplifier, a larger
       pnp ratio, more gate area on Mpa, Mpb, Mea and Meb) is the fix.
       The specification's rows take mismatch at tt only.
     - ``signoff sim signoff/crossing.toml ac --corner ss_m40c --schematic
       --samples 40``, run outside CI; listed as
       ``miss:tia:bw_reference_mismatch``. The stretch row
       ``reference_spread`` holds the current's spread at tt (0.047).
   * - 33
     - Cold, the error amplifier runs out of headroom just below 1.8 V: at
       ff_m40c and 1.71 V the reference current is 6.8 percent low and Mea
       keeps 5.4 mV of Vds - Vdsat; at ss_m40c, 1.62 V gives 223 MHz.
     - medium
     - Mended: Mpa and Mpb at twice the width, Rsh in two units, the nfet
       mirror unit at W 6.3 um and Mt4 at 42 units; the least figure at
       the two corners is 54.7 mV (Mt3) and 59.4 mV (Mea).
     - ``make levels``, with ss_m40c_171 and ff_m40c_171 added to
       ``signoff/levels.toml``.
   * - 34
     - The startup sense Msi conducts at the top of the supply: at ff_m40c
       and 1.98 V it draws 7.7 uA, and at 2.1 V the reference current is
       17 percent high.
     - low
     - Bounded: Msi still conducts, but the weaker Msu (W 0.84 um, L 4 um)
       moves the reference by at most 0.26 percent at 2.1 V.
     - The levels bench at 1.8, 1.98 and 2.1 V, ``doc/tia.md`` section
       16.5.
   * - 35
     - At power-up the bias overshoots: with the 1 us ramp the reference
       peaks at 183 uA at tt and the supply at 13.1 mA at ff_m40c.
     - low
     - Bounded: the weaker Msu; the reference peaks at 1.5 to 3.5 times
       its operating current and the supply at 10.5 mA at most.
     - ``iref_peak_ua`` and ``idd_peak_ma`` of the startup_ref bench in
       ``make levels``; ``miss:tia:startup_overshoot``.
   * - 36
     - No row read a startup figure and no fault removed the startup, so a
       reference that never starts would have passed.
     - medium
     - The project row ``startup`` (supply current at 5 us within 2
       percent) and the fault ``startup_removed``, which leaves out Msu.
     - ``signoff run signoff/tia.toml``: ``startup_removed`` is caught by
       ``spec:startup/schematic`` with 75.8 percent at tt; ``make levels``
       holds the reference current itself at every corner.
   * - 37
     - ``doc/tia.md`` described the previous release.
     - low
     - Brought up to date from the runs of 2026-12-24.
     - Read against ``params.tcl`` and the sign-off runs.
   * - 38
     - The pnp pair runs at 20 uA a side, where its delta-Vbe is 3.1
       percent over Vt ln 8, while the pnp_array rows test it at 2 uA; 10
       Ohm in the unit emitter's path moves the current by 0.37 percent.
     - low
     - In the layout: the large 3 x 3 array with the unit in the centre,
       the unit emitter taken to its shift resistor on wide, symmetric
       wiring.
     - ``tia_amp`` draws the pair as a 3 x 3 pnp_array with the unit in
       the centre. A bench at 20 uA a side after extraction is not built.

Sixth review
------------

The top cell, the Cf trimmed on the extracted netlist and every row judged
after extraction were read by a fresh reader against the architecture and
the earlier findings, with runs in a scratch copy: the extracted ac deck at
tt with the feedback branch beside it, the same deck with the earlier Cf, 20
mismatch samples at ss_m40c, the second checks, the node table and a nodal
solve of the CG gate net's wiring. The rest of the layout generator, the
primitives other than the diff_pair unit and the tests were not read.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 39
     - ``make check-figures`` failed 6 of 67: no two-pole loop with real
       poles has the extracted loop's T0 and margin, and the extracted
       supply current is 3 percent under the schematic's branch sum.
     - high
     - The loop-gain bench predicts the closed loop, 2 Zf T / (1 + T), and
       its bandwidth and peaking are held to the ac bench's; the supply
       sum is checked on the schematic's own supply current.
     - ``make check-figures`` in CI: 70 of 70 on 2026-12-24;
       ``check_figures-split-band`` and ``check_figures-cli-log``.
   * - 40
     - The 0 dB peaking at 240 fF hides a loop resonance: Zf rolls off near
       275 MHz while Tz / (2 Zf) rises 3.6 dB near 417 MHz at tt; the step
       overshoots 7.1 percent (11.8 at ss_125c_res_low); on the schematic
       the same Cf gives 288 and 210 MHz.
     - high
     - Not mended in this release: the node budget (the followers' sinks
       beside the followers) and then a smaller Cf.
     - ``miss:tia:cf_masks_resonance``; the step bench at nine corners in
       ``signoff/crossing.toml``.
   * - 41
     - At ss_m40c 9 of 20 mismatch samples of the extracted tia fall below
       350 MHz (least 252 MHz).
     - high
     - Partly mended: the bias chain study of ``doc/tia.md`` section 16
       resized the reference and the mirrors; on the schematic the least
       of 20 samples at ss_m40c keeps 0.895 of the nominal against the
       0.93 aimed at, after three recorded attempts.
     - ``make bias-rows`` (bw_ratio_cold) and
       ``miss:tia:bw_reference_mismatch``.
   * - 42
     - The noise row holds by 10 nA on typical extraction; each CG finger's
       gate is contacted at one end (about 0.83 kOhm to vgcg), and the
       kit's high-resistance extraction style was not run.
     - high
     - Not mended: gates contacted at both ends or strapped, and one noise
       run on an hrhc extraction at ss_125c.
     - None yet; named in the closing note of the release.
   * - 43
     - CI exceeds the architecture's 100 CPU-minutes: the offset bench
       alone took 60 CPU-minutes on the extracted netlist, and the crossing
       run repeats the tt mismatch samples.
     - high
     - Partly: KLU in every bench but the noise benches (157 s to 40 s an
       operating point) and the offset sweep in 4 uA steps. The mismatch
       samples still run in both configurations.
     - ``.ci/run`` logs each step's wall time.
   * - 44
     - The LEF leaves metal5 open over d1, Cf and the outputs, and the
       supply pins are 1 by 1 um and 1 by 5.7 um for up to 13 mA.
     - medium
     - Not mended: a metal5 obstruction or shield, wide supply pins and a
       current-density check.
     - None yet.
   * - 45
     - Only the cg_w_halved copy is held to its schematic; cf_deleted and
       startup_removed patch the layout too.
     - medium
     - Both patch the layout and the device list together; the test of
       the copy is not extended to them.
     - ``tia_layout-fault-1`` for cg_w_halved.
   * - 46
     - reference_spread now reads the PTAT core current (0.0372), not the
       delivered current (0.0467 on the schematic), and leaves out Mrout's
       mismatch.
     - low
     - Mended where it can be read: the delivered current is no net of
       the extracted tia, so reference_spread reads it on the schematic
       (0.0362 at tt); the row on the extracted tia is renamed
       core_spread.
     - ``make bias-rows``; core_spread in ``signoff run
       signoff/tia.toml``.
   * - 47
     - The documents described the previous release.
     - low
     - ``doc/tia.md`` sections 4 and 8 to 15 brought up to date from the
       runs of 2026-12-24.
     - Read against ``params.tcl`` and the sign-off runs.
   * - 48
     - The reference loop has a second operating point: two study
       variants of the bias chain settle their DC solution at 141 to
       967 uA of reference current, while the power-up transient of one
       of them reaches the intended 35.6 and 49.6 uA.
     - medium
     - Not mended; every operating point of the committed sizes in the
       study, the levels and the sign-off runs is the intended one.
     - ``make bias-study`` (no_unit, core_x2);
       ``miss:tia:reference_second_state``.
   * - 49
     - The least of 20 samples is one sample: between study variants it
       moved from 0.884 to 0.939 while the branch spreads moved less.
     - low
     - None: the row is read as it is defined; the study gives every
       branch's sigma beside it.
     - ``make bias-study``.
   * - 50
     - The tia document allowed 50 uA DC on one input, tenths of a pF per
       input, vdd 1.71 V; each fails a binding row.
     - medium
     - Withdrawn; sections 1, 2 and 4 state the conditions.
     - None; no bench runs them.
