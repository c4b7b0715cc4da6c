<!-- written by python -m zocal.characterise.datasheet; change the generator or the run, not this page -->

# zc_div2_x1

divide-by-2; Q toggles on every rising edge of CK.

## Pins

| pin | direction | level class | track, edge | capacitance at tt (fF) |
|---|---|---|---|---|
| CK | input | L1 | T1, left and T2, right | 31.02 |
| CK_N | input | L1 | T1, left and T2, right | 29.92 |
| Q | output | L1 | T1, right |  |
| Q_N | output | L1 | T1, right |  |
| TAP_IN | input | L1 | T2, left and T3, right | 13.65 |
| TAP_IN_N | input | L1 | T2, left and T3, right | 12.54 |
| VBIAS | input | bias | VBIAS, left and right |  |
| VCC | supply | 3.3 V | rail | |
| VEE | supply | 0 V, substrate | rail | |

Every signal input needs 20 to 80% transitions of at most 40 ps (the Liberty max_transition).

## Measured

| quantity | unit | tt (3.3 V, 27 °C, hbt_typ, res_typ) | ss (3.135 V, 125 °C, hbt_wcs, res_wcs) | ff (3.465 V, -40 °C, hbt_bcs, res_bcs) |
|---|---|---|---|---|
| single-ended swing of Q and Q_N | mV | 289.6 | 282.1 | 292.8 |
| single-ended swing of the slave outputs S and S_N | mV | 296.7 | 291.2 | 298.5 |
| tail current, each latch | mA | 1.001 | 0.9256 | 1.083 |
| CK to Q delay, CK/CK_N crossing to Q/Q_N crossing, slower edge, CK from an ideal source of 15 ps ramps at 2.5 GHz, a second divider as load | ps | 14.38 | 18.5 | 11.46 |
| top input frequency, Q swing at least 200 mV, a sine of 300 mV peak-to-peak on each wire into zc_buf_x1 | GHz | 43.5 | 31.5 | not run |
| most changes of Q per CK period, linear CK edges from 5 ps to the max_transition through 50 Ω at 1 GHz | count | 1 | 1 | 1 |
| lowest trial frequency from which every trial divides, a 300 mV peak-to-peak differential sine through 50 Ω into zc_buf_x1 | GHz | 0.8 | 1.2 | 0.5 |
| supply current, static | mA | 3.43 | 3.071 | 3.846 |
| CK to Q delay, Liberty at 10 ps and 10 fF, slower edge, single-ended from CK at 50% to Q at 50% | ps | 12.36 | 16.48 | 9.64 |

## Source of the figures

The measured rows are the spec table of `signoff run signoff/zocal.toml` on commit 46b15fb, taken on the netlist that `signoff extract` writes. The static supply current is the Liberty cell_leakage_power divided by VCC, and the delay row reads the Liberty tables (`make lib`, `lib/zocal_*.lib`). This page was written by `python -m zocal.characterise.datasheet`.

Each Liberty delay arc is measured 400 ps after the step before it, from the operating point of its sequence's first state, with both wires of a pair ramped together. An edge after a long static hold is slower than the tables (self-heating, and drift of the off devices' nodes), and followers skew the two wires of a pair, so the cell then switches at the pair's crossing and not at either wire's 50% point.

Not measured here: mismatch, supply ramps, and any load other than the stated ones. The HBT limits are rows of the same sign-off run and are not repeated on this page.

The rppd current rating of the SG13G2 Process Specification (section 2.15) is given at 105 °C. Nothing rates rppd at 125 °C, where the ss corner runs.
