Design review
=============

The plan went through a design review before any design work, in
independent passes that were each given only the statement of work and the
plan. The passes worked concrete cases in ngspice with the kit's models and
reported only faults that they could show with a failing case. Findings 9 to
12 came from one further pass over the interfaces after the track map was
added. The figures in the cases of findings 1 to 12 come from the review's
own decks, with ideal or kit resistors and no layout parasitics. Those decks
are not part of this project and were not run here, so every fix must be shown
again on extracted netlists by the test in its row. A second review read only
the plan and the specification and simulated nothing. Its cases 13, 14 and 16
were simulated at schematic level by ``python studies/review_cases/run.py``. A
test marked pending is not built yet and is listed under its key in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 31 26

   * - no.
     - case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - 1
     - An HBT driven at L1 with its collector on a load sees 2 V_BE. In the
       planned zc_buf_x1 the off side reached 1.84 V V_CE at 3.135 V and
       -40 °C, and the B_N device of the AND was no better.
     - serious
     - Every cell with a tail has two levels above it. The buffer gets a
       common-base pair with bases on VCC, and the AND's B_N reaches Y_N
       through an upper device with its base on VCC.
     - The HBT-limit check ``python -m zocal.checks.hbt`` runs in bench
       latch_hbt of ``signoff run signoff/zocal.toml`` on zc_latch_x1 at every
       corner and temperature. The same bench on zc_buf_x1 and zc_and2_x1 is
       pending (``statement:cell:zc_buf_x1``, ``statement:cell:zc_and2_x1``)
   * - 2
     - The lower bound on V_RE used V_BE at 1 mA typical for every level. At
       3.465 V, 125 °C and hbt_bcs with the follower at 0.5 mA, the tail V_CE
       reached 1.43 to 1.44 V at V_RE = 0.50 V.
     - serious
     - Bounds derived per corner with each device at its own current, giving
       a V_RE window of 0.56 to 0.66 V. Followers that drive a lower pair are
       Nx=1 and carry at least 0.5 mA.
     - ``make hbt-study`` on the extracted latch at 3.465 V, 125 °C and
       hbt_bcs. With V_RE at 0.56 V the tail V_CE is 1.358 V and passes, and
       with V_RE at 0.50 V it is 1.424 V, which the HBT-limit check flags
   * - 3
     - The V_RE, swing and tail-current windows contradicted each other,
       because R_L/R_E drifted from 0.487 to 0.513 over the resistor corners.
     - serious
     - R_E is two load units in series, so R_L/R_E is exactly 0.5. The windows
       were set again with their reasons.
     - The TailSource parameter check (units must be 2), with the generator
       drawing R_E from the load's own w and l, lvs of zc_latch_x1 against its
       CDL in ``signoff run signoff/zocal.toml``, and ``tests/test_swing.py``,
       which reads R_L and R_E from the CDL and from the drawn TailSource and
       LoadPair parameters and checks R_L/R_E = 0.5 at the three resistor
       corners, with a planted CDL (one emitter unit 1.13 µm long) that must
       fail. The swing, V_RE and tail-current rows of bench latch_dc hold at
       every corner
   * - 4
     - The rail rating summed the layers' limits, but current divides by
       conductance. Metal1 took up to 29% of 10 mA, 1.44 mA/µm against
       1 mA/µm.
     - serious
     - Metal1 2.0 µm with Metal2 to Metal5 at 3.0 µm each. The rail check
       (``make rails``) gives Metal1 at most 16.8% of 10 mA (0.840 mA/µm).
     - ``tests/test_rails.py``
   * - 5
     - Resistors were sized for nominal current. Loads and R_E at 0.9 µm per mA
       carried 1.22 mA/µm at ff, and pull-downs reached 1.44 mA/µm at 3.465 V
       and 125 °C.
     - serious
     - Loads and R_E at least 1.1 µm wide per nominal mA, pull-downs sized for
       1.25 times nominal. The datasheet states that nothing rates rppd at
       125 °C.
     - The current-density check ``python -m zocal.checks.density`` on every
       rppd of zc_latch_x1 in every latch_hbt run, gated by spec row
       latch_rppd_density, and ``tests/test_density.py`` with a case just past
       1.2 mA/µm
   * - 6
     - A fixture zc_bias on the same VBIAS as the zc_bias under test hid a dead
       start-up.
     - serious
     - The fixture reference serves only cells without their own bias. zc_bias
       is judged with VBIAS as its output under a full row's tail bases, and
       zc_prescaler has no VBIAS pin.
     - Fault dead_bias_startup in ``signoff/arrays.toml``, caught by row
       bias_div2_startup (``statement:cell:zc_bias`` for the rest of the cell)
   * - 7
     - The swapped-AND fault escaped the row named for it. The saturated lower
       device passes only 5.7% of the tail to its collector (forward V_BC
       1.04 V), which the old V_BC exemption allowed.
     - minor
     - The V_BC limit applies to every device whose emitter carries more than
       10% of its tail. The fault has entries on logic and on the tail V_CE
       row.
     - ``tests/test_hbt.py`` runs the HBT-limit check on this case (forward
       V_BC 1.04 V, 5.7% of the tail at the collector, all of it at the
       emitter), which must fail. The two fault entries wait for zc_and2_x1
       (``statement:fault:swapped_and_inputs``)
   * - 8
     - The abutment arrays used mirrored orientations. MX touches one slice's
       VCC rail to its neighbour's VEE rail.
     - minor
     - Arrays hold every ordered pair of slices, a slice beside itself
       included, all unmirrored.
     - ``signoff run signoff/arrays.toml`` (drc and lvs of the
       latch-beside-latch array)
   * - 9
     - One tap pair through every divider joined Q2, Q4 and Q8 into one net,
       and the later stages clocked on their own output.
     - serious
     - A divider bus of three pairs (T1 to T3) that shifts by one pair in every
       zc_div2_x1.
     - lvs and logic of zc_prescaler against a CDL with separate Q2, Q4 and
       Q8, pending (``statement:cell:zc_prescaler``), and the merged-taps
       fault, pending (``statement:fault:merged_divider_taps``)
   * - 10
     - Array schematics composed from the same map as the layout cannot see a
       wrong join.
     - serious
     - Each array's schematic comes from a junction table written from the
       circuit, and every array that carries a signal gets a bench on its
       output level and swing.
     - Merged-taps fault on the div2-beside-div2 array and that array's bench,
       pending (``statement:fault:merged_divider_taps``,
       ``statement:arrays:all_pairs``)
   * - 11
     - A latch beside a latch was called master and slave, although both are
       transparent while CK is high.
     - minor
     - Master and slave exist only inside zc_dff_x1 and zc_div2_x1. The clock
       pair carries CK unchanged at every edge, and latch beside latch is a
       transparent chain.
     - ``signoff run signoff/arrays.toml``, bench latch_latch, which records
       the transparency in row latch_latch_follows
   * - 12
     - VBIAS had two drivers in bias beside bias and none in arrays without a
       bias slice.
     - minor
     - A row holds exactly one zc_bias. A bench deck adds one only when the
       array has none, and bias beside bias is judged by drc and lvs only.
     - ``signoff run signoff/arrays.toml``: drc and lvs of zc_bias beside
       every slice in both orders and of bias beside bias, and bench bias_div2,
       whose deck has no source on VBIAS, with fault dead_bias_startup

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 31 26

   * - no.
     - case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - 13
     - The clock crossing raises the tail V_BC past 0.40 V at V_RE = 0.66 V
       (3.135 V, -40 °C, hbt_wcs, res_wcs).
     - serious, held (0.446 V in the study)
     - Tail Nx=2 and a design window for V_RE of 0.56 to 0.64 V.
     - Spec row latch_crossing_vbc of ``signoff run signoff/zocal.toml``
       (bench latch_crossing on the extracted latch, both clock devices on,
       V_RE swept to 0.64 V, three temperatures at each corner), which gave
       0.382 V at ss and -40 °C. The HBT-limit row latch_hbt_vbc judges every
       device over whole clock cycles in the same run, and the schematic study
       is ``python studies/review_cases/run.py``
   * - 14
     - A load on prescaler output Q2 or Q4 also loads the next stage's clock,
       and no row sets that load.
     - serious, held (in the study a 0.5 mA follower swings 231 mV at tt and
       219 mV at ss into 50 fF at 20 GHz, against 250 mV)
     - Rule for zc_prescaler: a stated maximum load per tap, with the logic,
       swing, delay and toggle-rate rows run with all three taps at that load
       together. The follower study keeps 250 mV up to 25 fF at both corners.
     - Pending (``statement:cell:zc_prescaler``), and
       ``python studies/review_cases/run.py``
   * - 15
     - The track map left no usable L1 track for the outputs of zc_buf_x1 and
       zc_lsf_x1.
     - serious
     - The template's edge table lists every track group at each edge of every
       slice. zc_buf_x1 and zc_lsf_x1 drive T1 and break the incoming T1, and
       zc_and2_x1 takes B on T1.
     - lvs of each array against its junction table as cells are added,
       pending (``statement:arrays:all_pairs``)
   * - 16
     - Tails exceed V_CE 1.40 V while the bias starts.
     - serious, held (2.50 V peak in the study when VBIAS lags VCC)
     - Rule for zc_bias: V_RE must reach 0.56 V before VCC passes 2.45 V on a
       ramp to 3.465 V with hbt_bcs, or the tail collectors are clamped.
     - Rows ``bias_startup`` and ``row_startup_*`` of ``signoff run
       signoff/zocal.toml``, which apply the HBT limits to every cell of a
       row with the real zc_bias through a 100 ns ramp, and
       ``python studies/review_cases/run.py``

Review of the speed change
--------------------------

The plan's speed section added drive x2 and a divider bus that shifts in
every divider. Its review found the three cases below, which are numbered as
in the plan's own review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 31 26

   * - no.
     - case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - 17
     - Drive x2 breaks the tail's forward V_BC limit at the top of the V_RE
       window, because each x2 clock device carries 1 mA at the crossing.
     - serious
     - In x2 the clock pair and the followers that drive a clock input are
       Nx=2. The fallback is a row window of 0.56 to 0.60 V held by the bias
       reference.
     - HBT-limit bench with VBIAS at the window's top on zc_div2_x2 clocked by
       zc_buf_x2, pending (``statement:cell:zc_div2_x2``,
       ``statement:cell:zc_buf_x2``)
   * - 18
     - The track map let x2 dividers pass the bus straight through, so the
       row gave two taps instead of Q2, Q4 and Q8.
     - serious
     - The bus shifts in every zc_div2 slice of either drive.
     - lvs of zc_prescaler and of the div2_x2-beside-div2_x1 array and the
       merged-taps fault, pending (``statement:cell:zc_prescaler``,
       ``statement:fault:merged_divider_taps``)
   * - 19
     - A left-heavy row puts more than half its current on one end.
     - minor
     - The rail check takes each end's current from the row's own current
       distribution at ff and 125 °C.
     - The rail check on zc_prescaler with its measured per-slice currents,
       pending (``statement:cell:zc_prescaler``)

Review of the first landing
---------------------------

A review of the first landing (the template, the primitives and
zc_latch_x1) found cases 20 to 31, and the characterisation work that
followed found cases 32 to 36.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 31 26

   * - no.
     - case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - 20
     - The empty slice was judged in an analog configuration, whose lvs
       refuses a schematic with no device, and a 'tool:' row stood in.
     - minor
     - zc_slice_empty is a cell of ``signoff/zocal.toml``, where lvs matches
       its ports and catches a short between them. Bench slice_empty stands
       in for logic. The net trace is kept only for the VEE guard tracks.
     - lvs and bench slice_empty in ``signoff run signoff/zocal.toml``, and
       ``tests/test_nets.py``
   * - 21
     - The test of R_L/R_E divided a value by twice itself and could not
       fail.
     - minor
     - The test reads both resistors from the CDL and the drawn parameters.
     - ``tests/test_swing.py`` with a planted CDL that must fail
   * - 22
     - The swing check's rppd value was 0.4% above the kit's, because the
       r3_cmc model widens the body a second time.
     - minor
     - The formula follows the kit's subcircuit and model.
     - ``tests/test_swing.py``, which compares one rppd with an ngspice run at
       the three resistor corners within 0.05%
   * - 23
     - The swing check passed a negative tail current and swing, crashed on
       a tail of 0 and ignored the unit and netlist columns.
     - serious
     - Each of these is refused with a message and exit code 2, and a swing
       that is not positive fails.
     - ``tests/test_swing.py``
   * - 24
     - The template loader grid-checked only some lengths. A tap centre of
       1.003 µm built a GDS with 285 off-grid vertices, and a height of
       41.6 µm was accepted.
     - serious
     - Every length is checked against the 5 nm grid and the height against
       a whole number of 3.78 µm rows.
     - ``tests/test_template.py``, a case just past each length, and
       ``tests/test_rule_constants.py`` for the row height
   * - 25
     - A garbled or empty GDS, a TOML file that is not UTF-8 or an unset
       PDK_ROOT gave a traceback and exit 1, the code of a real failure.
     - minor
     - One line naming the input, and exit code 2.
     - ``tests/test_rails.py``, ``tests/test_nets.py``,
       ``tests/test_template.py``
   * - 26
     - The LEF step wrote a valid-looking LEF of an empty macro from an
       unreadable GDS.
     - serious
     - ``scripts/write_lef.tcl`` stops when the cell is missing or empty, and
       the Makefile refuses a LEF with no pin. Pins carry their directions.
     - ``tests/test_lef_step.py``
   * - 27
     - ``make`` ended on the arrays verdict alone, so a failing zocal run could
       end in SIGNOFF PASS.
     - serious
     - Both configurations always run, and their two verdicts are the last
       lines printed.
     - ``make`` and ``make test``
   * - 28
     - Variant names left out parameters, and a name already taken was reused
       with other parameters, so two variants could become one cell.
     - serious
     - Names are made from every parameter in one place, and a name taken
       with other parameters is refused.
     - ``tests/test_pcells.py``
   * - 29
     - Rule values and kit-cell offsets were written in as bare numbers.
     - minor
     - Rule values are read from the kit's tech file by rule name or named
       once, and the npn13G2 outline constants are compared with the kit cell.
     - ``tests/test_rule_constants.py``
   * - 30
     - Figures in the documents named no run.
     - minor
     - Each figure names its run, or was dropped.
     - ``studies/resistor_corners/run.py``, ``studies/follower_levels/run.py``
   * - 31
     - The crossing bench's clock followers carried 0.462 mA at ss and
       -40 °C, under the 0.5 mA floor, and were described as library cells.
     - serious
     - The fixture pull-downs are sized for at least 0.5 mA at every corner
       and are described as a fixture.
     - Spec row latch_crossing_follower (at least 0.514 mA) in
       ``signoff run signoff/zocal.toml``
   * - 32
     - A clock follower near 1.0 mA, inside the plan's 0.5 to 1.0 mA range,
       raises the tail's forward V_BC at the crossing to 0.413 V at ss and
       -40 °C.
     - serious, held
     - None yet. The clock follower's current window must be set before
       zc_buf_x1 is drawn, and the plan's floor of 0.5 mA at every corner
       already needs about 0.61 mA nominal.
     - Stretch row latch_crossing_vbc_1ma in ``signoff run
       signoff/zocal.toml``, which prints the miss, and case 39, which set
       the library's follower current
   * - 33
     - The fixed VBIAS source holds V_RE only at each corner's own
       temperature. At ff and 125 °C V_RE reaches 0.731 V (node xdut.ne in
       the waveforms of bench latch_hbt, ``signoff run signoff/zocal.toml``),
       so no sign-off row sees the hot tail V_CE at the window's bottom.
     - serious
     - zc_bias holds V_RE over temperature. Until it exists, the HBT benches
       hold V_RE at the window's edges with a replica tail (case 38), and
       ``make hbt-study`` sets 0.56 and 0.50 V at 3.465 V and 125 °C.
     - The HBT rows of ``signoff run signoff/zocal.toml`` at V_RE 0.56 and
       0.64 V, ``make hbt-study``, and the pending row
       ``statement:fixture:vbias_source``
   * - 34
     - The largest V_CE of the latch belongs to the clock device whose side
       is off (XQC2, 1.327 V at ss and -40 °C), not to the tail, and the
       headroom table does not describe it.
     - minor
     - None needed while it holds; the HBT-limit check judges every device.
     - Spec row latch_hbt_vce in ``signoff run signoff/zocal.toml``
   * - 35
     - The load pair accepted a 0.4 µm gap between the two units' GatPoly
       heads. The kit draws EXTBlock and pSD 0.18 µm past each head, so they
       lie 0.04 µm apart. The kit's ``run_drc.py`` with its extra rules, run
       once on a GDS of one such pair (w 1.2 µm, l 1.12 µm, pitch 2.38 µm)
       that is not kept in the project, reports EXTB.b and pSD.b.
     - serious
     - The least pitch is l + 2 (head + 0.18 µm) + EXTB.b, from the kit's
       rule value and its rppd and rsil heads.
     - ``tests/test_pcells.py`` with a pitch 5 nm under the least for each
       resistor, ``tests/test_rule_constants.py`` against the kit cells, and
       least-pitch points on the sweep sheet judged by drc in ``signoff run
       signoff/arrays.toml``
   * - 36
     - Characterised delays differed from signoff's re-simulation by up to
       1.7 ps (18%) in the arcs check of ``signoff run signoff/zocal.toml`` on
       commit 3b7def9. The output's starting level was read while the input
       edge was already under way, and a run that went on from the opposite
       edge had not reached the thermal state of its operating point.
     - minor
     - The starting level is read before the input edge begins, and each
       direction starts from the operating point of its own first state.
     - The arcs check of ``signoff run signoff/zocal.toml``, and
       ``tests/test_characterise.py`` with an output that moves during the
       input edge


Review of the second landing
----------------------------

The second landing added the emitter follower and end cap, redrew the latch
to the plan's two speed layout rules and drew zc_buf_x1, zc_dff_x1 and
zc_div2_x1 with every abutment array. The cases below were found while
that work was simulated and checked.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 31 26

   * - no.
     - case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - 37
     - The drawn latch divided only to 47.5 GHz at tt and 35 GHz at ss in the
       plan's speed study (extracted, ideal sine clock, 200 mV on Q). Q and
       Q_N ran on neighbouring tracks and lanes (4.12 fF between them), and
       the CK lane ran beside the D_N lane only (2.71 fF against 0.05 fF to
       D). ``studies/latch_divider/run.py`` on that layout, in a working copy
       of commit 7485cc0 whose output is not kept, gave 50 and 37.5 GHz on its
       2.5 GHz grid.
     - serious
     - The latch was redrawn on a shared latch core. Q runs above the upper
       HBT row and Q_N below it, and the clock lanes rise beside the middle
       tap column. Q to Q_N fell to 0.59 fF and CK to D and D_N to 0.085 and
       0.100 fF (``make coupling`` on commit 77222eb), and the divider reached
       65 GHz at tt and 47.5 GHz at ss (``studies/latch_divider/results.md``).
     - ``make coupling`` (``zocal/checks/coupling.py``, with
       ``tests/test_coupling.py`` just past 20% and 0.5 fF in both orders),
       and ``make divider-study`` at tt and ss
   * - 38
     - The HBT benches drove VBIAS from a fixed source per corner, so at the
       other temperatures of a row V_RE left its window (0.73 V at ff and
       125 °C, 0.47 V at ss and -40 °C). The zc_buf_x1 load then carried
       1.208 mA/µm, and the window's own edges were never run at those
       temperatures.
     - serious
     - The HBT benches take VBIAS from a replica tail whose V_RE an ideal
       amplifier holds at 0.56 and 0.64 V at every corner and temperature.
       At ff, 125 °C and 0.64 V the buffer load reads 1.078 mA/µm.
     - Rows ``*_hbt_*`` and ``*_rppd_density`` of ``signoff run
       signoff/zocal.toml``, each run at -40, 27 and 125 °C and at V_RE 0.56
       and 0.64 V
   * - 39
     - The plan let a clock follower carry 0.5 to 1.0 mA, but a 1.0 mA follower
       put the latch tail's forward V_BC at 0.413 V at the crossing (ss,
       -40 °C), and 0.5 mA at every corner needs about 0.61 mA nominal.
     - serious
     - The library's followers have a 3.2 kΩ pull-down (w 0.9 µm, l 10.95 µm)
       and carry 0.57 to 0.79 mA over every corner and temperature (sign-off
       run on a25f3ba). A latch
       clocked by zc_buf_x1 reaches 0.397 V at the crossing, 3 mV under the
       limit.
     - Rows ``buf_follower_current`` and ``buf_crossing_*`` of ``signoff run
       signoff/zocal.toml``
   * - 40
     - The two latch cores of the flip-flop and the divider made a slice
       wider than the tap strip PCell's 60 µm length limit.
     - minor
     - The limit is 160 µm, and a 160 µm strip is on the sweep sheet.
     - drc and lvs of ``zc_sweep`` in ``signoff run signoff/arrays.toml``,
       and ``tests/test_pcells.py`` 5 nm past the limit
   * - 41
     - zc_div2_x1 with each bus pair on neighbouring tracks inside the cell
       reached only 24.5 GHz at ss against the 30 GHz row, because the
       pairs' own coupling (11.9 fF for CK, 9.6 fF for TAP_IN) loads the
       buffer twice. These figures come from runs on a working copy of that
       layout whose output was not kept.
     - serious
     - Inside the cell CK and CK_N run on tracks 30 and 26, TAP_IN and
       TAP_IN_N on the outermost local tracks 44 and 5, and a VEE track
       lies between TAP_IN and the feedback. The coupling check passes in
       every item, and the divider reaches 31.5 GHz at ss and 43.5 GHz at
       tt.
     - Row ``div2_top_frequency`` of ``signoff run signoff/zocal.toml``,
       ``make div2-study`` and ``make coupling``
   * - 42
     - The HBT check found the tail of a device by following its emitter
       down, and stopped on an emitter follower, whose emitter reaches no
       tail.
     - minor
     - A device whose collector is on VCC is judged at every point against
       its own current.
     - ``tests/test_hbt.py`` with follower cases on both sides of 0.40 V
   * - 43
     - The coupling check does not judge the pass-through T tracks of the
       latch, which have no names in its extraction. Q couples 0.40 fF to
       T3_N against 0.12 fF for Q_N, and those tracks switch in a divider
       row.
     - minor
     - None yet. Both values lie under 0.5 fF.
     - Not covered. The arrays' lvs and benches see the joins but not the
       coupling.
   * - 44
     - Internal emitter nodes couple unevenly to a pair: in zc_dff_x1 the
       slave's data-pair emitter node couples 0.78 fF to Q and 0.32 fF to
       Q_N. The case tables list only clocks and pairs, so the check does not
       see it.
     - minor
     - None yet.
     - Not covered.
   * - 45
     - In zc_buf_x1 each follower's base lane climbed beside its own emitter
       lane, so the load node NO coupled 0.73 fF to Y against 0.14 fF to Y_N
       (NO_N 0.61 fF to Y_N), which misses the second layout rule. Moving
       the base lanes out to 1.92 µm alone left 0.61 and 0.53 fF.
     - minor
     - The emitter of each follower leaves on the far side of the device and
       the base lanes sit 1.92 µm on the near side, 3.84 µm apart. NO
       couples 0.40 fF to Y and NO_N 0.42 fF to Y_N, under the 0.5 fF floor.
     - ``make coupling``, and ``tests/test_buf_layout.py``, which fails on
       the old lane spacing
   * - 46
     - The kit's PCell library writes its preprocessed modules under fixed
       names in the temp folder and deletes them. Two builds that load it at
       the same moment race, and a fault build of ``.ci/run`` on commit
       1fb54e8 stopped on the missing ``SVaricap_code_pre.py``.
     - serious
     - Each load of the kit's library gets a private temp folder.
     - ``tests/test_pdk.py`` loads the kit in six processes at once, which
       fails without the private folder

Review of the bias reference candidate
--------------------------------------

The first candidate for zc_bias is a shunt reference. A delta-V_BE core
draws its current through the upper resistor of a V_BE multiplier, whose
transistor shunts VBIAS, and the whole is fed from VCC through one resistor.
The second keeps the core and the multiplier and feeds them from an hv PMOS
mirror whose input current is set by VBIAS. Both were run on schematic with
a full prescaler row's tail bases as load (``make bias-study``,
``studies/bias_reference/results.md``), before any layout.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 31 26

   * - no.
     - case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - 47
     - V_RE holds 0.5746 to 0.6216 V over tt, ss and ff, -40 to 125 °C and
       3.135 to 3.465 V, but reads 0.5284 V when VCC passes 2.45 V on a
       1 µs ramp at ff and 125 °C, against the start-up rule of 0.56 V. The
       shunt current falls to 0.12 to 0.23 mA at 2.45 V, and the multiplier
       passes its V_BE change on to VBIAS. The row's base current is under
       0.04 mA there, so the load is not the cause.
     - serious
     - The second candidate feeds the reference from the PMOS mirror. On
       schematic it holds 0.5826 to 0.6070 V over the same points and reads
       0.5673 V (1 µs ramp) and 0.5695 V (100 ns ramp) when VCC passes
       2.45 V. It is not drawn yet.
     - ``make bias-study``, and the start-up spec row once zc_bias is drawn,
       pending (``statement:spec:bias_reference``)
   * - 48
     - The same candidate starts from zero on the ramp with no start-up
       device, because its only feed is a resistor from VCC. A start-up
       device added to it would have no work to do, and the dead-start-up
       fault could not be caught by the start-up row.
     - serious
     - The mirror of the second candidate can rest at zero current. Its
       start-up device XQSU pulls the mirror on until VBIAS is up, and with
       XQSU removed V_RE stays at 0 V through the 1 µs ramp.
     - The ramp run without XQSU in ``make bias-study``, and fault
       dead_bias_startup on the drawn cell in ``signoff/arrays.toml``
   * - 49
     - ihp-gdsfactory installs a ``cni`` package of its own with an
       ``__init__.py``. The kit's ``cni`` folder has none, so once the
       package was installed the kit's PCell loader imported the package's
       copy, although the kit's path stands first on ``sys.path``.
     - serious
     - The kit's ``cni`` folder is bound by name before the kit's PCells
       load, and a load fails when another ``cni`` was imported first.
     - ``tests/test_pdk.py``, whose two tests fail without the binding
   * - 50
     - During a supply ramp every stacked tail saturates at low VCC, so the
       forward V_BC limit, which is the model's valid range in operation,
       cannot hold throughout a ramp for any cell with a tail.
     - minor
     - The row start-up row binds V_CE, reverse V_CB, reverse V_EB and I_C
       throughout the ramp, and forward V_BC once VCC has reached 3.135 V.
       The ramp's worst forward V_BC is printed without a bound.
     - Row start-up bench ``benches/row_startup.sp``

Review of the divider's clock edges
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 31 26

   * - no.
     - case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - 56
     - zc_div2_x1 changes Q twice (tt) or three times (ss) a period on the
       200 ps CK edges that the Liberty allowed (``signoff sim`` of
       div2_slow_clock on e51336f).
     - minor
     - Each input's max_transition is the tables' slowest edge.
     - Row div2_slow_clock, ``tests/test_liberty_sta.py``
