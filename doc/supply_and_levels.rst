Supply and signal levels
========================

The library runs from one supply. VCC is 3.3 V and VEE is 0 V, which is also
the substrate. Every cell is judged at the three corners below.

.. list-table::
   :header-rows: 1

   * - corner
     - VCC (V)
     - temperature (°C)
     - cornerHBT
     - cornerRES
     - used for
   * - tt
     - 3.300
     - 27
     - hbt_typ
     - res_typ
     - typical figures, datasheet
   * - ss
     - 3.135
     - 125
     - hbt_wcs
     - res_wcs
     - slow figures, datasheet
   * - ff
     - 3.465
     - -40
     - hbt_bcs
     - res_bcs
     - breakdown, hold, bias start-up

Level classes
-------------

The swing S is the single-ended difference between the high and the low level
of one wire, so the differential peak-to-peak swing is 2S. Every signal pin
belongs to one of two level classes, and the class is part of the cell's
interface and is printed in its datasheet.

.. list-table::
   :header-rows: 1

   * - class
     - high
     - low
     - driven by
     - used for
   * - L0 (collector)
     - VCC
     - VCC - S
     - a load resistor pair
     - data inputs and outputs, upper pair of a two-level cell
   * - L1 (follower)
     - VCC - V_BE
     - VCC - V_BE - S
     - an emitter follower
     - clock inputs, lower pair of a two-level cell, block inputs and outputs

Swing and tail current
----------------------

The nominal swing is 300 mV, set by a tail current of 1.0 mA into a 300 Ω rppd
load at drive x1. Drive x2 doubles the current and the HBT multiplier and
halves the load. The tail current is V_RE divided by the emitter resistor R_E,
and R_E is drawn as two copies of the load unit in series (same width, length
and orientation). R_L/R_E is then exactly 0.5 at every corner, and the swing is
V_RE/2 times the pair's alpha. The bias reference holds V_RE rather than a
current, so the tail current follows 1/R of rppd on purpose while the swing
does not.

.. list-table::
   :header-rows: 1

   * - quantity
     - design value
     - window at every corner and temperature
   * - V_RE, specification
     - 0.60 V
     - 0.56 to 0.66 V
   * - V_RE, design window and the project's spec rows
     - 0.60 V
     - 0.56 to 0.64 V
   * - swing S
     - 300 mV
     - 250 to 350 mV
   * - tail current, x1
     - 1.0 mA
     - 0.85 to 1.20 mA

The tail-current window is wide because R_E moves from 0.916 to 1.084 times
its value at res_typ and 27 °C over the three resistor corners at -40, 27 and
125 °C. Over the design window of V_RE the tail current then spans 0.865 to
1.170 mA, and V_RE/2 spans 280 to 320 mV before the pair's alpha. These figures
are printed by ``PYTHONPATH=. .venv/bin/python studies/resistor_corners/run.py``
from the rppd formula of the swing check, which matches the kit's model in
ngspice within 0.05%. On the extracted latch with V_RE near 0.60 V, the row
latch_swing of ``signoff run signoff/zocal.toml`` measures 292.8 to 298.6 mV.

Loads and R_E are at least 1.1 µm wide per nominal mA, because the tail current
may reach the 1.20 mA top of its window and rppd is rated 1.2 mA/µm. The
narrower design window for V_RE comes from the clock crossing described below.

Headroom per stacked level
--------------------------

Every cell with a tail source has two levels above it. The upper level is
either a logic pair driven at L0 or, in a cell with no upper logic, a
common-base pair whose bases are tied to VCC. An HBT driven at L1 never has its
collector on a load, because it would then see 2 V_BE (up to 1.84 V). The tail
of an x1 cell is an npn13G2 with Nx=2 and R_E in its emitter.

.. list-table::
   :header-rows: 1

   * - level
     - node
     - voltage
     - V_CE across the level
   * - load
     - upper collectors
     - VCC to VCC - S
     -
   * - upper pair (L0 inputs, or bases on VCC)
     - upper emitters
     - VCC - V_BE
     - V_BE - S (on side) to V_BE (off side)
   * - lower pair (L1 inputs)
     - lower emitters
     - VCC - V_BE(follower) - V_BE
     - V_BE
   * - tail source
     - tail emitter
     - V_RE
     - VCC - V_BE(follower) - V_BE - V_RE

The lower bound on V_RE comes from breakdown. The tail V_CE is largest at
3.465 V and 125 °C with hbt_bcs and the clock follower at its lowest current
(0.5 mA, V_BE 0.745 V), where the lower emitters sit at 1.94 V. Keeping the
tail V_CE at or below 1.40 V there needs V_RE of at least 0.54 V, and the
window starts at 0.56 V to keep 20 mV of margin. The upper bound comes from
saturation of the tail at 3.135 V and -40 °C with hbt_wcs. Each case is taken
with that corner's own models, every device at its own current and
self-heating on. The figures in this paragraph come from the design
review's own decks, with ideal or kit resistors and no layout parasitics.
``make hbt-study`` repeats the breakdown case on the extracted latch at
3.465 V, 125 °C and hbt_bcs, with bench clock followers of about 0.6 mA. It
gives a tail V_CE of 1.358 V with V_RE at 0.56 V and 1.424 V with V_RE at
0.50 V, which the HBT-limit check flags.

Over whole clock cycles the largest V_CE in the latch belongs to the clock
device whose side is off, not to the tail. Its collector floats up towards
the upper emitters while it carries no current. Bench latch_hbt of
``signoff run signoff/zocal.toml`` judges every device. XQC2 sets the
latch_hbt_vce row at eight of its nine corner and temperature points, and the
tail sets it at ff and 125 °C.

HBT limits
----------

Every HBT of every cell must stay inside the limits below at every corner and
at -40, 27 and 125 °C at each corner supply. The limits hold over whole clock
cycles, the clock crossing included, and during a supply ramp with the real
zc_bias.

.. list-table::
   :header-rows: 1

   * - quantity
     - limit
     - source
   * - V_CE
     - at most 1.40 V
     - BVCEO, SG13G2 Process Specification, section 3.1, minimum column
   * - V_CB (reverse)
     - at most 3.80 V
     - BVCBO, SG13G2 Process Specification, section 3.1, minimum column
   * - V_EB (reverse)
     - at most 1.00 V
     - BVEBO, SG13G2 Process Specification, section 3.1, minimum column
   * - V_BC (forward)
     - at most 0.40 V for a device whose emitter carries more than 10% of its
       tail current
     - valid range in the header of the kit's HBT model file (V_CE from 0.4 V)
   * - I_C
     - at most 3.5 mA per emitter (Nx=1), scaled by Nx
     - ICMAX, SG13G2 Process Specification, section 3.1

Emitter followers
-----------------

An emitter follower is pulled down by an rppd resistor, never by an HBT,
because an HBT there would see about 2.4 V between collector and emitter. The
follower's own V_CE is V_BE + S. Followers carry 0.5 to 1.0 mA nominal, and
their pull-downs are sized for 1.25 times nominal because the current at ff is
up to 1.22 times its value at tt and 27 °C. A follower that drives a lower pair
is Nx=1 and carries at least 0.5 mA at every corner, because a lower follower
V_BE raises the tail V_CE.

These figures come from ``PYTHONPATH=. .venv/bin/python
studies/follower_levels/run.py``, which sizes the rppd pull-down (1.2 µm wide)
of one Nx=1 follower for its nominal current at tt, 27 °C and the low input
level, and runs it at every corner at -40, 27 and 125 °C. At -40 °C a follower
of 1.0 mA nominal reaches a V_CE of 1.229 V with S at 300 mV, and 1.278 V with
S at the 350 mV top of the swing row. A follower of 0.5 mA nominal carries
0.411 mA at ss and -40 °C, and one of 1.0 mA nominal carries 0.822 mA there, so
the 0.5 mA floor needs a nominal current of about 0.61 mA.

The library's followers use a 3.2 kΩ pull-down (w 0.9 µm, l 10.95 µm), which
carries about 0.67 mA at tt and 0.570 to 0.793 mA over every corner at -40, 27
and 125 °C (rows ``buf_follower_current`` and ``div2_follower_current`` of
``signoff run signoff/zocal.toml`` on commit f6b9be5). A 1.0 mA follower is
not used, because it put the tail's forward V_BC of the lower pair that it
clocks at 0.413 V at the crossing (ss, -40 °C).

Clock crossing and start-up
---------------------------

Two cases of the design review were simulated on zc_latch_x1 at schematic
level, with no layout parasitics, by ``python studies/review_cases/run.py``.
The latch is taken unchanged from its CDL netlist and is driven by two clock
followers (Nx=1, rppd pull-down sized for 0.5 mA at the low clock level).
Ideal sources drive VCC, D, the follower bases and VBIAS, Q is unloaded, and
self-heating is on. VBIAS is found by a DC sweep for the wanted V_RE with CK
high and then held. Only the tail multiplier is changed between runs.

.. list-table::
   :header-rows: 1

   * - case
     - conditions
     - V_RE (V)
     - tail Nx
     - result
     - limit
   * - clock crossing, 10 GHz
     - 3.135 V, -40 °C, hbt_wcs, res_wcs
     - 0.66
     - 1
     - V_BC 0.446 V
     - 0.40 V
   * - clock crossing, 10 GHz
     - 3.135 V, -40 °C, hbt_wcs, res_wcs
     - 0.66
     - 2
     - V_BC 0.411 V
     - 0.40 V
   * - clock crossing, 10 GHz
     - 3.135 V, -40 °C, hbt_wcs, res_wcs
     - 0.60
     - 2
     - V_BC 0.342 V
     - 0.40 V
   * - CK high
     - 3.465 V, 125 °C, hbt_bcs, res_bcs
     - 0.56
     - 1, 2, 4
     - V_CE 1.367 V
     - 1.40 V
   * - start-up, VBIAS ramps after VCC
     - 3.465 V, 125 °C, hbt_bcs, res_bcs
     - 0.60 at the end
     - 1
     - V_CE 2.502 V peak
     - 1.40 V
   * - start-up, VBIAS ramps after VCC
     - 3.465 V, 125 °C, hbt_bcs, res_bcs
     - 0.60 at the end
     - 2
     - V_CE 2.510 V peak
     - 1.40 V
   * - start-up, VBIAS ramps with VCC
     - 3.465 V, 125 °C, hbt_bcs, res_bcs
     - 0.60 at the end
     - 1
     - V_CE 1.360 V peak
     - 1.40 V

At the clock crossing the lower emitters drop by about S/2, and the tail V_BC
rises by about 0.11 V above its value with CK high. With Nx=1 it reaches
0.40 V at V_RE = 0.621 V, and with Nx=2 at 0.651 V. The tail is therefore drawn
at Nx=2, and the design window for V_RE narrows to 0.56 to 0.64 V. The
specification keeps its bounds of 0.56 to 0.66 V, and the project tightens its
own V_RE spec rows (latch_v_re for zc_latch_x1) to 0.64 V. On the extracted
latch with the Nx=2 tail, the row latch_crossing_vbc of
``signoff run signoff/zocal.toml`` measures 0.382 V at the crossing with V_RE
at 0.64 V (ss, -40 °C), against its limit of 0.40 V. That bench drives CK and
CK_N from two followers of its own (Nx=1, rppd pull-down 1.2 µm by 17 µm),
which are a bench fixture and not library cells. Their smallest collector
current, printed as follower_ma, is 0.514 mA at ss and -40 °C. The breakdown
side does not depend on the tail's Nx, because the tail V_CE there is set by
the clock level and the clock pair's V_BE.

During start-up, a tail whose bias lags the supply sees up to 2.5 V V_CE. With
VBIAS held at 0 V, the tail V_CE passes 1.40 V when VCC reaches 2.45 V and
stays above it until V_RE reaches 0.563 V. The tail then carries only
nanoamperes, but the V_CE limit has no current condition. No tail multiplier
helps. zc_bias must therefore bring V_RE up with the supply, so that V_RE
reaches 0.56 V before VCC passes 2.45 V, or the tail collectors must be
clamped.
