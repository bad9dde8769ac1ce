# Crossings of the corners

The locked corners pair the slow process with 2.7 V and -40 C and the fast process with 3.6 V and 125 C, and the temperature sweeps of the rows reach ss at 125 C and ff at -40 C. These runs take the crossings that the corners leave out: fast and hot at the low supply, slow and hot at the high supply, and the passives against the transistors. They come from runs/crossings.toml, which holds the crossings as corners and which no CI step reads.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ff_2v7_hot | ff | 2.7 V | 125 C | bcs |
| ss_3v6_hot | ss | 3.6 V | 125 C | wcs |
| ss_bcs | ss | 2.7 V | -40 C | bcs |
| ff_wcs | ff | 3.6 V | 125 C | wcs |

## Regulator testbenches

Command: `signoff sim runs/crossings.toml dropout loop psrr loadstep mirrors trimpins trimrange -j 3 --out build/crossings1`, on the schematics of commit 6e7456f (ldo_ea and ldo_bias not yet extracted, ldo_ea still with its estimated wire loads, the mirrors testbench at 100 us). It took 7.6 minutes wall and 21.3 CPU minutes.

| Row | Limit | ff_2v7_hot | ss_3v6_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| dropout, mV | at most 300 | 71.0 | 76.7 | 69.6 | 52.1 |
| phase margin at 0.1 mA, deg | at least 45 | 69.9 | 74.2 | 64.0 | 72.9 |
| phase margin at 10 mA, deg | at least 45 | 103.2 | 110.9 | 104.7 | 111.1 |
| PSRR at 1 kHz, dB | at least 45 | 69.7 | 63.4 | 69.0 | 62.2 |
| PSRR at 100 kHz, dB | at least 20 | 27.3 | 25.8 | 30.9 | 26.5 |
| undershoot, mV | at most 150 | 129.2 | 138.9 | 81.4 | 135.1 |
| peak after the falling edge, V | at most 1.32 | 1.331 | 1.344 | 1.280 | 1.337 |
| mirror margin through the step, mV | at least 0 | 16.7 | 5.8 | 38.1 | 6.4 |
| trim path, kOhm | at most 3 | 1.74 | 1.26 | 2.28 | 1.02 |
| code of open pins | 16 | 16 | 16 | 16 | 16 |
| trim range down, % | at least 5 | 6.05 | 6.05 | 6.06 | 6.05 |
| trim range up, % | at least 5 | 6.46 | 6.46 | 6.45 | 6.46 |
| largest trim step, % | at most 0.5 | 0.464 | 0.464 | 0.458 | 0.461 |

Every block works at every crossing. The only row missed is the peak after the falling load edge, which misses at the locked corners too and stands in signoff/pending as loadstep_peak (runs/loadstep_peak.md). Its worst figure here, 1.344 V at ss, 3.6 V and 125 C, lies below the 1.350 V that the slow corner reaches at 125 C. The mirror margin is lowest at the two hot crossings with wcs capacitors and at 3.6 V (5.8 and 6.4 mV), against 12.0 mV, the least of eight mismatch samples at the fast corner with the core extracted in the CI run of commit 8500e8d, so no crossing row was added for it.

## Start-up and power cycles

Command: `signoff sim runs/crossings.toml startup powercycle -j 2 --out build/crossings2`, on commit e5c58e8 with ldo_ea and the first layout of ldo_bias extracted and the start-up hold as a schematic with MH7. It took 3.8 minutes wall and 7.5 CPU minutes.

| Row | Limit | ff_2v7_hot | ss_3v6_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| output after power-up, V (three cases) | 1.14 to 1.26 | 1.1993 to 1.1994 | 1.1992 to 1.1993 | 1.1993 | 1.1992 to 1.1993 |
| peak during power-up, V | at most 1.32 | 1.210 | 1.218 | 1.246 | 1.217 |
| peak over the 100 us and 1 ms power cycles, V | at most 1.32 | 1.217 | 1.208 | 1.243 | 1.203 |
| output after each power cycle, V | 1.14 to 1.26 | 1.1994 | 1.1993 to 1.1994 | 1.1993 to 1.1994 | 1.1993 |

The hold lets go and the macro powers up at every crossing, with the reference and the bias late as well as together.
