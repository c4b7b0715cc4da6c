# zc_latch_x1 tail headroom: clock crossing and start-up

These runs place zc_latch_x1, taken unchanged from its CDL netlist, behind two clock emitter followers (npn13G2 Nx=1, collector on VCC, each pulled down by an rppd 0.5 µm wide). Ideal sources drive VCC, D, D_N, the follower bases and VBIAS. Swing levels use S = 0.3 V. Q and Q_N are unloaded. Self-heating is on, as in the kit's npn13G2 subcircuit. For every point VBIAS comes from a DC sweep, taken where v(NE) equals the wanted V_RE with CK high, and is then held fixed. The tail multiplier is changed only in the deck copy, so R_E and the tail current stay as drawn. Tail V_BC is v(VBIAS) - v(NC) and tail V_CE is v(NC) - v(NE). All voltages are in volts, and a bold figure is beyond its limit (V_BC at most 0.40 V, V_CE at most 1.40 V, V_CE from 0.40 V for the model range).

The tables were produced from the repository root with

```
.venv/bin/python studies/review_cases/run.py
```

which writes each deck into its own folder under /tmp/review_cases_run, runs it there with `ngspice -b`, and stops with an error when a measurement is missing or not a number, or when V_RE misses its target by more than 2 mV. A full run takes about 10 s on two cores.

## Clock followers

Each pull-down length is sized at its corner so that the follower carries 0.5 mA at the low clock level, which is its lowest current.

| corner | pull-down l (µm) | follower I at low (mA) | follower V_BE (V) |
|---|---|---|---|
| cold_wcs | 6.697 | 0.499 | 0.907 |
| hot_bcs | 10.083 | 0.500 | 0.746 |

## Clock crossing at 3.135 V, -40 °C, hbt_wcs, res_wcs

"High" has the CK follower base at VCC and the CK_N base at VCC - S. "Crossing" has both bases at VCC - S/2. The 10 GHz run uses 20 ps clock edges and toggles D at 5 GHz inside the CK-low phase, so Q changes on every rising clock edge. Its maximum and minimum are taken over four cycles (200 to 600 ps). The delay is taken from the CK/CK_N crossing to the Q/Q_N crossing.

| V_RE (V) | tail Nx | VBIAS (V) | V_BC high | V_CE high | V_BC crossing | V_CE crossing | V_BC max, 10 GHz | V_CE min, 10 GHz | Q peak-to-peak, 10 GHz (V) | CK to Q, 10 GHz (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.56 | 1 | 1.496 | 0.209 | 0.726 | 0.324 | 0.612 | 0.328 | 0.607 | 0.340 | 5.5 |
| 0.56 | 2 | 1.464 | 0.178 | 0.726 | 0.293 | 0.612 | 0.297 | 0.607 | 0.351 | 5.4 |
| 0.56 | 4 | 1.441 | 0.155 | 0.726 | 0.270 | 0.612 | 0.274 | 0.606 | 0.377 | 5.3 |
| 0.60 | 1 | 1.540 | 0.258 | 0.682 | 0.371 | 0.570 | 0.375 | 0.565 | 0.360 | 5.4 |
| 0.60 | 2 | 1.507 | 0.224 | 0.682 | 0.338 | 0.569 | 0.342 | 0.564 | 0.371 | 5.4 |
| 0.60 | 4 | 1.483 | 0.201 | 0.682 | 0.314 | 0.569 | 0.319 | 0.564 | 0.398 | 5.2 |
| 0.66 | 1 | 1.606 | 0.329 | 0.617 | **0.441** | 0.506 | **0.446** | 0.501 | 0.391 | 5.3 |
| 0.66 | 2 | 1.571 | 0.294 | 0.617 | **0.406** | 0.506 | **0.411** | 0.500 | 0.402 | 5.3 |
| 0.66 | 4 | 1.546 | 0.269 | 0.617 | 0.381 | 0.505 | 0.386 | 0.500 | 0.428 | 5.2 |

The tail V_BC peaks at the clock crossing, where the lower emitters drop by about S/2. The 10 GHz maximum sits 4 to 5 mV above the static crossing value. Interpolating linearly between the 0.60 V and 0.66 V rows, V_BC reaches 0.40 V at V_RE = 0.621 V for Nx=1 and 0.651 V for Nx=2. Nx=4 stays below 0.40 V over the whole window (0.386 V at 0.66 V). Nx=2 lowers V_BC by 31 to 35 mV and Nx=4 by a further 23 to 25 mV. The tail V_CE never falls below 0.50 V, so the model's V_CE range holds at every point.

## Breakdown side at 3.465 V, 125 °C, hbt_bcs, res_bcs

The state is CK high, with V_RE = 0.56 V at the lower edge of the window. The CK follower carries 0.56 mA in this state because its pull-down is sized for 0.5 mA at the low level.

| V_RE (V) | tail Nx | VBIAS (V) | follower I (mA) | follower V_BE (V) | tail V_CE (V) | tail V_BC (V) |
|---|---|---|---|---|---|---|
| 0.56 | 1 | 1.339 | 0.562 | 0.753 | 1.367 | -0.588 |
| 0.56 | 2 | 1.305 | 0.562 | 0.753 | 1.367 | -0.622 |
| 0.56 | 4 | 1.275 | 0.562 | 0.753 | 1.367 | -0.652 |

The tail V_CE is set by the clock level and the clock pair's V_BE, so it does not depend on the tail's Nx.

## Start-up at 3.465 V, 125 °C, hbt_bcs, res_bcs

VCC ramps from 0 to 3.465 V in 1 µs. VBIAS then ramps from 0 to its value for V_RE = 0.60 V over the next microsecond and is held to 3 µs. Both follower bases, D and D_N are tied to VCC. The last row is a comparison run in which VBIAS ramps together with VCC over the first microsecond.

| VBIAS ramp | V_RE end (V) | tail Nx | tail V_CE max (V) | V_RE at the maximum (V) | time (µs) | tail V_CE above 1.40 V from VCC (V) | up to V_RE (V) | worst latch HBT V_CE (V) | next latch HBT V_CE (V) | follower V_CE max (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| after VCC | 0.600 | 1 | **2.502** | 2.33e-06 to 3.4e-06 | 1.200 to 1.224 | 2.454 | 0.563 | **2.502** (XQT) | 0.862 (XQC1) | 0.753 |
| after VCC | 0.600 | 2 | **2.510** | 4.46e-06 to 6.05e-06 | 1.205 to 1.225 | 2.478 | 0.562 | **2.510** (XQT) | 0.866 (XQC1) | 0.753 |
| after VCC | 0.600 | 4 | **2.517** | 8.63e-06 to 1.12e-05 | 1.208 to 1.226 | 2.499 | 0.562 | **2.517** (XQT) | 0.871 (XQC1) | 0.753 |
| with VCC | 0.600 | 1 | 1.360 | 0.599 to 0.6 | 1.000 to 3.000 | never | none | 1.360 (XQT) | 0.784 (XQC1) | 0.753 |

With VBIAS held at 0 V the tail is off, and NC rides one small V_BE below the follower emitters. The tail V_CE passes 1.40 V when VCC reaches 2.45 V and peaks at 2.50 V about 0.2 µs into the VBIAS ramp. At that time V_RE is only a few microvolts, so the tail carries a few nanoamperes. The tail V_CE stays above 1.40 V until V_RE reaches 0.563 V, which is higher than the 0.56 V that suffices on the breakdown side, because in this state both clock devices are on and share the tail current. The tail's Nx does not change this, and every other HBT of the latch stays at or below 0.87 V. When VBIAS rises together with VCC, the tail V_CE never exceeds its final 1.360 V.

## Remedies

The crossing limit is met by either of two changes. The first keeps the tail at Nx=1 and narrows the V_RE window to 0.56 to 0.62 V, which leaves the bias reference a window 60 mV wide instead of 100 mV. The second keeps the window of 0.56 to 0.66 V and draws the tail at Nx=4, with 14 mV of margin at the upper edge. Nx=4 lowers VBIAS by 55 to 64 mV, so a bias reference that sets VBIAS through a replica of the tail must scale that replica too. It also raises the Q peak-to-peak at 10 GHz (0.360 to 0.398 V at V_RE = 0.60 V, unloaded) and takes four times the tail emitter area, while the clock-to-Q delay and the breakdown-side V_CE stay the same.

Neither change helps start-up. In these runs the tail V_CE stays at or below 1.40 V only when VBIAS rises with VCC. With VBIAS at 0 V it crosses 1.40 V at VCC = 2.45 V, so the bias must be up before the supply gets there. The tail carries only nanoamperes at the peak and its base is held by VBIAS, but the V_CE row has no current condition, so start-up with VBIAS following the supply fails it.

## Load on a divider output at 20 GHz

A prescaler output such as Q2 is the emitter of the follower that also clocks the next stage, so a load on the output slows that clock. The divider is not drawn yet, so these runs take only the driver. It is one clock follower as above (npn13G2 Nx=1, rppd pull-down 0.5 µm wide, sized at each corner for 0.5 mA at the low level), whose base is switched by an ideal source between VCC and VCC - S as a 20 GHz square wave with 10 ps edges, the Q2 rate for a 40 GHz input. The emitter drives a capacitor C_load to VEE and the CK pin of one zc_latch_x1, whose tail is as drawn and whose VBIAS is set for V_RE = 0.60 V. CK_N is driven by the complementary follower without C_load. A zc_div2_x1 stage puts two clock bases on this wire, so the second one and the wire itself are left out. The same command as above runs them. Swing and 10-90% fall time are taken over the last three of eight periods (250 to 400 ps), and the fall time is the largest of the three falls. The corners are tt (3.3 V, 27 °C, hbt_typ, res_typ) and ss (3.135 V, 125 °C, hbt_wcs, res_wcs). A bold swing is below the 250 mV lower limit of the swing row.

| corner | pull-down l (µm) | C_load (fF) | emitter swing (mV) | fall 10-90% (ps) | mean fall slew 10-90% (mV/ps) |
|---|---|---|---|---|---|
| tt | 8.210 | 0 | 303 | 8.8 | 27.4 |
| tt | 8.210 | 10 | 298 | 10.4 | 22.9 |
| tt | 8.210 | 25 | 290 | 15.5 | 15.0 |
| tt | 8.210 | 50 | **231** | 19.9 | 9.3 |
| ss | 6.991 | 0 | 301 | 9.3 | 25.9 |
| ss | 6.991 | 10 | 297 | 11.6 | 20.5 |
| ss | 6.991 | 25 | 282 | 16.3 | 13.8 |
| ss | 6.991 | 50 | **219** | 19.6 | 8.9 |

| corner | C_load with swing from 250 mV (fF) |
|---|---|
| tt | 0, 10, 25 |
| ss | 0, 10, 25 |

Up to 25 fF the swing stays at 282 mV or more at both corners. At 50 fF the emitter no longer completes its fall within half a period and the swing drops to 231 mV at tt and 219 mV at ss, below the swing row. The clock keeps about three quarters of its swing, but a 50 fF load on Q2 does fail the row, and no row limits that load yet. Linear interpolation between the 25 and 50 fF rows puts the 250 mV point near 42 fF at tt and 38 fF at ss. The slew-limited hand estimate for 50 fF is 0.5 mA / 50 fF = 10 mV/ps, which gives 30 ps for a 300 mV fall against a 25 ps half period. The 50 fF runs fall at 9.3 mV/ps (tt) and 8.9 mV/ps (ss) between their 10% and 90% points, 7% and 11% below the estimate.
