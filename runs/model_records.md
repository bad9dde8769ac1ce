# Model records

Supply rejection and output impedance of the Verilog-A model (model/ldo.va) from 10 Hz to 100 MHz, with its parameters taken from block runs of the transistors (ldo_ea and ldo_bias extracted, capacitance only) at each setting. The transistor rejection is the whole macro's, from the same run, for comparison. Frequencies are in Hz, rejection in dB and impedance in Ohm.

Made by make records, commit af24d17.

## Agreement

Largest difference between the model's and the transistors' rejection over the 18 settings below, in dB.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| model against transistors | 0.7 | 0.7 | 0.7 | 0.6 | 0.0 | 0.3 | 6.2 | 1.6 |

## tt, 3.3 V, -40.0 C, 0.1 mA

gm_ea 337 uS, Cc 8.99 pF, gm_pass 3.13 mS, C_out 101 pF, supply to FB 1.21 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 84.1 | 83.6 | 72.8 | 53.1 | 31.6 | 10.7 | 5.7 | 42.7 |
| PSRR, transistors | 84.1 | 83.7 | 73.2 | 53.4 | 31.6 | 10.7 | 6.1 | 41.3 |
| output impedance, model | 0.0949 | 0.0958 | 0.162 | 1.31 | 13.1 | 114 | 254 | 15.8 |

## tt, 3.3 V, -40.0 C, 1 mA

gm_ea 337 uS, Cc 8.99 pF, gm_pass 12 mS, C_out 101 pF, supply to FB 1.21 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 104.8 | 92.9 | 73.2 | 53.1 | 31.6 | 11.2 | -0.9 | 33.1 |
| PSRR, transistors | 105.5 | 93.6 | 73.5 | 53.4 | 31.6 | 11.2 | -4.9 | 32.0 |
| output impedance, model | 0.019 | 0.0193 | 0.0401 | 0.353 | 3.52 | 29 | 155 | 15.9 |

## tt, 3.3 V, -40.0 C, 10 mA

gm_ea 337 uS, Cc 8.99 pF, gm_pass 42.9 mS, C_out 101 pF, supply to FB 1.21 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 81.5 | 81.2 | 72.5 | 53.1 | 31.6 | 11.5 | 3.4 | 22.1 |
| PSRR, transistors | 81.6 | 81.3 | 72.8 | 53.4 | 31.6 | 11.5 | 1.6 | 21.3 |
| output impedance, model | 0.00337 | 0.00352 | 0.0106 | 0.1 | 0.997 | 7.94 | 27.1 | 16.2 |

## tt, 3.3 V, 125.0 C, 0.1 mA

gm_ea 228 uS, Cc 9 pF, gm_pass 2.08 mS, C_out 101 pF, supply to FB 1.02 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 79.1 | 78.6 | 67.7 | 48.0 | 26.7 | 7.5 | 11.1 | 44.5 |
| PSRR, transistors | 79.1 | 78.7 | 68.3 | 48.4 | 26.7 | 7.2 | 11.6 | 43.1 |
| output impedance, model | 0.286 | 0.287 | 0.406 | 2.9 | 28.8 | 243 | 200 | 15.8 |

## tt, 3.3 V, 125.0 C, 1 mA

gm_ea 228 uS, Cc 9 pF, gm_pass 8.96 mS, C_out 101 pF, supply to FB 1.02 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 84.0 | 82.6 | 67.9 | 48.0 | 26.7 | 8.4 | -1.4 | 35.4 |
| PSRR, transistors | 84.1 | 82.8 | 68.5 | 48.4 | 26.7 | 8.3 | -4.0 | 34.0 |
| output impedance, model | 0.042 | 0.0426 | 0.0809 | 0.693 | 6.89 | 52.1 | 216 | 15.9 |

## tt, 3.3 V, 125.0 C, 10 mA

gm_ea 228 uS, Cc 9 pF, gm_pass 33.2 mS, C_out 101 pF, supply to FB 1.02 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 73.3 | 73.1 | 66.8 | 47.9 | 26.7 | 9.0 | 2.9 | 24.5 |
| PSRR, transistors | 73.3 | 73.1 | 67.2 | 48.3 | 26.7 | 8.8 | 0.6 | 23.3 |
| output impedance, model | 0.00605 | 0.00634 | 0.02 | 0.191 | 1.9 | 13.4 | 37.4 | 16 |

## slow, 2.7 V, -40.0 C, 0.1 mA

gm_ea 325 uS, Cc 9.89 pF, gm_pass 3.02 mS, C_out 111 pF, supply to FB 0.943 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 70.8 | 70.8 | 68.0 | 51.2 | 29.3 | 10.0 | 7.2 | 43.9 |
| PSRR, transistors | 70.8 | 70.8 | 68.4 | 51.8 | 29.3 | 9.9 | 8.0 | 42.4 |
| output impedance, model | 0.0464 | 0.0488 | 0.158 | 1.52 | 15.1 | 124 | 226 | 14.4 |

## slow, 2.7 V, -40.0 C, 1 mA

gm_ea 325 uS, Cc 9.89 pF, gm_pass 11.7 mS, C_out 111 pF, supply to FB 0.943 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 70.8 | 70.7 | 68.0 | 51.2 | 29.3 | 10.6 | -1.3 | 34.6 |
| PSRR, transistors | 70.8 | 70.7 | 68.3 | 51.8 | 29.3 | 10.5 | -7.5 | 33.3 |
| output impedance, model | 0.012 | 0.0126 | 0.0421 | 0.404 | 4.02 | 30.9 | 170 | 14.5 |

## slow, 2.7 V, -40.0 C, 10 mA

gm_ea 325 uS, Cc 9.89 pF, gm_pass 41.3 mS, C_out 111 pF, supply to FB 0.943 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 70.4 | 70.4 | 67.8 | 51.2 | 29.3 | 10.9 | 3.7 | 23.6 |
| PSRR, transistors | 70.4 | 70.4 | 68.1 | 51.7 | 29.3 | 10.8 | 1.0 | 22.6 |
| output impedance, model | 0.00358 | 0.00376 | 0.0121 | 0.115 | 1.15 | 8.49 | 28 | 14.6 |

## slow, 2.7 V, 125.0 C, 0.1 mA

gm_ea 220 uS, Cc 9.89 pF, gm_pass 2.01 mS, C_out 111 pF, supply to FB 0.764 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 77.3 | 76.8 | 66.1 | 46.3 | 25.2 | 7.0 | 12.6 | 45.5 |
| PSRR, transistors | 77.2 | 76.9 | 66.8 | 46.9 | 25.2 | 6.7 | 13.2 | 44.0 |
| output impedance, model | 0.119 | 0.124 | 0.354 | 3.33 | 33.2 | 261 | 179 | 14.3 |

## slow, 2.7 V, 125.0 C, 1 mA

gm_ea 220 uS, Cc 9.89 pF, gm_pass 8.75 mS, C_out 111 pF, supply to FB 0.764 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 77.5 | 77.0 | 66.1 | 46.3 | 25.2 | 8.0 | -1.7 | 36.9 |
| PSRR, transistors | 77.5 | 77.1 | 66.8 | 46.9 | 25.2 | 7.8 | -3.5 | 35.3 |
| output impedance, model | 0.0239 | 0.0251 | 0.0824 | 0.79 | 7.85 | 54.6 | 234 | 14.4 |

## slow, 2.7 V, 125.0 C, 10 mA

gm_ea 220 uS, Cc 9.89 pF, gm_pass 32 mS, C_out 111 pF, supply to FB 0.764 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 76.4 | 76.0 | 65.9 | 46.3 | 25.2 | 8.6 | 2.9 | 25.8 |
| PSRR, transistors | 76.4 | 76.1 | 66.7 | 46.8 | 25.2 | 8.4 | 0.2 | 24.5 |
| output impedance, model | 0.00657 | 0.00692 | 0.0229 | 0.22 | 2.18 | 14.1 | 39.9 | 14.5 |

## fast, 3.6 V, -40.0 C, 0.1 mA

gm_ea 348 uS, Cc 8.09 pF, gm_pass 3.25 mS, C_out 90.8 pF, supply to FB 1.32 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 78.6 | 78.5 | 73.4 | 54.9 | 33.6 | 11.5 | 4.1 | 41.1 |
| PSRR, transistors | 78.6 | 78.6 | 73.7 | 55.1 | 33.6 | 11.5 | 4.1 | 39.9 |
| output impedance, model | 0.212 | 0.212 | 0.24 | 1.15 | 11.3 | 103 | 290 | 17.5 |

## fast, 3.6 V, -40.0 C, 1 mA

gm_ea 347 uS, Cc 8.09 pF, gm_pass 12.3 mS, C_out 90.8 pF, supply to FB 1.32 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 86.0 | 85.4 | 74.6 | 54.9 | 33.6 | 11.9 | -0.2 | 31.4 |
| PSRR, transistors | 86.0 | 85.5 | 74.8 | 55.1 | 33.6 | 12.0 | -3.2 | 30.5 |
| output impedance, model | 0.042 | 0.0421 | 0.0521 | 0.312 | 3.08 | 26.9 | 136 | 17.7 |

## fast, 3.6 V, -40.0 C, 10 mA

gm_ea 347 uS, Cc 8.09 pF, gm_pass 44.3 mS, C_out 90.8 pF, supply to FB 1.32 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 70.1 | 70.1 | 68.8 | 54.7 | 33.6 | 12.2 | 3.5 | 20.4 |
| PSRR, transistors | 70.1 | 70.1 | 68.8 | 54.9 | 33.6 | 12.2 | 1.9 | 19.8 |
| output impedance, model | 0.00549 | 0.00556 | 0.0103 | 0.0873 | 0.869 | 7.37 | 25.5 | 18.1 |

## fast, 3.6 V, 125.0 C, 0.1 mA

gm_ea 235 uS, Cc 8.1 pF, gm_pass 2.15 mS, C_out 90.8 pF, supply to FB 1.15 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 73.3 | 73.2 | 68.0 | 49.5 | 28.3 | 8.1 | 9.6 | 43.3 |
| PSRR, transistors | 73.3 | 73.2 | 68.6 | 49.9 | 28.2 | 7.9 | 10.0 | 41.8 |
| output impedance, model | 0.623 | 0.623 | 0.67 | 2.56 | 24.8 | 221 | 225 | 17.5 |

## fast, 3.6 V, 125.0 C, 1 mA

gm_ea 235 uS, Cc 8.1 pF, gm_pass 9.17 mS, C_out 90.8 pF, supply to FB 1.15 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 75.1 | 74.9 | 68.4 | 49.5 | 28.2 | 9.0 | -0.9 | 33.8 |
| PSRR, transistors | 75.1 | 74.9 | 68.9 | 49.8 | 28.2 | 8.8 | -3.7 | 32.6 |
| output impedance, model | 0.0932 | 0.0934 | 0.111 | 0.613 | 6.05 | 49.1 | 195 | 17.7 |

## fast, 3.6 V, 125.0 C, 10 mA

gm_ea 235 uS, Cc 8.1 pF, gm_pass 34.3 mS, C_out 90.8 pF, supply to FB 1.15 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 63.4 | 63.4 | 62.5 | 49.3 | 28.2 | 9.4 | 3.0 | 22.8 |
| PSRR, transistors | 63.4 | 63.4 | 62.5 | 49.5 | 28.2 | 9.3 | 1.0 | 21.8 |
| output impedance, model | 0.0093 | 0.00945 | 0.019 | 0.166 | 1.65 | 12.7 | 34.9 | 17.8 |
