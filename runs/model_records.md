# Model records

Supply rejection and output impedance of the Verilog-A model (model/ldo.va) from 10 Hz to 100 MHz, with its parameters taken from block runs of the transistors (every leaf that signoff/ldo.toml draws extracted, capacitance only, and ldo_hold a schematic) at each setting. The transistor rejection is the whole macro's, from the same run, for comparison. Frequencies are in Hz, rejection in dB and impedance in Ohm.

Made by make records, commit b1508f0.

## Agreement

Largest difference between the model's and the transistors' rejection over the 18 settings below, in dB.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| model against transistors | 1.0 | 0.9 | 0.8 | 0.6 | 0.0 | 0.4 | 3.3 | 2.7 |

## tt, 3.3 V, -40.0 C, 0.1 mA

gm_ea 337 uS, Cc 9.02 pF, gm_pass 3.13 mS, C_out 101 pF, supply to FB 1.25 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 84.0 | 83.5 | 72.8 | 53.2 | 31.4 | 10.6 | 7.0 | 41.5 |
| PSRR, transistors | 83.9 | 83.6 | 73.2 | 53.4 | 31.3 | 10.5 | 6.5 | 39.3 |
| output impedance, model | 0.0949 | 0.0959 | 0.163 | 1.33 | 13.2 | 114 | 221 | 15.7 |

## tt, 3.3 V, -40.0 C, 1 mA

gm_ea 337 uS, Cc 9.02 pF, gm_pass 12 mS, C_out 101 pF, supply to FB 1.25 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 106.1 | 93.0 | 73.2 | 53.1 | 31.4 | 11.1 | 2.6 | 32.2 |
| PSRR, transistors | 107.2 | 93.9 | 73.5 | 53.4 | 31.3 | 11.1 | -0.4 | 29.9 |
| output impedance, model | 0.019 | 0.0193 | 0.0404 | 0.357 | 3.56 | 29.1 | 104 | 15.9 |

## tt, 3.3 V, -40.0 C, 10 mA

gm_ea 337 uS, Cc 9.02 pF, gm_pass 42.9 mS, C_out 101 pF, supply to FB 1.25 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 81.6 | 81.3 | 72.6 | 53.1 | 31.4 | 11.4 | 5.4 | 21.1 |
| PSRR, transistors | 81.7 | 81.4 | 72.8 | 53.4 | 31.3 | 11.4 | 3.7 | 19.2 |
| output impedance, model | 0.00337 | 0.00352 | 0.0107 | 0.101 | 1.01 | 7.97 | 21.8 | 16.6 |

## tt, 3.3 V, 125.0 C, 0.1 mA

gm_ea 228 uS, Cc 9.03 pF, gm_pass 2.08 mS, C_out 101 pF, supply to FB 1.05 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 79.0 | 78.5 | 67.7 | 47.9 | 26.5 | 7.5 | 11.6 | 43.1 |
| PSRR, transistors | 79.0 | 78.6 | 68.3 | 48.4 | 26.5 | 7.2 | 11.9 | 41.3 |
| output impedance, model | 0.286 | 0.287 | 0.408 | 2.93 | 29.1 | 242 | 191 | 15.6 |

## tt, 3.3 V, 125.0 C, 1 mA

gm_ea 228 uS, Cc 9.03 pF, gm_pass 8.96 mS, C_out 101 pF, supply to FB 1.05 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 84.2 | 82.7 | 67.9 | 47.9 | 26.5 | 8.4 | 1.8 | 34.6 |
| PSRR, transistors | 84.2 | 82.9 | 68.5 | 48.3 | 26.5 | 8.2 | -1.1 | 32.1 |
| output impedance, model | 0.042 | 0.0426 | 0.0816 | 0.701 | 6.97 | 52.1 | 150 | 15.8 |

## tt, 3.3 V, 125.0 C, 10 mA

gm_ea 228 uS, Cc 9.03 pF, gm_pass 33.2 mS, C_out 101 pF, supply to FB 1.05 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 73.3 | 73.2 | 66.8 | 47.9 | 26.5 | 9.0 | 4.7 | 23.5 |
| PSRR, transistors | 73.3 | 73.2 | 67.2 | 48.3 | 26.5 | 8.8 | 2.7 | 21.4 |
| output impedance, model | 0.00605 | 0.00635 | 0.0202 | 0.193 | 1.92 | 13.4 | 30.7 | 16.2 |

## slow, 2.7 V, -40.0 C, 0.1 mA

gm_ea 325 uS, Cc 9.92 pF, gm_pass 3.02 mS, C_out 111 pF, supply to FB 0.969 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 70.8 | 70.7 | 68.0 | 51.2 | 29.1 | 10.0 | 8.4 | 42.6 |
| PSRR, transistors | 70.7 | 70.7 | 68.4 | 51.8 | 29.0 | 9.9 | 8.2 | 40.4 |
| output impedance, model | 0.0464 | 0.0489 | 0.16 | 1.53 | 15.2 | 123 | 199 | 14.3 |

## slow, 2.7 V, -40.0 C, 1 mA

gm_ea 325 uS, Cc 9.92 pF, gm_pass 11.7 mS, C_out 111 pF, supply to FB 0.969 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 70.7 | 70.7 | 68.0 | 51.2 | 29.1 | 10.6 | 3.5 | 33.5 |
| PSRR, transistors | 70.7 | 70.7 | 68.4 | 51.8 | 29.1 | 10.5 | 0.1 | 31.0 |
| output impedance, model | 0.012 | 0.0126 | 0.0425 | 0.408 | 4.06 | 30.8 | 98.7 | 14.5 |

## slow, 2.7 V, -40.0 C, 10 mA

gm_ea 325 uS, Cc 9.92 pF, gm_pass 41.3 mS, C_out 111 pF, supply to FB 0.969 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 70.4 | 70.4 | 67.8 | 51.2 | 29.1 | 11.0 | 6.2 | 22.4 |
| PSRR, transistors | 70.4 | 70.4 | 68.2 | 51.7 | 29.0 | 10.8 | 4.4 | 20.3 |
| output impedance, model | 0.00358 | 0.00376 | 0.0122 | 0.117 | 1.16 | 8.45 | 21 | 15.1 |

## slow, 2.7 V, 125.0 C, 0.1 mA

gm_ea 220 uS, Cc 9.92 pF, gm_pass 2.01 mS, C_out 111 pF, supply to FB 0.777 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 77.2 | 76.7 | 66.0 | 46.3 | 25.1 | 7.1 | 13.0 | 44.0 |
| PSRR, transistors | 77.2 | 76.8 | 66.8 | 46.9 | 25.0 | 6.7 | 13.3 | 42.2 |
| output impedance, model | 0.119 | 0.124 | 0.357 | 3.37 | 33.5 | 257 | 172 | 14.2 |

## slow, 2.7 V, 125.0 C, 1 mA

gm_ea 220 uS, Cc 9.92 pF, gm_pass 8.75 mS, C_out 111 pF, supply to FB 0.777 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 77.4 | 76.9 | 66.0 | 46.3 | 25.1 | 8.1 | 2.4 | 35.9 |
| PSRR, transistors | 77.4 | 77.0 | 66.8 | 46.9 | 25.1 | 7.8 | -0.6 | 33.2 |
| output impedance, model | 0.0239 | 0.0251 | 0.0831 | 0.797 | 7.92 | 54.2 | 147 | 14.4 |

## slow, 2.7 V, 125.0 C, 10 mA

gm_ea 220 uS, Cc 9.92 pF, gm_pass 32 mS, C_out 111 pF, supply to FB 0.777 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 76.3 | 75.9 | 65.9 | 46.2 | 25.0 | 8.7 | 5.2 | 24.7 |
| PSRR, transistors | 76.3 | 76.0 | 66.7 | 46.8 | 25.0 | 8.5 | 3.1 | 22.4 |
| output impedance, model | 0.00657 | 0.00693 | 0.0231 | 0.222 | 2.2 | 14 | 30.6 | 14.7 |

## fast, 3.6 V, -40.0 C, 0.1 mA

gm_ea 348 uS, Cc 8.12 pF, gm_pass 3.25 mS, C_out 91 pF, supply to FB 1.35 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 78.6 | 78.5 | 73.4 | 54.9 | 33.4 | 11.4 | 5.5 | 40.2 |
| PSRR, transistors | 78.5 | 78.5 | 73.7 | 55.1 | 33.3 | 11.4 | 4.8 | 38.1 |
| output impedance, model | 0.212 | 0.212 | 0.241 | 1.16 | 11.4 | 104 | 246 | 17.4 |

## fast, 3.6 V, -40.0 C, 1 mA

gm_ea 347 uS, Cc 8.12 pF, gm_pass 12.3 mS, C_out 91 pF, supply to FB 1.35 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 86.1 | 85.6 | 74.6 | 54.9 | 33.4 | 11.8 | 2.3 | 30.8 |
| PSRR, transistors | 86.2 | 85.7 | 74.8 | 55.1 | 33.3 | 11.8 | -0.4 | 28.6 |
| output impedance, model | 0.042 | 0.0421 | 0.0523 | 0.315 | 3.12 | 27.1 | 102 | 17.7 |

## fast, 3.6 V, -40.0 C, 10 mA

gm_ea 347 uS, Cc 8.12 pF, gm_pass 44.3 mS, C_out 91 pF, supply to FB 1.35 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 70.1 | 70.1 | 68.9 | 54.7 | 33.3 | 12.0 | 4.9 | 19.6 |
| PSRR, transistors | 70.1 | 70.1 | 68.8 | 54.9 | 33.3 | 12.0 | 3.4 | 17.9 |
| output impedance, model | 0.00549 | 0.00556 | 0.0104 | 0.0884 | 0.88 | 7.42 | 21.7 | 18.5 |

## fast, 3.6 V, 125.0 C, 0.1 mA

gm_ea 235 uS, Cc 8.13 pF, gm_pass 2.15 mS, C_out 91 pF, supply to FB 1.18 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 73.3 | 73.2 | 68.0 | 49.5 | 28.0 | 8.1 | 10.2 | 42.0 |
| PSRR, transistors | 73.3 | 73.2 | 68.6 | 49.8 | 28.0 | 7.8 | 10.3 | 40.1 |
| output impedance, model | 0.623 | 0.623 | 0.672 | 2.59 | 25.1 | 223 | 213 | 17.3 |

## fast, 3.6 V, 125.0 C, 1 mA

gm_ea 235 uS, Cc 8.13 pF, gm_pass 9.17 mS, C_out 91 pF, supply to FB 1.18 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 75.1 | 75.0 | 68.4 | 49.4 | 28.0 | 8.9 | 1.5 | 33.2 |
| PSRR, transistors | 75.1 | 75.0 | 68.9 | 49.8 | 28.0 | 8.7 | -1.3 | 30.8 |
| output impedance, model | 0.0933 | 0.0935 | 0.112 | 0.621 | 6.12 | 49.3 | 148 | 17.6 |

## fast, 3.6 V, 125.0 C, 10 mA

gm_ea 235 uS, Cc 8.13 pF, gm_pass 34.3 mS, C_out 91 pF, supply to FB 1.18 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 63.4 | 63.4 | 62.5 | 49.2 | 28.0 | 9.4 | 4.4 | 22.1 |
| PSRR, transistors | 63.4 | 63.4 | 62.5 | 49.5 | 28.0 | 9.2 | 2.5 | 20.1 |
| output impedance, model | 0.0093 | 0.00945 | 0.0192 | 0.168 | 1.68 | 12.7 | 30.1 | 18 |
