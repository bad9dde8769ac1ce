# Mismatch beyond the accuracy rows

Thirty fixed-seed mismatch samples at the slow corner (ss, 2.7 V, -40 C, wcs resistors and capacitors), with ldo_ea and ldo_bias extracted and the other blocks as schematics, on commit ca063d5 (the release testbench on the later commit that limits its steps). None of these runs is part of CI.

| Figure | Limit | Least | Greatest | Sigma | Command |
|---|---|---|---|---|---|
| least mirror headroom through the load step, mV | at least 0 | 33.5 | 40.8 | 1.70 | `signoff sim signoff/ldo.toml mirrors --corner slow --samples 30 -j 2` |
| phase margin at 0.1 mA, deg | at least 45 | 57.8 | 61.4 | 0.90 | `signoff sim signoff/ldo.toml loop --corner slow --samples 30 --at iload=1e-4 -j 2` |
| unity-gain frequency at 0.1 mA, MHz | | 3.76 | 3.98 | 0.053 | the same run |
| gain margin at 0.1 mA, dB | | 7.68 | 8.14 | 0.12 | the same run |
| output after power-up, three cases, V | 1.14 to 1.26 | 1.195 | 1.203 | 0.0017 | `signoff sim runs/mismatch.toml release startup --corner slow --samples 30 -j 3` |
| peak during power-up, V | at most 1.32 | 1.196 | 1.239 | 0.0017 | the same run |
| settling time after power-up, us | | 12.8 | 15.6 | 0.51 | the same run |
| supply at which the hold lets go on a 1 ms ramp, V | at most 2.7 | 2.183 | 2.425 | 0.046 | `signoff sim runs/mismatch.toml release --corner slow --samples 30 -j 4` |
| peak of VOUT on the 1 ms ramp, V | at most 1.32 | 1.228 | 1.236 | 0.0018 | the same run |
| output once the 1 ms ramp is up, V | 1.14 to 1.26 | 1.195 | 1.203 | 0.0019 | the same run |

The mirrors run took 14.5 minutes wall and 28.8 CPU minutes, the loop run 14.0 and 27.6, the start-up run 21.4 and 63.7, and the release run 11.1 and 41.4. Every sample meets every limit.

In the first run of benches/release.sp, with steps of up to 1 us, 15 of the 30 samples stopped on a step too small just as the hold let go, where VG falls by 0.8 V within 0.1 us. At 0.2 us the same 15 samples stopped again. At 50 ns every sample ran, and those are the figures above.
