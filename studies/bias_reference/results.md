# Bias reference candidates

Each candidate is loaded by the tail bases of a full prescaler row (four x1 tails of Nx=2 on two 1.2 µm load units, three x2 tails of Nx=4 on two 2.4 µm units), with each collector two V_BE under VCC. V_RE is read on one x1 tail and one x2 tail. This page was written by `python3 studies/bias_reference/run.py`, which stops with an error when a value is missing or not a number. The operating points are solved from a starting guess of 1.45 V on VBIAS, because a reference that can rest at zero current has two; the ramp runs start from zero.

## shunt_reference

A delta-V_BE core draws its current through the upper resistor of a V_BE multiplier, whose transistor shunts VBIAS. The whole is fed from VCC through RS. The circuit is `shunt_reference.sp` beside this page.

| corner | temperature (°C) | VCC (V) | VBIAS (V) | V_RE x1 (V) | V_RE x2 (V) | shunt (mA) | supply (mA) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 3.135 | 1.4745 | 0.5768 | 0.5772 | 0.461 | 10.45 |
| tt | -40 | 3.300 | 1.4838 | 0.5863 | 0.5867 | 0.539 | 10.69 |
| tt | -40 | 3.465 | 1.4925 | 0.5953 | 0.5957 | 0.617 | 10.92 |
| tt | 27 | 3.135 | 1.4295 | 0.5857 | 0.5861 | 0.465 | 10.66 |
| tt | 27 | 3.300 | 1.4402 | 0.5964 | 0.5969 | 0.541 | 10.92 |
| tt | 27 | 3.465 | 1.4501 | 0.6064 | 0.6069 | 0.617 | 11.16 |
| tt | 125 | 3.135 | 1.3524 | 0.5946 | 0.5952 | 0.476 | 10.84 |
| tt | 125 | 3.300 | 1.3651 | 0.6071 | 0.6077 | 0.548 | 11.12 |
| tt | 125 | 3.465 | 1.3768 | 0.6188 | 0.6194 | 0.621 | 11.40 |
| ss | -40 | 3.135 | 1.4843 | 0.5790 | 0.5794 | 0.406 | 9.70 |
| ss | -40 | 3.300 | 1.4944 | 0.5891 | 0.5895 | 0.476 | 9.92 |
| ss | -40 | 3.465 | 1.5038 | 0.5987 | 0.5991 | 0.546 | 10.15 |
| ss | 27 | 3.135 | 1.4402 | 0.5876 | 0.5880 | 0.404 | 9.86 |
| ss | 27 | 3.300 | 1.4517 | 0.5990 | 0.5995 | 0.472 | 10.11 |
| ss | 27 | 3.465 | 1.4625 | 0.6097 | 0.6102 | 0.541 | 10.35 |
| ss | 125 | 3.135 | 1.3640 | 0.5958 | 0.5963 | 0.406 | 10.00 |
| ss | 125 | 3.300 | 1.3777 | 0.6091 | 0.6097 | 0.471 | 10.27 |
| ss | 125 | 3.465 | 1.3904 | 0.6216 | 0.6222 | 0.536 | 10.53 |
| ff | -40 | 3.135 | 1.4658 | 0.5746 | 0.5750 | 0.525 | 11.34 |
| ff | -40 | 3.300 | 1.4743 | 0.5834 | 0.5839 | 0.612 | 11.59 |
| ff | -40 | 3.465 | 1.4821 | 0.5917 | 0.5922 | 0.700 | 11.83 |
| ff | 27 | 3.135 | 1.4203 | 0.5835 | 0.5840 | 0.534 | 11.58 |
| ff | 27 | 3.300 | 1.4301 | 0.5936 | 0.5941 | 0.619 | 11.85 |
| ff | 27 | 3.465 | 1.4392 | 0.6029 | 0.6035 | 0.704 | 12.11 |
| ff | 125 | 3.135 | 1.3425 | 0.5929 | 0.5934 | 0.551 | 11.81 |
| ff | 125 | 3.300 | 1.3543 | 0.6046 | 0.6052 | 0.633 | 12.11 |
| ff | 125 | 3.465 | 1.3652 | 0.6156 | 0.6163 | 0.715 | 12.40 |

The supply current includes the row's tails. Held at 2.45 V, the reference gives these V_RE:

| corner | temperature (°C) | V_RE x1 (V) | x1 tail V_CE (V) | shunt (mA) | row base current (mA) |
|---|---|---|---|---|---|
| tt | -40 | 0.5179 | 0.095 | 0.149 | 0.008 |
| tt | 27 | 0.5254 | 0.187 | 0.166 | 0.012 |
| tt | 125 | 0.5264 | 0.346 | 0.193 | 0.020 |
| ss | -40 | 0.5101 | 0.085 | 0.121 | 0.018 |
| ss | 27 | 0.5230 | 0.169 | 0.137 | 0.020 |
| ss | 125 | 0.5229 | 0.327 | 0.156 | 0.033 |
| ff | -40 | 0.5224 | 0.108 | 0.176 | 0.004 |
| ff | 27 | 0.5269 | 0.204 | 0.196 | 0.007 |
| ff | 125 | 0.5283 | 0.363 | 0.231 | 0.012 |

Supply ramps from 0 to 3.465 V at ff and 125 °C, each run from zero:

| ramp | start-up device | V_RE when VCC passes 2.45 V (V) | V_RE reaches 0.56 V at | VCC passes 2.45 V at | V_RE at the end (V) |
|---|---|---|---|---|---|
| 1000 ns | none | 0.5284 | 791.3 ns | 707.1 ns | 0.6156 |
| 100 ns | none | 0.5291 | 78.9 ns | 70.7 ns | 0.6156 |

Against the window of 0.56 to 0.64 V from 3.135 to 3.465 V and the start-up rule with the start-up device in place:

- V_RE 0.5284 V when VCC passes 2.45 V

## mirror_reference

The same core and multiplier are fed by an hv PMOS mirror, whose input current is set by VBIAS through XQ4 and XRE4. The loop can rest at zero current, and the start-up device XQSU, whose base sits on three diodes from VCC, pulls the mirror on until VBIAS is up. The circuit is `mirror_reference.sp` beside this page.

| corner | temperature (°C) | VCC (V) | VBIAS (V) | V_RE x1 (V) | V_RE x2 (V) | shunt (mA) | supply (mA) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 3.135 | 1.4978 | 0.5987 | 0.5990 | 0.452 | 11.58 |
| tt | -40 | 3.300 | 1.4997 | 0.6012 | 0.6016 | 0.467 | 11.65 |
| tt | -40 | 3.465 | 1.5013 | 0.6036 | 0.6040 | 0.480 | 11.71 |
| tt | 27 | 3.135 | 1.4416 | 0.5969 | 0.5973 | 0.381 | 11.53 |
| tt | 27 | 3.300 | 1.4439 | 0.5998 | 0.6003 | 0.394 | 11.61 |
| tt | 27 | 3.465 | 1.4459 | 0.6025 | 0.6030 | 0.407 | 11.68 |
| tt | 125 | 3.135 | 1.3401 | 0.5834 | 0.5839 | 0.298 | 11.22 |
| tt | 125 | 3.300 | 1.3429 | 0.5867 | 0.5873 | 0.308 | 11.30 |
| tt | 125 | 3.465 | 1.3455 | 0.5900 | 0.5906 | 0.319 | 11.38 |
| ss | -40 | 3.135 | 1.5089 | 0.6020 | 0.6023 | 0.403 | 10.76 |
| ss | -40 | 3.300 | 1.5109 | 0.6046 | 0.6050 | 0.417 | 10.82 |
| ss | -40 | 3.465 | 1.5127 | 0.6070 | 0.6075 | 0.429 | 10.88 |
| ss | 27 | 3.135 | 1.4529 | 0.5994 | 0.5998 | 0.334 | 10.68 |
| ss | 27 | 3.300 | 1.4553 | 0.6024 | 0.6028 | 0.346 | 10.75 |
| ss | 27 | 3.465 | 1.4575 | 0.6052 | 0.6057 | 0.358 | 10.82 |
| ss | 125 | 3.135 | 1.3501 | 0.5831 | 0.5836 | 0.251 | 10.33 |
| ss | 125 | 3.300 | 1.3531 | 0.5866 | 0.5871 | 0.261 | 10.40 |
| ss | 125 | 3.465 | 1.3559 | 0.5900 | 0.5905 | 0.270 | 10.48 |
| ff | -40 | 3.135 | 1.4880 | 0.5955 | 0.5959 | 0.509 | 12.55 |
| ff | -40 | 3.300 | 1.4897 | 0.5980 | 0.5984 | 0.526 | 12.63 |
| ff | -40 | 3.465 | 1.4912 | 0.6003 | 0.6008 | 0.540 | 12.70 |
| ff | 27 | 3.135 | 1.4320 | 0.5944 | 0.5948 | 0.433 | 12.53 |
| ff | 27 | 3.300 | 1.4341 | 0.5973 | 0.5978 | 0.449 | 12.61 |
| ff | 27 | 3.465 | 1.4360 | 0.5999 | 0.6005 | 0.462 | 12.69 |
| ff | 125 | 3.135 | 1.3314 | 0.5826 | 0.5831 | 0.346 | 12.25 |
| ff | 125 | 3.300 | 1.3339 | 0.5858 | 0.5864 | 0.358 | 12.33 |
| ff | 125 | 3.465 | 1.3365 | 0.5891 | 0.5898 | 0.370 | 12.42 |

The supply current includes the row's tails. Held at 2.45 V, the reference gives these V_RE:

| corner | temperature (°C) | V_RE x1 (V) | x1 tail V_CE (V) | shunt (mA) | row base current (mA) |
|---|---|---|---|---|---|
| tt | -40 | 0.5322 | 0.079 | 0.158 | 0.015 |
| tt | 27 | 0.5596 | 0.146 | 0.213 | 0.014 |
| tt | 125 | 0.5673 | 0.296 | 0.249 | 0.022 |
| ss | -40 | 0.5161 | 0.078 | 0.092 | 0.025 |
| ss | 27 | 0.5472 | 0.140 | 0.144 | 0.022 |
| ss | 125 | 0.5641 | 0.276 | 0.201 | 0.036 |
| ff | -40 | 0.5456 | 0.082 | 0.232 | 0.008 |
| ff | 27 | 0.5676 | 0.156 | 0.288 | 0.008 |
| ff | 125 | 0.5673 | 0.316 | 0.293 | 0.013 |

Supply ramps from 0 to 3.465 V at ff and 125 °C, each run from zero:

| ramp | start-up device | V_RE when VCC passes 2.45 V (V) | V_RE reaches 0.56 V at | VCC passes 2.45 V at | V_RE at the end (V) |
|---|---|---|---|---|---|
| 1000 ns | in | 0.5673 | 668.3 ns | 707.1 ns | 0.5891 |
| 100 ns | in | 0.5695 | 66.4 ns | 70.7 ns | 0.5891 |
| 1000 ns | removed | 0.0000 | never | 707.1 ns | 0.0000 |

Against the window of 0.56 to 0.64 V from 3.135 to 3.465 V and the start-up rule with the start-up device in place:

- every point holds
