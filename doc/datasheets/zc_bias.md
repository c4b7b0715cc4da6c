<!-- written by python -m zocal.characterise.datasheet; change the generator or the run, not this page -->

# zc_bias

bias reference with start-up; VBIAS holds the tails' V_RE at 0.60 V.

## Pins

| pin | direction | level class | track, edge |
|---|---|---|---|
| VBIAS | output | bias | VBIAS, left and right |
| VCC | supply | 3.3 V | rail |
| VEE | supply | 0 V, substrate | rail |

## Measured

zc_bias has no logic and no Liberty view, so its stated benches and the rows below stand in for them. Each row gives the least and the greatest value over its corners and the points that the row sets (temperature, supply, ramp), with the point of each. A row marked reported bounds nothing.

| row | quantity | unit | limit | least | at | greatest | at | points |
|---|---|---|---|---|---|---|---|---|
| `bias_v_re` | V_RE of an x1 tail (Nx=2) of a full prescaler row whose tail bases load VBIAS | V | 0.56 to 0.64 | 0.5805 | ss temp=125 vdd=3.135 | 0.5989 | ss temp=-40 vdd=3.465 | 27 |
| `bias_v_re_x2` | V_RE of an x2 tail (Nx=4) of the same row, the heaviest load the library places on one VBIAS | V | 0.56 to 0.64 | 0.581 | ss temp=125 vdd=3.135 | 0.5994 | ss temp=-40 vdd=3.465 | 27 |
| `bias_vbias` | VBIAS under the full row | V | reported | 1.331 | ff temp=125 vdd=3.135 | 1.504 | ss temp=-40 vdd=3.465 | 27 |
| `bias_load_drop` | fall of VBIAS from no load to the full row | mV | reported | 0.5563 | ff temp=-40 vdd=3.465 | 16.17 | ss temp=125 vdd=3.135 | 27 |
| `bias_supply` | current from VCC into zc_bias itself, the row's tails not included | mA | reported | 1.276 | ss temp=125 vdd=3.135 | 1.663 | ff temp=-40 vdd=3.465 | 27 |
| `bias_startup` | V_RE of the row's tails, the lower of x1 and x2, when VCC ramped from zero passes 2.45 V; 100 ns is the fastest ramp allowed | V | at least 0.56 | 0.5743 | ff ramp=1u temp=125 | 0.5769 | ff ramp=100n temp=125 | 2 |
| `bias_startup_time` | time from the start of the ramp at which V_RE of the x1 tail first reaches 0.56 V | ns | reported | 64.91 | ff ramp=100n temp=125 | 650.3 | ff ramp=1u temp=125 | 2 |
| `bias_startup_lead` | time by which V_RE reaches 0.56 V before VCC passes 2.45 V | ns | at least 0, reported | 5.795 | ff ramp=100n temp=125 | 56.73 | ff ramp=1u temp=125 | 2 |
| `bias_hbt_vce` | every HBT of zc_bias, each judged on its own, through a 100 ns supply ramp from zero and 200 ns after it (BVCEO minimum) | V | at most 1.4 | 0.9267 | ss temp=125 vdd=3.135 | 1.319 | ff temp=125 vdd=3.465 | 18 |
| `bias_hbt_vcb` | reverse V_CB of every HBT of zc_bias, ramp included (BVCBO minimum) | V | at most 3.8 | 0.548 | ff temp=125 vdd=3.135 | 0.781 | ss temp=-40 vdd=3.465 | 18 |
| `bias_hbt_veb` | reverse V_EB of every HBT of zc_bias, ramp included (BVEBO minimum) | V | at most 1 | 0.00092 | ff temp=-40 vdd=3.135 | 0.00139 | ss temp=125 vdd=3.465 | 18 |
| `bias_hbt_vbc` | every HBT of zc_bias from the moment VCC reaches 3.135 V; the bound is the model's valid range in operation, and below the supply window the start-up device saturates by design, so the ramp's worst is reported by bias_hbt_vbc_ramp | V | at most 0.4 | 0.1181 | ss temp=125 vdd=3.135 | 0.3688 | ss temp=-40 vdd=3.135 | 18 |
| `bias_hbt_vbc_ramp` | worst forward V_BC of any HBT of zc_bias over the whole run, the ramp included, with no bound | V | reported | 0.6503 | ss temp=125 vdd=3.465 | 0.899 | ss temp=-40 vdd=3.135 | 18 |
| `bias_hbt_ic` | collector current per emitter of every HBT of zc_bias, ramp included | mA | at most 3.5 | 0.6237 | ss temp=125 vdd=3.135 | 0.7953 | ff temp=-40 vdd=3.465 | 18 |
| `bias_rppd_density` | peak current of every rppd of zc_bias over its drawn width, ramp included; rated at 105 C, and nothing rates it at 125 C | mA/um | at most 1.2 | 0.5789 | ss temp=125 vdd=3.135 | 0.6964 | ff temp=27 vdd=3.465 | 18 |
| `row_startup_vce` | every HBT of every cell in a row fed by one zc_bias and no other reference, through a 100 ns supply ramp from zero and 100 ns after it (BVCEO minimum) | V | at most 1.4 | 1.056 | ff temp=125 vdd=3.135 | 1.316 | ff temp=125 vdd=3.465 | 18 |
| `row_startup_vcb` | reverse V_CB of every HBT of the row, ramp included (BVCBO minimum) | V | at most 3.8 | 0.5485 | ff temp=125 vdd=3.135 | 0.7814 | ss temp=-40 vdd=3.465 | 18 |
| `row_startup_veb` | reverse V_EB of every HBT of the row, ramp included (BVEBO minimum) | V | at most 1 | 0.01418 | ss temp=125 vdd=3.465 | 0.03116 | ff temp=-40 vdd=3.135 | 18 |
| `row_startup_vbc` | every HBT of the row from the moment VCC reaches 3.135 V, in a CML stage while its emitter carries over 10% of its tail; the bound is the model's valid range in operation, and below the supply window every stacked tail saturates, so the ramp's worst is reported by row_startup_vbc_ramp | V | at most 0.4 | 0.2963 | ss temp=125 vdd=3.135 | 0.3691 | ss temp=-40 vdd=3.135 | 18 |
| `row_startup_vbc_ramp` | worst forward V_BC of any HBT of the row over the whole run, the ramp included, with no bound | V | reported | 0.6842 | ss temp=125 vdd=3.465 | 0.9102 | ff temp=-40 vdd=3.135 | 18 |
| `row_startup_ic` | collector current per emitter of every HBT of the row, ramp included | mA | at most 3.5 | 0.9006 | ss temp=125 vdd=3.135 | 1.077 | ff temp=27 vdd=3.465 | 18 |
| `row_startup_v_re` | V_RE of the buffer's tail 100 ns after the ramp, so that the row is judged with its bias up | V | 0.56 to 0.64 | 0.5841 | ff temp=125 vdd=3.135 | 0.5998 | ss temp=-40 vdd=3.465 | 18 |
| `row_startup_v_re_at_2v45` | V_RE of the buffer's tail when VCC passes 2.45 V, with the whole row as load | V | at least 0.56 | 0.5784 | ff temp=125 | 0.5784 | ff temp=125 | 1 |

## Source of the figures

The rows are the spec table of `signoff run signoff/zocal.toml` on commit 46b15fb, taken on the netlist that `signoff extract` writes. The pin directions are those of `lef/zc_bias.lef`. This page was written by `python -m zocal.characterise.datasheet`.

Not measured here: mismatch and any load other than the stated ones.

The rppd current rating of the SG13G2 Process Specification (section 2.15) is given at 105 °C. Nothing rates rppd at 125 °C, where the ss corner runs.
