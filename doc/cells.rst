Cells
=====

Every cell is a slice of the template in ``tech/slice.toml``. Every data pin is
a differential pair (D with D_N and so on), every cell has VCC, VEE and VBIAS
except where stated, and the tail sources of a row share the VBIAS track. The
edge table in the template gives the track of every pin at both edges of every
slice.

.. list-table::
   :header-rows: 1
   :widths: 18 34 16 16 16

   * - cell
     - function
     - inputs (class)
     - outputs (class)
     - state
   * - zc_latch_x1
     - D latch, transparent while CK is high
     - D (L0), CK (L1)
     - Q (L0)
     - drawn and characterised, with Liberty, Verilog and a datasheet
       (``doc/datasheets/zc_latch_x1.md``)
   * - zc_slice_empty
     - rails, taps and every track passed through
     - none
     - none
     - drawn, drc and lvs clean, judged by a bench in place of logic
   * - zc_dff_x1
     - master-slave flip-flop, rising edge
     - D (L0), CK (L1)
     - Q (L0)
     - not drawn
   * - zc_div2_x1
     - divide-by-2, flip-flop with Q_N fed to D
     - CK on T1 (L1)
     - Q on T1 (L1)
     - not drawn
   * - zc_buf_x1
     - CML buffer with a common-base pair and follower outputs
     - A on the clock pair (L1)
     - Y on T1 (L1)
     - not drawn
   * - zc_bias
     - bias reference with start-up
     - none
     - VBIAS
     - not drawn
   * - zc_and2_x1
     - two-level series-gated AND
     - A on the data pair (L0), B on T1 (L1)
     - Y on the data pair (L0)
     - not drawn
   * - zc_lsf_x1
     - level-shift follower, L0 to L1
     - A on the data pair (L0)
     - Y on T1 (L1)
     - not drawn
   * - zc_prescaler
     - zc_bias, input buffer, three zc_div2_x1 stages and end caps
     - CK (L1)
     - Q2, Q4, Q8 (L1)
     - not drawn

The open items of each cell are listed in ``signoff/pending``.

Rules for cells not yet drawn
-----------------------------

A slice that drives a track breaks the incoming wire of that track inside
itself. zc_buf_x1 and zc_lsf_x1 drive T1, so their left T1 ends inside them,
and zc_div2_x1 shifts the divider bus by one pair.

zc_bias must bring V_RE above 0.56 V before VCC passes 2.45 V on a ramp to
3.465 V at 125 °C with hbt_bcs, or the tail collectors of the row must be
clamped. A tail whose bias lags the supply reached 2.50 V V_CE in the
start-up study (``python studies/review_cases/run.py``), against the 1.40 V
limit. Its start-up row applies the HBT limits to every cell of a row
throughout the fastest stated supply ramp, with no second reference on VBIAS.

zc_prescaler states a maximum load for each of its outputs Q2, Q4 and Q8.
Q2 and Q4 also clock the next stage, so its logic, swing, delay and
toggle-rate rows run with all three outputs at that load together. Isolating
followers are added if those rows fail. At 20 GHz on Q2, a follower of
0.5 mA kept a swing of 250 mV or more into 25 fF and fell to 231 mV (tt) and
219 mV (ss) into 50 fF in the schematic study, with one latch clock input as
the next stage.
