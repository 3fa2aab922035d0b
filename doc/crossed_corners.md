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

The run below was made on the circuits of commit 9376c7b (the input stage with its new cascode bias driver, drawn and extracted; the shaper extracted; the other blocks from their schematics) with `signoff sim bench/crossed.toml input shaper noise pdh ramp comparator trigger level stability --corner slow_hot,fast_cold_low,fast_hot_low,typ_wcs,typ_bcs --samples 0 -j 3`.

| Figure | slow_hot | fast_cold_low | fast_hot_low | typ_wcs | typ_bcs | Limit or budget |
|---|---|---|---|---|---|---|
| Peaking time at 5 mA (ns) | 58.5 | 46.4 | 48.7 | 56.6 | 47.6 | 35 to 65 |
| Front-end bow, 1 to 20 mA (%) | 0.30 | 0.06 | 0.09 | 0.04 | 0.31 | |
| Noise, of the 0.2 mA peak (%) | 1.38 | 1.31 | 1.53 | 1.27 | 1.41 | 2 |
| Input impedance at 10 MHz (Ohm) | 45.5 | 35.9 | 47.0 | 36.9 | 41.0 | 50 (stretch) |
| Mirror deviation (%) | 0.032 | 0.023 | 0.235 | 0.050 | 0.072 | 0.5 |
| Input loop margin, worst (deg) | 59.2 | 54.4 | 57.7 | 52.3 | 55.2 | 45 |
| Shaper loop margin, worst (deg) | 69.8 | 62.0 | 62.8 | 68.6 | 60.9 | 45 |
| Peak detector margin, worst (deg) | 63.2 | 59.3 | 57.5 | 62.1 | 57.3 | 45 |
| VRS buffer margin, worst (deg) | 73.6 | 69.7 | 70.2 | 73.3 | 69.1 | 45 |
| Held error's spread over level (mV) | 3.56 | 1.71 | 1.93 | 0.68 | 2.05 | 1 (budget) |
| Peak detector settling in READ (ns) | 33.9 | 23.2 | 27.1 | 30.1 | 27.1 | 100 |
| Ramp slope (V/us) | 1.231 | 1.535 | 1.503 | 1.257 | 1.526 | |
| Ramp nonlinearity (%) | 0.136 | 0.163 | 0.162 | 0.133 | 0.163 | |
| Comparator delay spread, 0.4 to 2.3 V (ns) | 0.44 | 0.40 | 0.45 | 0.38 | 0.38 | 1 (budget) |
| Trigger threshold (mV) | 8.21 | 8.52 | 8.40 | 8.94 | 9.27 | |

## What failed

No block stopped working, and every row held at the five crossings. The peak detector's held error spreads over SH's level by more than its 1 mV budget at four of them, most at slow_hot (3.56 mV), as it does at the locked corners (5.11 mV at slow, 1.29 mV at typical and 2.19 mV at fast, the same bench on the same commit); the whole channel's linearity row takes that spread in. The first run, on the first cut, had found the input loop without gain at slow_hot (review finding V4); that stage now gives 59.2 degrees there.

To see what that spread does to the rows, the whole channel's transfer bench ran once at slow_hot, where the spread is largest, on commit 792962f (`signoff sim bench/crossed.toml transfer --corner slow_hot --samples 0`): ToT at 20 mA 1.351 us, linearity 1.52% and low-end error 5.64%, all inside their limits.
