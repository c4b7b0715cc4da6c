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
| 10 ns | none | 0.5332 | 7.8 ns | 7.1 ns | 0.6170 |

Against the window of 0.56 to 0.64 V from 3.135 to 3.465 V and the start-up rule on ramps of 100 ns and slower with the start-up device in place:

- V_RE 0.5284 V when VCC passes 2.45 V

## mirror_reference

The same core and multiplier are fed by an hv PMOS mirror, whose input current is set by VBIAS through XQ4 and XRE4. The loop can rest at zero current, and the start-up device XQSU, whose base sits on three diodes from VCC, pulls the mirror on until VBIAS is up. The circuit is `mirror_reference.sp` beside this page.

| corner | temperature (°C) | VCC (V) | VBIAS (V) | V_RE x1 (V) | V_RE x2 (V) | shunt (mA) | supply (mA) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 3.135 | 1.4913 | 0.5926 | 0.5929 | 0.323 | 11.33 |
| tt | -40 | 3.300 | 1.4927 | 0.5947 | 0.5951 | 0.332 | 11.38 |
| tt | -40 | 3.465 | 1.4941 | 0.5968 | 0.5972 | 0.341 | 11.43 |
| tt | 27 | 3.135 | 1.4346 | 0.5904 | 0.5908 | 0.285 | 11.30 |
| tt | 27 | 3.300 | 1.4354 | 0.5920 | 0.5924 | 0.289 | 11.33 |
| tt | 27 | 3.465 | 1.4363 | 0.5935 | 0.5940 | 0.293 | 11.37 |
| tt | 125 | 3.135 | 1.3392 | 0.5826 | 0.5831 | 0.259 | 11.14 |
| tt | 125 | 3.300 | 1.3402 | 0.5843 | 0.5849 | 0.262 | 11.17 |
| tt | 125 | 3.465 | 1.3414 | 0.5862 | 0.5868 | 0.266 | 11.21 |
| ss | -40 | 3.135 | 1.5011 | 0.5947 | 0.5951 | 0.287 | 10.50 |
| ss | -40 | 3.300 | 1.5026 | 0.5969 | 0.5973 | 0.295 | 10.55 |
| ss | -40 | 3.465 | 1.5041 | 0.5989 | 0.5994 | 0.303 | 10.60 |
| ss | 27 | 3.135 | 1.4446 | 0.5917 | 0.5921 | 0.247 | 10.45 |
| ss | 27 | 3.300 | 1.4454 | 0.5932 | 0.5936 | 0.251 | 10.48 |
| ss | 27 | 3.465 | 1.4463 | 0.5947 | 0.5952 | 0.254 | 10.51 |
| ss | 125 | 3.135 | 1.3472 | 0.5805 | 0.5810 | 0.213 | 10.22 |
| ss | 125 | 3.300 | 1.3482 | 0.5821 | 0.5827 | 0.216 | 10.25 |
| ss | 125 | 3.465 | 1.3493 | 0.5839 | 0.5845 | 0.219 | 10.29 |
| ff | -40 | 3.135 | 1.4828 | 0.5907 | 0.5911 | 0.365 | 12.30 |
| ff | -40 | 3.300 | 1.4842 | 0.5928 | 0.5933 | 0.376 | 12.35 |
| ff | -40 | 3.465 | 1.4855 | 0.5949 | 0.5954 | 0.386 | 12.41 |
| ff | 27 | 3.135 | 1.4260 | 0.5888 | 0.5893 | 0.326 | 12.29 |
| ff | 27 | 3.300 | 1.4268 | 0.5904 | 0.5909 | 0.330 | 12.33 |
| ff | 27 | 3.465 | 1.4276 | 0.5921 | 0.5926 | 0.335 | 12.37 |
| ff | 125 | 3.135 | 1.3313 | 0.5825 | 0.5831 | 0.303 | 12.17 |
| ff | 125 | 3.300 | 1.3323 | 0.5843 | 0.5849 | 0.307 | 12.21 |
| ff | 125 | 3.465 | 1.3335 | 0.5863 | 0.5870 | 0.312 | 12.26 |

The supply current includes the row's tails. Held at 2.45 V, the reference gives these V_RE:

| corner | temperature (°C) | V_RE x1 (V) | x1 tail V_CE (V) | shunt (mA) | row base current (mA) |
|---|---|---|---|---|---|
| tt | -40 | 0.5362 | 0.074 | 0.152 | 0.020 |
| tt | 27 | 0.5781 | 0.125 | 0.261 | 0.016 |
| tt | 125 | 0.5745 | 0.288 | 0.242 | 0.022 |
| ss | -40 | 0.5192 | 0.075 | 0.085 | 0.032 |
| ss | 27 | 0.5708 | 0.112 | 0.206 | 0.031 |
| ss | 125 | 0.5721 | 0.266 | 0.198 | 0.036 |
| ff | -40 | 0.5511 | 0.075 | 0.234 | 0.010 |
| ff | 27 | 0.5797 | 0.142 | 0.304 | 0.009 |
| ff | 125 | 0.5744 | 0.308 | 0.284 | 0.013 |

Supply ramps from 0 to 3.465 V at ff and 125 °C, each run from zero:

| ramp | start-up device | V_RE when VCC passes 2.45 V (V) | V_RE reaches 0.56 V at | VCC passes 2.45 V at | V_RE at the end (V) |
|---|---|---|---|---|---|
| 1000 ns | in | 0.5743 | 651.3 ns | 707.1 ns | 0.5863 |
| 100 ns | in | 0.5771 | 64.9 ns | 70.7 ns | 0.5863 |
| 10 ns | in | 0.1926 | 8.4 ns | 7.1 ns | 0.5863 |
| 1000 ns | removed | 0.0000 | never | 707.1 ns | 0.0000 |

Against the window of 0.56 to 0.64 V from 3.135 to 3.465 V and the start-up rule on ramps of 100 ns and slower with the start-up device in place:

- every point holds
