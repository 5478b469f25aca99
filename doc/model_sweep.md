# Model over supply and temperature

Made by `make model-sweep` (model/sweep.py): the model bench's block measurements and fit at the typical process, schematic, fixed seeds. Jitter figures are estimates from simulated sensitivities and device noise. Each point's CPU is that of the whole point, both rates together.

| Supply (V) | Temperature (C) | Rate (MHz) | Band | Lock code | Bandwidth (MHz) | RJ (ps) | Power (mW) | CPU (s) | Result |
|---|---|---|---|---|---|---|---|---|---|
| 1.71 | -40 | 625 | 48 | 32 | 3.74 | 3.24 | 2.096 | 654 | measured |
| 1.71 | -40 | 500 | 33 | 35 | 4.08 | 3.94 | 1.886 | 654 | measured |
| 1.71 | 125 | 625 | 47 | 32 | 3.08 | 3.01 | 2.208 | 607 | measured |
| 1.71 | 125 | 500 | 33 | 24 | 3.56 | 3.69 | 2.000 | 607 | measured |
| 1.80 | 25 | 625 | 46 | 28 | 3.56 | 3.28 | 2.369 | 594 | measured |
| 1.80 | 25 | 500 | 31 | 28 | 3.87 | 4.03 | 2.134 | 594 | measured |
| 1.89 | -40 | 625 | 45 | 33 | 4.30 | 3.60 | 2.563 | 656 | measured |
| 1.89 | -40 | 500 | 30 | 34 | 4.70 | 4.47 | 2.310 | 656 | measured |
| 1.89 | 125 | 625 | 47 | 31 | 3.97 | 3.76 | 2.752 | 490 | measured |
| 1.89 | 125 | 500 | 33 | 29 | 4.51 | 4.54 | 2.466 | 490 | measured |
