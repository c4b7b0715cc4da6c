<!-- written by python -m zocal.characterise.datasheet; change the generator or the run, not this page -->

# zc_buf_x1

CML buffer; Y follows A at L1.

## Pins

| pin | direction | level class | track, edge | capacitance at tt (fF) |
|---|---|---|---|---|
| A | input | L1 | clock, left and right | 22.19 |
| A_N | input | L1 | clock, left and right | 21.93 |
| Y | output | L1 | T1, right |  |
| Y_N | output | L1 | T1, right |  |
| VBIAS | input | bias | VBIAS, left and right |  |
| VCC | supply | 3.3 V | rail | |
| VEE | supply | 0 V, substrate | rail | |

Every signal input needs 20 to 80% transitions of at most 40 ps (the Liberty max_transition).

## Measured

| quantity | unit | tt (3.3 V, 27 °C, hbt_typ, res_typ) | ss (3.135 V, 125 °C, hbt_wcs, res_wcs) | ff (3.465 V, -40 °C, hbt_bcs, res_bcs) |
|---|---|---|---|---|
| single-ended swing of Y and Y_N | mV | 290.5 | 285.2 | 292.9 |
| tail current | mA | 1.001 | 0.9256 | 1.083 |
| A to Y delay, A/A_N crossing to Y/Y_N crossing, slower edge, A from a zc_buf_x1 driven by ideal 15 ps ramps, a buffer of the same kind as load | ps | 7.902 | 10.31 | 6.148 |
| supply current, static | mA | 2.431 | 2.151 | 2.764 |
| A to Y delay, Liberty at 10 ps and 10 fF, slower edge, single-ended from A at 50% to Y at 50% | ps | 7.487 | 9.244 | 6.128 |

## Source of the figures

The measured rows are the spec table of `signoff run signoff/zocal.toml` on commit 46b15fb, taken on the netlist that `signoff extract` writes. The static supply current is the Liberty cell_leakage_power divided by VCC, and the delay row reads the Liberty tables (`make lib`, `lib/zocal_*.lib`). This page was written by `python -m zocal.characterise.datasheet`.

Each Liberty delay arc is measured 400 ps after the step before it, from the operating point of its sequence's first state, with both wires of a pair ramped together. An edge after a long static hold is slower than the tables (self-heating, and drift of the off devices' nodes), and followers skew the two wires of a pair, so the cell then switches at the pair's crossing and not at either wire's 50% point.

Not measured here: mismatch, supply ramps, and any load other than the stated ones. The HBT limits are rows of the same sign-off run and are not repeated on this page.

The rppd current rating of the SG13G2 Process Specification (section 2.15) is given at 105 °C. Nothing rates rppd at 125 °C, where the ss corner runs.
