# Model records

Supply rejection and output impedance of the Verilog-A model (model/ldo.va) from 10 Hz to 100 MHz, with its parameters taken from block runs of the transistors (every leaf that signoff/ldo.toml draws extracted, capacitance only, and ldo_hold a schematic) at each setting. The transistor rejection is the whole macro's, from the same run, for comparison. Frequencies are in Hz, rejection in dB and impedance in Ohm.

Made by make records, commit 4de1456.

## Agreement

Largest difference between the model's and the transistors' rejection over the 18 settings below, in dB.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| model against transistors | 1.0 | 0.8 | 0.7 | 0.5 | 0.0 | 0.3 | 6.1 | 4.0 |

## tt, 3.3 V, -40.0 C, 0.1 mA

gm_ea 337 uS, Cc 9.02 pF, gm_pass 3.13 mS, C_out 101 pF, supply to FB 1.16 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 84.0 | 83.5 | 72.7 | 53.0 | 31.4 | 10.7 | 4.9 | 43.7 |
| PSRR, transistors | 83.9 | 83.6 | 73.0 | 53.3 | 31.4 | 10.6 | 5.3 | 40.2 |
| output impedance, model | 0.0949 | 0.0958 | 0.157 | 1.26 | 12.5 | 110 | 247 | 15.8 |

## tt, 3.3 V, -40.0 C, 1 mA

gm_ea 337 uS, Cc 9.02 pF, gm_pass 12 mS, C_out 101 pF, supply to FB 1.16 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 106.1 | 92.9 | 73.0 | 53.0 | 31.4 | 11.2 | -0.4 | 33.0 |
| PSRR, transistors | 107.2 | 93.7 | 73.3 | 53.3 | 31.4 | 11.1 | -4.7 | 30.4 |
| output impedance, model | 0.019 | 0.0193 | 0.0386 | 0.337 | 3.35 | 27.8 | 127 | 16 |

## tt, 3.3 V, -40.0 C, 10 mA

gm_ea 337 uS, Cc 9.02 pF, gm_pass 42.9 mS, C_out 101 pF, supply to FB 1.16 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 81.6 | 81.3 | 72.5 | 53.0 | 31.4 | 11.4 | 3.3 | 21.6 |
| PSRR, transistors | 81.7 | 81.4 | 72.7 | 53.2 | 31.4 | 11.4 | 1.0 | 19.6 |
| output impedance, model | 0.00337 | 0.0035 | 0.0101 | 0.0951 | 0.948 | 7.6 | 24.1 | 16.5 |

## tt, 3.3 V, 125.0 C, 0.1 mA

gm_ea 228 uS, Cc 9.02 pF, gm_pass 2.08 mS, C_out 101 pF, supply to FB 0.979 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 79.0 | 78.5 | 67.7 | 48.0 | 26.7 | 7.5 | 10.3 | 45.9 |
| PSRR, transistors | 79.0 | 78.6 | 68.3 | 48.3 | 26.6 | 7.2 | 10.9 | 42.3 |
| output impedance, model | 0.286 | 0.287 | 0.398 | 2.78 | 27.6 | 234 | 198 | 15.7 |

## tt, 3.3 V, 125.0 C, 1 mA

gm_ea 228 uS, Cc 9.02 pF, gm_pass 8.96 mS, C_out 101 pF, supply to FB 0.979 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 84.2 | 82.7 | 67.9 | 47.9 | 26.7 | 8.4 | -0.9 | 35.6 |
| PSRR, transistors | 84.2 | 82.9 | 68.4 | 48.3 | 26.6 | 8.2 | -3.7 | 32.5 |
| output impedance, model | 0.042 | 0.0425 | 0.0783 | 0.662 | 6.58 | 50.1 | 178 | 15.9 |

## tt, 3.3 V, 125.0 C, 10 mA

gm_ea 228 uS, Cc 9.02 pF, gm_pass 33.2 mS, C_out 101 pF, supply to FB 0.979 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 73.3 | 73.2 | 66.8 | 47.9 | 26.7 | 8.9 | 2.8 | 24.1 |
| PSRR, transistors | 73.3 | 73.2 | 67.2 | 48.2 | 26.6 | 8.7 | 0.4 | 21.6 |
| output impedance, model | 0.00605 | 0.00632 | 0.0191 | 0.181 | 1.8 | 12.9 | 33 | 16.2 |

## slow, 2.7 V, -40.0 C, 0.1 mA

gm_ea 325 uS, Cc 9.92 pF, gm_pass 3.02 mS, C_out 111 pF, supply to FB 0.903 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 70.8 | 70.7 | 68.0 | 51.1 | 29.2 | 10.0 | 6.2 | 45.3 |
| PSRR, transistors | 70.7 | 70.7 | 68.3 | 51.7 | 29.1 | 9.9 | 7.1 | 41.3 |
| output impedance, model | 0.0464 | 0.0486 | 0.153 | 1.46 | 14.5 | 120 | 223 | 14.4 |

## slow, 2.7 V, -40.0 C, 1 mA

gm_ea 325 uS, Cc 9.92 pF, gm_pass 11.7 mS, C_out 111 pF, supply to FB 0.903 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 70.7 | 70.7 | 68.0 | 51.1 | 29.2 | 10.6 | -0.6 | 34.7 |
| PSRR, transistors | 70.7 | 70.7 | 68.3 | 51.6 | 29.2 | 10.5 | -6.6 | 31.6 |
| output impedance, model | 0.012 | 0.0126 | 0.0404 | 0.386 | 3.85 | 29.8 | 135 | 14.5 |

## slow, 2.7 V, -40.0 C, 10 mA

gm_ea 325 uS, Cc 9.92 pF, gm_pass 41.3 mS, C_out 111 pF, supply to FB 0.903 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 70.4 | 70.4 | 67.8 | 51.1 | 29.2 | 10.9 | 3.5 | 23.3 |
| PSRR, transistors | 70.4 | 70.4 | 68.1 | 51.6 | 29.1 | 10.8 | 0.6 | 20.8 |
| output impedance, model | 0.00358 | 0.00374 | 0.0116 | 0.11 | 1.1 | 8.16 | 24.6 | 14.9 |

## slow, 2.7 V, 125.0 C, 0.1 mA

gm_ea 220 uS, Cc 9.92 pF, gm_pass 2.01 mS, C_out 111 pF, supply to FB 0.725 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 77.2 | 76.7 | 66.0 | 46.3 | 25.2 | 7.0 | 11.6 | 47.0 |
| PSRR, transistors | 77.2 | 76.8 | 66.8 | 46.8 | 25.2 | 6.6 | 12.3 | 43.3 |
| output impedance, model | 0.119 | 0.123 | 0.343 | 3.21 | 32 | 252 | 178 | 14.3 |

## slow, 2.7 V, 125.0 C, 1 mA

gm_ea 220 uS, Cc 9.92 pF, gm_pass 8.75 mS, C_out 111 pF, supply to FB 0.725 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 77.4 | 76.9 | 66.0 | 46.3 | 25.2 | 8.0 | -1.1 | 37.3 |
| PSRR, transistors | 77.4 | 77.0 | 66.8 | 46.8 | 25.2 | 7.8 | -3.5 | 33.7 |
| output impedance, model | 0.0239 | 0.025 | 0.0793 | 0.757 | 7.52 | 52.7 | 191 | 14.4 |

## slow, 2.7 V, 125.0 C, 10 mA

gm_ea 220 uS, Cc 9.92 pF, gm_pass 32 mS, C_out 111 pF, supply to FB 0.725 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 76.3 | 75.9 | 65.9 | 46.3 | 25.2 | 8.6 | 2.8 | 25.7 |
| PSRR, transistors | 76.3 | 76.0 | 66.6 | 46.8 | 25.1 | 8.3 | 0.0 | 22.8 |
| output impedance, model | 0.00657 | 0.00689 | 0.022 | 0.21 | 2.08 | 13.6 | 34.7 | 14.7 |

## fast, 3.6 V, -40.0 C, 0.1 mA

gm_ea 348 uS, Cc 8.12 pF, gm_pass 3.25 mS, C_out 91 pF, supply to FB 1.26 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 78.6 | 78.5 | 73.3 | 54.8 | 33.4 | 11.5 | 3.5 | 41.9 |
| PSRR, transistors | 78.5 | 78.5 | 73.6 | 55.0 | 33.4 | 11.5 | 3.5 | 38.8 |
| output impedance, model | 0.212 | 0.212 | 0.238 | 1.1 | 10.7 | 98.5 | 277 | 17.5 |

## fast, 3.6 V, -40.0 C, 1 mA

gm_ea 347 uS, Cc 8.12 pF, gm_pass 12.3 mS, C_out 91 pF, supply to FB 1.26 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 86.1 | 85.6 | 74.5 | 54.8 | 33.4 | 11.9 | 0.1 | 31.2 |
| PSRR, transistors | 86.2 | 85.7 | 74.7 | 54.9 | 33.4 | 11.9 | -3.4 | 29.0 |
| output impedance, model | 0.042 | 0.0421 | 0.0512 | 0.296 | 2.92 | 25.6 | 116 | 17.8 |

## fast, 3.6 V, -40.0 C, 10 mA

gm_ea 347 uS, Cc 8.12 pF, gm_pass 44.3 mS, C_out 91 pF, supply to FB 1.26 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 70.1 | 70.1 | 68.8 | 54.6 | 33.4 | 12.1 | 3.3 | 19.7 |
| PSRR, transistors | 70.1 | 70.1 | 68.8 | 54.7 | 33.3 | 12.1 | 1.3 | 18.1 |
| output impedance, model | 0.00549 | 0.00555 | 0.0099 | 0.0825 | 0.822 | 7.01 | 23 | 18.5 |

## fast, 3.6 V, 125.0 C, 0.1 mA

gm_ea 235 uS, Cc 8.13 pF, gm_pass 2.15 mS, C_out 91.1 pF, supply to FB 1.1 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 73.3 | 73.2 | 68.0 | 49.5 | 28.2 | 8.1 | 8.9 | 44.4 |
| PSRR, transistors | 73.3 | 73.2 | 68.5 | 49.8 | 28.1 | 7.9 | 9.3 | 41.0 |
| output impedance, model | 0.623 | 0.623 | 0.667 | 2.46 | 23.7 | 213 | 221 | 17.5 |

## fast, 3.6 V, 125.0 C, 1 mA

gm_ea 235 uS, Cc 8.13 pF, gm_pass 9.17 mS, C_out 91.1 pF, supply to FB 1.1 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 75.1 | 75.0 | 68.4 | 49.4 | 28.2 | 8.9 | -0.5 | 33.8 |
| PSRR, transistors | 75.1 | 75.0 | 68.9 | 49.8 | 28.1 | 8.8 | -3.4 | 31.1 |
| output impedance, model | 0.0933 | 0.0934 | 0.11 | 0.583 | 5.75 | 46.9 | 164 | 17.7 |

## fast, 3.6 V, 125.0 C, 10 mA

gm_ea 235 uS, Cc 8.13 pF, gm_pass 34.3 mS, C_out 91.1 pF, supply to FB 1.1 pF.

| | 10 | 100 | 1000 | 10000 | 100000 | 1e+06 | 1e+07 | 1e+08 |
|---|---|---|---|---|---|---|---|---|
| PSRR, model | 63.4 | 63.4 | 62.5 | 49.2 | 28.1 | 9.4 | 2.8 | 22.3 |
| PSRR, transistors | 63.4 | 63.4 | 62.5 | 49.5 | 28.1 | 9.2 | 0.7 | 20.2 |
| output impedance, model | 0.00931 | 0.00944 | 0.0183 | 0.157 | 1.57 | 12.1 | 31.2 | 18.2 |
