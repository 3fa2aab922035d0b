# Crossed corners

The locked corners move process, passives, supply and temperature together: slow is ss with wcs passives at 2.97 V and -10 C, fast is ff with bcs passives at 3.63 V and 70 C. bench/crossed.toml adds five corners where they cross, and `make crossed` runs every block bench of bench/blocks.toml there, outside CI.

| Corner | Process | Passives | Supply (V) | Temperature (C) |
|---|---|---|---|---|
| slow_hot | ss | wcs | 2.97 | 70 |
| fast_cold_low | ff | bcs | 2.97 | -10 |
| fast_hot_low | ff | bcs | 2.97 | 70 |
| typ_wcs | tt | wcs | 3.3 | 27 |
| typ_bcs | tt | bcs | 3.3 | 27 |

## Results

The only run so far was made on the first cut, before the repairs of the first cut's review, with `signoff sim bench/crossed.toml input shaper noise pdh ramp comparator trigger level stability --corner slow_hot,fast_cold_low,fast_hot_low,typ_wcs,typ_bcs --samples 0`. It has not been repeated on this commit, so the table describes the circuits it ran on, not the present ones.

| Figure | slow_hot | fast_cold_low | fast_hot_low | typ_wcs | typ_bcs |
|---|---|---|---|---|---|
| Peaking time at 5 mA (ns) | 53.3 | 42.2 | 46.9 | 50.6 | 44.7 |
| Noise, of the 0.2 mA peak (%) | 1.23 | 1.16 | 1.33 | 1.15 | 1.25 |
| Input impedance at 10 MHz (Ohm) | 43.9 | 34.5 | 46.6 | 34.6 | 40.0 |
| Mirror deviation (%) | 0.085 | 0.141 | 0.135 | 0.077 | 0.029 |
| Input loop margin, worst (deg) | no figure | 66.8 | 69.0 | 65.7 | 66.8 |
| Shaper loop margin, worst (deg) | 68.9 | 60.9 | 61.8 | 67.7 | 60.0 |
| VRS buffer margin, worst (deg) | 73.6 | 69.7 | 70.2 | 73.3 | 69.1 |
| Ramp slope (V/us) | 1.231 | 1.535 | 1.503 | 1.257 | 1.526 |
| Ramp nonlinearity (%) | 0.136 | 0.163 | 0.162 | 0.133 | 0.163 |
| Comparator delay spread, 0.4 to 2.3 V (ns) | 0.44 | 0.40 | 0.45 | 0.38 | 0.38 |
| Trigger threshold (mV) | 9.18 | 9.25 | 9.32 | 9.20 | 9.30 |

The peak detector's margin had no figure at any of them, because its 180 uA loaded point had no operating point then (review finding V6).

## What failed

At slow_hot the input stage's loop had no gain with 20 mA DC into IN, as at the locked slow corner: the common-gate gate reached VSS, so the stability bench printed no input margin. That is review finding V4, mended since by sensing the common-gate source below RS, and the locked slow corner now gives a figure. The crossed corners have not been run on the mended stage. Everything else that ran held its limits and budgets there.
