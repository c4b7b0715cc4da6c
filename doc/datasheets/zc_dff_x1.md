<!-- written by python -m zocal.characterise.datasheet; change the generator or the run, not this page -->

# zc_dff_x1

master-slave flip-flop; Q takes D on the rising edge of CK.

## Pins

| pin | direction | level class | track, edge | capacitance at tt (fF) |
|---|---|---|---|---|
| D | input | L0 | data, left | 8.695 |
| D_N | input | L0 | data, left | 9.312 |
| CK | input | L1 | clock, left and right | 38.21 |
| CK_N | input | L1 | clock, left and right | 36.96 |
| Q | output | L0 | data, right |  |
| Q_N | output | L0 | data, right |  |
| VBIAS | input | bias | VBIAS, left and right |  |
| VCC | supply | 3.3 V | rail | |
| VEE | supply | 0 V, substrate | rail | |

Every signal input needs 20 to 80% transitions of at most 40 ps (the Liberty max_transition).

## Measured

| quantity | unit | tt (3.3 V, 27 °C, hbt_typ, res_typ) | ss (3.135 V, 125 °C, hbt_wcs, res_wcs) | ff (3.465 V, -40 °C, hbt_bcs, res_bcs) |
|---|---|---|---|---|
| single-ended swing of Q and Q_N | mV | 297.7 | 294.2 | 298.8 |
| tail current, each latch | mA | 1.001 | 0.9256 | 1.083 |
| CK to Q delay, CK/CK_N crossing to Q/Q_N crossing, slower edge, CK at 2.5 GHz through npn13G2 followers with 1.2 by 19 µm rppd pull-downs from 15 ps ramps, a flip-flop of the same kind as load | ps | 10.62 | 14.13 | 7.941 |
| top clock rate at which Q still follows D, CK through the same followers, D from an ideal source | GHz | 38.44 | 26.88 | 51.25 |
| supply current, static | mA | 1.998 | 1.837 | 2.165 |
| CK to Q delay, Liberty at 10 ps and 10 fF, slower edge, single-ended from CK at 50% to Q at 50% | ps | 9.52 | 12.31 | 7.717 |

## Source of the figures

The measured rows are the spec table of `signoff run signoff/zocal.toml` on commit 46b15fb, taken on the netlist that `signoff extract` writes. The static supply current is the Liberty cell_leakage_power divided by VCC, and the delay row reads the Liberty tables (`make lib`, `lib/zocal_*.lib`). This page was written by `python -m zocal.characterise.datasheet`.

Each Liberty delay arc is measured 400 ps after the step before it, from the operating point of its sequence's first state, with both wires of a pair ramped together. An edge after a long static hold is slower than the tables (self-heating, and drift of the off devices' nodes), and followers skew the two wires of a pair, so the cell then switches at the pair's crossing and not at either wire's 50% point.

Not measured here: mismatch, supply ramps, and any load other than the stated ones. The HBT limits are rows of the same sign-off run and are not repeated on this page.

The rppd current rating of the SG13G2 Process Specification (section 2.15) is given at 105 °C. Nothing rates rppd at 125 °C, where the ss corner runs.
