# Bias reference candidate: the V_BE-multiplier shunt reference

The circuit is `shunt_reference.sp` beside this page. The load is the tail bases of a full prescaler row (four x1 tails of Nx=2 on two 1.2 µm load units, three x2 tails of Nx=4 on two 2.4 µm units), with each collector two V_BE under VCC. V_RE is read on one x1 tail and one x2 tail. The tables were written by `python3 studies/bias_reference/run.py`, which stops with an error when a value is missing or not a number.

| corner | temperature (°C) | VCC (V) | VBIAS (V) | V_RE x1 (V) | V_RE x2 (V) | shunt (mA) | feed (mA) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 3.135 | 1.4745 | 0.5768 | 0.5772 | 0.461 | 0.866 |
| tt | -40 | 3.300 | 1.4838 | 0.5863 | 0.5868 | 0.539 | 0.948 |
| tt | -40 | 3.465 | 1.4925 | 0.5953 | 0.5957 | 0.617 | 1.029 |
| tt | 27 | 3.135 | 1.4295 | 0.5857 | 0.5861 | 0.465 | 0.882 |
| tt | 27 | 3.300 | 1.4402 | 0.5964 | 0.5969 | 0.541 | 0.962 |
| tt | 27 | 3.465 | 1.4501 | 0.6064 | 0.6069 | 0.617 | 1.043 |
| tt | 125 | 3.135 | 1.3524 | 0.5946 | 0.5952 | 0.476 | 0.906 |
| tt | 125 | 3.300 | 1.3651 | 0.6071 | 0.6077 | 0.548 | 0.983 |
| tt | 125 | 3.465 | 1.3768 | 0.6188 | 0.6194 | 0.621 | 1.061 |
| ss | -40 | 3.135 | 1.4843 | 0.5790 | 0.5794 | 0.406 | 0.784 |
| ss | -40 | 3.300 | 1.4944 | 0.5891 | 0.5895 | 0.476 | 0.858 |
| ss | -40 | 3.465 | 1.5038 | 0.5987 | 0.5991 | 0.546 | 0.932 |
| ss | 27 | 3.135 | 1.4402 | 0.5876 | 0.5880 | 0.404 | 0.799 |
| ss | 27 | 3.300 | 1.4517 | 0.5990 | 0.5995 | 0.472 | 0.871 |
| ss | 27 | 3.465 | 1.4625 | 0.6097 | 0.6102 | 0.541 | 0.943 |
| ss | 125 | 3.135 | 1.3640 | 0.5958 | 0.5963 | 0.406 | 0.819 |
| ss | 125 | 3.300 | 1.3777 | 0.6091 | 0.6097 | 0.471 | 0.889 |
| ss | 125 | 3.465 | 1.3904 | 0.6216 | 0.6222 | 0.536 | 0.960 |
| ff | -40 | 3.135 | 1.4658 | 0.5746 | 0.5750 | 0.525 | 0.966 |
| ff | -40 | 3.300 | 1.4743 | 0.5834 | 0.5839 | 0.612 | 1.056 |
| ff | -40 | 3.465 | 1.4821 | 0.5917 | 0.5922 | 0.700 | 1.147 |
| ff | 27 | 3.135 | 1.4203 | 0.5835 | 0.5840 | 0.534 | 0.984 |
| ff | 27 | 3.300 | 1.4301 | 0.5936 | 0.5941 | 0.619 | 1.073 |
| ff | 27 | 3.465 | 1.4392 | 0.6029 | 0.6035 | 0.704 | 1.162 |
| ff | 125 | 3.135 | 1.3425 | 0.5929 | 0.5934 | 0.551 | 1.010 |
| ff | 125 | 3.300 | 1.3543 | 0.6046 | 0.6052 | 0.633 | 1.096 |
| ff | 125 | 3.465 | 1.3652 | 0.6156 | 0.6163 | 0.715 | 1.183 |

Held at 2.45 V, the reference gives these V_RE:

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

On a supply ramp from 0 to 3.465 V in 1 µs at ff and 125 °C, V_RE is 0.5284 V when VCC passes 2.45 V and 0.6156 V at the end. The run starts from zero with no start-up device.

From 3.135 V down to 2.45 V, V_RE falls by 52 to 73 mV. The shunt then carries 0.121 to 0.231 mA, against 0.404 to 0.715 mA from 3.135 to 3.465 V, while the row's base current stays under 0.033 mA. The feed through RS follows VCC, and the multiplier passes the shunt's V_BE change on to VBIAS.

Against the window of 0.56 to 0.64 V and the start-up rule:

- V_RE 0.5284 V when VCC passes 2.45 V
