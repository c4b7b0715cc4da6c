Design review
=============

The plan went through a design review before any design work, in
independent passes that were each given only the statement of work and the
plan. The passes worked concrete cases in ngspice with the kit's models and
reported only faults that they could show with a failing case. Findings 9 to
12 came from one further pass over the interfaces after the track map was
added. The figures of findings 1 to 12 come from decks with ideal or kit
resistors and no layout parasitics, so every fix must be shown again on
extracted netlists by the test in its row. A second review read only the plan
and the specification and simulated nothing. Its cases 13, 14 and 16 were
simulated at schematic level by ``python studies/review_cases/run.py``. A test
marked pending is not built yet and is listed under its key in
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
     - HBT-limit bench on zc_buf_x1 and zc_and2_x1 at every corner and
       temperature, pending (``zocal:spec:latch_hbt_*``, ``statement:check:hbt_limits``,
       ``statement:cell:zc_buf_x1``, ``statement:cell:zc_and2_x1``)
   * - 2
     - The lower bound on V_RE used V_BE at 1 mA typical for every level. At
       3.465 V, 125 °C and hbt_bcs with the follower at 0.5 mA, the tail V_CE
       reached 1.43 to 1.44 V at V_RE = 0.50 V.
     - serious
     - Bounds derived per corner with each device at its own current, giving
       a V_RE window of 0.56 to 0.66 V. Followers that drive a lower pair are
       Nx=1 and carry at least 0.5 mA.
     - HBT-limit bench on zc_latch_x1 with VBIAS forced to the window's lower
       edge, and to 0.50 V where it must fail, pending
       (``zocal:spec:latch_hbt_*``, ``statement:check:hbt_limits``)
   * - 3
     - The V_RE, swing and tail-current windows contradicted each other,
       because R_L/R_E drifted from 0.487 to 0.513 over the resistor corners.
     - serious
     - R_E is two load units in series, so R_L/R_E is exactly 0.5. The windows
       were set again with their reasons.
     - Swing, V_RE and tail-current spec rows of zc_latch_x1 (bench latch_dc
       in ``signoff run signoff/zocal.toml``), and the swing-against-I·R check
       ``python -m zocal.checks.swing``, whose unit tests compute R_L/R_E at
       the three resistor corners (``tests/test_swing.py``)
   * - 4
     - The rail rating summed the layers' limits, but current divides by
       conductance. Metal1 took up to 29% of 10 mA, 1.44 mA/µm against
       1 mA/µm.
     - serious
     - Metal1 2.0 µm with Metal2 to Metal5 at 3.0 µm each, so Metal1 takes at
       most 17% (0.84 mA/µm).
     - ``tests/test_rails.py``
   * - 5
     - Resistors were sized for nominal current. Loads and R_E at 0.9 µm per mA
       carried 1.22 mA/µm at ff, and pull-downs reached 1.44 mA/µm at 3.465 V
       and 125 °C.
     - serious
     - Loads and R_E at least 1.1 µm wide per nominal mA, pull-downs sized for
       1.25 times nominal. The datasheet states that nothing rates rppd at
       125 °C.
     - Current-density check on every rppd at ff, -40 and 125 °C, pending
       (``statement:check:current_density``)
   * - 6
     - A fixture zc_bias on the same VBIAS as the zc_bias under test hid a dead
       start-up.
     - serious
     - The fixture reference serves only cells without their own bias. zc_bias
       is judged with VBIAS as its output under a full row's tail bases, and
       zc_prescaler has no VBIAS pin.
     - Dead-start-up fault caught by the start-up spec row, pending
       (``statement:fault:dead_bias_startup``, ``statement:cell:zc_bias``)
   * - 7
     - The swapped-AND fault escaped the row named for it. The saturated lower
       device passes only 5.7% of the tail to its collector (forward V_BC
       1.04 V), which the old V_BC exemption allowed.
     - minor
     - The V_BC limit applies to every device whose emitter carries more than
       10% of its tail. The fault has entries on logic and on the tail V_CE
       row.
     - Both fault entries and a unit test of the HBT-limit check with this
       case, pending (``statement:fault:swapped_and_inputs``,
       ``zocal:spec:latch_hbt_*``, ``statement:check:hbt_limits``)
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
     - Dead-start-up fault run on the bias-beside-div2 array's bench, pending
       (``statement:fault:dead_bias_startup``)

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
       0.378 V at ss and -40 °C. The HBT-limit rows over whole clock cycles
       are pending (``zocal:spec:latch_hbt_*``), and the schematic study is
       ``python studies/review_cases/run.py``
   * - 14
     - A load on prescaler output Q2 or Q4 also loads the next stage's clock,
       and no row sets that load.
     - serious, held (a 0.5 mA follower swings 231 mV at tt and 219 mV at
       ss into 50 fF at 20 GHz, against 250 mV)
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
     - Start-up spec row, which applies the HBT limits to every cell during a
       supply ramp with the real zc_bias, pending
       (``statement:spec:startup_hbt_limits``), and
       ``python studies/review_cases/run.py``
