# A2 and A1 compensation against the small steps

Each row is one netlist written from designs/adc_stage/sizing.toml of 6cea8c2 with the keys shown changed (the sweeps ran on that same file before it was committed), run by `python3 -m bomcellsizer bench adc_stage smallstep --corner CORNER --netlist NETLIST --jobs 1` on the schematic. A figure is the recover time in us of that step. A miss gives IOUT's distance from its DC final value at the end of the 10 us window. The design keeps A2 capacitor 16 um, 16 resistor devices, tail 1.0 um, and A1 capacitor 20 um, 2 resistor devices. The rows with 32 resistor devices gave no result at tt and ff_cold, because ngspice ended without tables. The table was put together from the printed figures and failure messages of those runs by a one-off script that is not kept.

| change | corner | 62n | 125n | 1969n | 4u | 0_to_16n | 4u_to_16n |
|---|---|---|---|---|---|---|---|
| A2.capacitor_side = 8.0, A2.resistor.stack = 2 | tt | -613 nA | -756 nA | -4593 nA | 4.39 | +3180 nA | -528 nA |
| A2.capacitor_side = 8.0, A2.resistor.stack = 2 | ss_hot | -635 nA | +2462 nA | 5.19 | 0.32 | -545 nA | +2749 nA |
| A2.capacitor_side = 8.0, A2.resistor.stack = 2 | ff_cold | -632 nA | -760 nA | -1559 nA | -105 nA | -531 nA | -531 nA |
| A2.capacitor_side = 8.0, A2.resistor.stack = 4 | tt | +3515 nA | +2198 nA | 0.56 | 0.25 | -531 nA | -521 nA |
| A2.capacitor_side = 8.0, A2.resistor.stack = 4 | ss_hot | +290 nA | +618 nA | 0.30 | 0.22 | -531 nA | +440 nA |
| A2.capacitor_side = 8.0, A2.resistor.stack = 4 | ff_cold | -635 nA | -752 nA | 2.60 | 0.39 | -531 nA | -531 nA |
| A2.capacitor_side = 8.0, A2.resistor.stack = 8 | tt | -8 nA | 3.11 | 0.27 | 0.20 | +595 nA | -530 nA |
| A2.capacitor_side = 8.0, A2.resistor.stack = 8 | ss_hot | 1.26 | 0.71 | 0.27 | 0.22 | 2.88 | -62 nA |
| A2.capacitor_side = 8.0, A2.resistor.stack = 8 | ff_cold | -633 nA | +69 nA | 0.28 | 0.20 | -531 nA | -531 nA |
| A2.capacitor_side = 8.0, A2.resistor.stack = 16 | tt | 0.61 | 0.56 | 0.23 | 0.18 | 1.17 | 7.55 |
| A2.capacitor_side = 8.0, A2.resistor.stack = 16 | ss_hot | 0.60 | 0.54 | 0.25 | 0.21 | 0.88 | 8.55 |
| A2.capacitor_side = 8.0, A2.resistor.stack = 16 | ff_cold | 0.56 | 0.52 | 0.22 | 0.16 | 1.16 | 8.12 |
| A2.capacitor_side = 12.0, A2.resistor.stack = 2 | tt | -624 nA | -760 nA | -1804 nA | 0.60 | -254 nA | -531 nA |
| A2.capacitor_side = 12.0, A2.resistor.stack = 2 | ss_hot | +3618 nA | -759 nA | 1.25 | 0.36 | -531 nA | +1829 nA |
| A2.capacitor_side = 12.0, A2.resistor.stack = 2 | ff_cold | -635 nA | -760 nA | -4397 nA | 7.75 | -280 nA | -531 nA |
| A2.capacitor_side = 12.0, A2.resistor.stack = 4 | tt | -509 nA | -748 nA | 0.38 | 0.28 | +4039 nA | -531 nA |
| A2.capacitor_side = 12.0, A2.resistor.stack = 4 | ss_hot | -317 nA | -758 nA | 0.41 | 0.22 | +3558 nA | -172 nA |
| A2.capacitor_side = 12.0, A2.resistor.stack = 4 | ff_cold | +2792 nA | -760 nA | 0.90 | 0.27 | -530 nA | -531 nA |
| A2.capacitor_side = 12.0, A2.resistor.stack = 8 | tt | -26 nA | 3.32 | 0.28 | 0.20 | -494 nA | -531 nA |
| A2.capacitor_side = 12.0, A2.resistor.stack = 8 | ss_hot | 0.92 | 0.83 | 0.27 | 0.22 | 2.81 | -20 nA |
| A2.capacitor_side = 12.0, A2.resistor.stack = 8 | ff_cold | -635 nA | -758 nA | 0.30 | 0.20 | +3828 nA | -531 nA |
| A2.capacitor_side = 12.0, A2.resistor.stack = 16 | tt | 0.69 | 0.62 | 0.22 | 0.17 | 0.91 | +121 nA |
| A2.capacitor_side = 12.0, A2.resistor.stack = 16 | ss_hot | 0.64 | 0.56 | 0.25 | 0.21 | 1.27 | +134 nA |
| A2.capacitor_side = 12.0, A2.resistor.stack = 16 | ff_cold | 0.63 | 0.59 | 0.23 | 0.05 | 1.43 | 9.87 |
| A2.capacitor_side = 16.0, A2.resistor.stack = 2 | tt | -635 nA | -760 nA | -5601 nA | 0.40 | -531 nA | -531 nA |
| A2.capacitor_side = 16.0, A2.resistor.stack = 2 | ss_hot | -635 nA | -760 nA | 1.08 | 0.37 | -531 nA | -531 nA |
| A2.capacitor_side = 16.0, A2.resistor.stack = 2 | ff_cold | -635 nA | -761 nA | -491 nA | 1.55 | -531 nA | +475 nA |
| A2.capacitor_side = 16.0, A2.resistor.stack = 4 | tt | -635 nA | -760 nA | 0.44 | 0.29 | -531 nA | -531 nA |
| A2.capacitor_side = 16.0, A2.resistor.stack = 4 | ss_hot | -634 nA | +3797 nA | 0.43 | 0.22 | -531 nA | -531 nA |
| A2.capacitor_side = 16.0, A2.resistor.stack = 4 | ff_cold | -635 nA | +444 nA | 0.73 | 0.29 | -531 nA | -514 nA |
| A2.capacitor_side = 16.0, A2.resistor.stack = 8 | tt | +11 nA | 3.26 | 0.29 | 0.20 | -546 nA | -531 nA |
| A2.capacitor_side = 16.0, A2.resistor.stack = 8 | ss_hot | 1.07 | 0.96 | 0.27 | 0.22 | 2.42 | -531 nA |
| A2.capacitor_side = 16.0, A2.resistor.stack = 8 | ff_cold | -635 nA | -760 nA | 0.31 | 0.20 | -531 nA | -533 nA |
| A2.capacitor_side = 16.0, A2.resistor.stack = 16 | tt | 0.77 | 0.68 | 0.22 | 0.17 | 1.15 | -531 nA |
| A2.capacitor_side = 16.0, A2.resistor.stack = 16 | ss_hot | 0.67 | 0.57 | 0.25 | 0.21 | 1.78 | -531 nA |
| A2.capacitor_side = 16.0, A2.resistor.stack = 16 | ff_cold | 0.72 | 0.66 | 0.23 | 0.05 | 1.67 | -532 nA |
| A2.tail.w = 0.5, A2.capacitor_side = 8.0, A2.resistor.stack = 16 | tt | 0.76 | 0.70 | 0.09 | 0.07 | 1.61 | +14 nA |
| A2.tail.w = 0.5, A2.capacitor_side = 8.0, A2.resistor.stack = 16 | ss_hot | 0.80 | 0.73 | 0.10 | 0.08 | 1.13 | 9.68 |
| A2.tail.w = 0.5, A2.capacitor_side = 8.0, A2.resistor.stack = 16 | ff_cold | 0.69 | 0.65 | 0.08 | 0.06 | 1.56 | -13 nA |
| A2.tail.w = 0.5, A2.capacitor_side = 8.0, A2.resistor.stack = 24 | tt | 0.67 | 0.61 | 0.09 | 0.07 | 0.92 | +27 nA |
| A2.tail.w = 0.5, A2.capacitor_side = 8.0, A2.resistor.stack = 24 | ss_hot | 0.69 | 0.61 | 0.10 | 0.08 | 1.02 | 8.14 |
| A2.tail.w = 0.5, A2.capacitor_side = 8.0, A2.resistor.stack = 24 | ff_cold | 0.61 | 0.57 | 0.08 | 0.06 | 0.80 | 9.63 |
| A2.tail.w = 0.5, A2.capacitor_side = 8.0, A2.resistor.stack = 32 | tt | no result | no result | no result | no result | no result | no result |
| A2.tail.w = 0.5, A2.capacitor_side = 8.0, A2.resistor.stack = 32 | ss_hot | 0.65 | 0.58 | 0.10 | 0.08 | 0.95 | -34 nA |
| A2.tail.w = 0.5, A2.capacitor_side = 8.0, A2.resistor.stack = 32 | ff_cold | no result | no result | no result | no result | no result | no result |
| A2.tail.w = 0.5, A2.capacitor_side = 12.0, A2.resistor.stack = 16 | tt | 0.85 | 0.77 | 0.09 | 0.07 | 1.17 | +507 nA |
| A2.tail.w = 0.5, A2.capacitor_side = 12.0, A2.resistor.stack = 16 | ss_hot | 0.86 | 0.77 | 0.10 | 0.08 | 1.35 | +434 nA |
| A2.tail.w = 0.5, A2.capacitor_side = 12.0, A2.resistor.stack = 16 | ff_cold | 0.79 | 0.72 | 0.08 | 0.06 | 1.86 | +2185 nA |
| A2.tail.w = 0.5, A2.capacitor_side = 12.0, A2.resistor.stack = 24 | tt | 0.70 | 0.64 | 0.09 | 0.07 | 1.08 | +667 nA |
| A2.tail.w = 0.5, A2.capacitor_side = 12.0, A2.resistor.stack = 24 | ss_hot | 0.68 | 0.59 | 0.10 | 0.08 | 1.14 | -41 nA |
| A2.tail.w = 0.5, A2.capacitor_side = 12.0, A2.resistor.stack = 24 | ff_cold | 0.65 | 0.60 | 0.08 | 0.07 | 0.99 | +1462 nA |
| A2.tail.w = 0.5, A2.capacitor_side = 12.0, A2.resistor.stack = 32 | tt | no result | no result | no result | no result | no result | no result |
| A2.tail.w = 0.5, A2.capacitor_side = 12.0, A2.resistor.stack = 32 | ss_hot | 0.62 | 0.52 | 0.10 | 0.08 | 0.99 | -102 nA |
| A2.tail.w = 0.5, A2.capacitor_side = 12.0, A2.resistor.stack = 32 | ff_cold | no result | no result | no result | no result | no result | no result |
| A2.tail.w = 1.0, A2.capacitor_side = 8.0, A2.resistor.stack = 16 | tt | 0.61 | 0.56 | 0.23 | 0.18 | 1.17 | 7.55 |
| A2.tail.w = 1.0, A2.capacitor_side = 8.0, A2.resistor.stack = 16 | ss_hot | 0.60 | 0.54 | 0.25 | 0.21 | 0.88 | 8.55 |
| A2.tail.w = 1.0, A2.capacitor_side = 8.0, A2.resistor.stack = 16 | ff_cold | 0.56 | 0.52 | 0.22 | 0.16 | 1.16 | 8.12 |
| A2.tail.w = 1.0, A2.capacitor_side = 8.0, A2.resistor.stack = 24 | tt | 0.54 | 0.49 | 0.21 | 0.17 | 0.68 | 9.14 |
| A2.tail.w = 1.0, A2.capacitor_side = 8.0, A2.resistor.stack = 24 | ss_hot | 0.55 | 0.50 | 0.25 | 0.21 | 0.72 | 9.31 |
| A2.tail.w = 1.0, A2.capacitor_side = 8.0, A2.resistor.stack = 24 | ff_cold | 0.51 | 0.47 | 0.20 | 0.05 | 0.86 | 7.96 |
| A2.tail.w = 1.0, A2.capacitor_side = 8.0, A2.resistor.stack = 32 | tt | no result | no result | no result | no result | no result | no result |
| A2.tail.w = 1.0, A2.capacitor_side = 8.0, A2.resistor.stack = 32 | ss_hot | 0.54 | 0.49 | 0.25 | 0.21 | 0.68 | -27 nA |
| A2.tail.w = 1.0, A2.capacitor_side = 8.0, A2.resistor.stack = 32 | ff_cold | no result | no result | no result | no result | no result | no result |
| A2.tail.w = 1.0, A2.capacitor_side = 12.0, A2.resistor.stack = 16 | tt | 0.69 | 0.62 | 0.22 | 0.17 | 0.91 | +121 nA |
| A2.tail.w = 1.0, A2.capacitor_side = 12.0, A2.resistor.stack = 16 | ss_hot | 0.64 | 0.56 | 0.25 | 0.21 | 1.27 | +134 nA |
| A2.tail.w = 1.0, A2.capacitor_side = 12.0, A2.resistor.stack = 16 | ff_cold | 0.63 | 0.59 | 0.23 | 0.05 | 1.43 | 9.87 |
| A2.tail.w = 1.0, A2.capacitor_side = 12.0, A2.resistor.stack = 24 | tt | 0.56 | 0.50 | 0.20 | 0.06 | 0.79 | +192 nA |
| A2.tail.w = 1.0, A2.capacitor_side = 12.0, A2.resistor.stack = 24 | ss_hot | 0.54 | 0.49 | 0.25 | 0.21 | 1.35 | -37 nA |
| A2.tail.w = 1.0, A2.capacitor_side = 12.0, A2.resistor.stack = 24 | ff_cold | 0.54 | 0.50 | 0.07 | 0.05 | 0.68 | +52 nA |
| A2.tail.w = 1.0, A2.capacitor_side = 12.0, A2.resistor.stack = 32 | tt | no result | no result | no result | no result | no result | no result |
| A2.tail.w = 1.0, A2.capacitor_side = 12.0, A2.resistor.stack = 32 | ss_hot | 0.53 | 0.49 | 0.25 | 0.21 | 1.30 | -85 nA |
| A2.tail.w = 1.0, A2.capacitor_side = 12.0, A2.resistor.stack = 32 | ff_cold | no result | no result | no result | no result | no result | no result |
| A1.capacitor_side = 10.0, A1.resistor.stack = 1 | tt | 1.30 | 0.83 | 0.25 | 0.20 | +92 nA | -530 nA |
| A1.capacitor_side = 10.0, A1.resistor.stack = 1 | ss_hot | 0.56 | 0.52 | 0.27 | 0.22 | 2.85 | -532 nA |
| A1.capacitor_side = 10.0, A1.resistor.stack = 1 | ff_cold | -378 nA | +116 nA | 0.23 | 0.18 | +1558 nA | +1518 nA |
| A1.capacitor_side = 10.0, A1.resistor.stack = 2 | tt | 0.84 | 0.47 | 0.23 | 0.18 | 1.41 | -531 nA |
| A1.capacitor_side = 10.0, A1.resistor.stack = 2 | ss_hot | 0.54 | 0.50 | 0.26 | 0.21 | 2.00 | -532 nA |
| A1.capacitor_side = 10.0, A1.resistor.stack = 2 | ff_cold | 0.80 | 0.74 | 0.22 | 0.17 | +60 nA | -534 nA |
| A1.capacitor_side = 10.0, A1.resistor.stack = 4 | tt | 0.76 | 0.68 | 0.22 | -17 nA | 1.28 | -531 nA |
| A1.capacitor_side = 10.0, A1.resistor.stack = 4 | ss_hot | 0.50 | 0.47 | -3356 nA | +675 nA | 2.20 | -532 nA |
| A1.capacitor_side = 10.0, A1.resistor.stack = 4 | ff_cold | 0.76 | 0.69 | 0.21 | 0.17 | 1.75 | -533 nA |
| A1.capacitor_side = 14.0, A1.resistor.stack = 1 | tt | 0.59 | 0.55 | 0.25 | 0.19 | 1.68 | -531 nA |
| A1.capacitor_side = 14.0, A1.resistor.stack = 1 | ss_hot | 0.62 | 0.57 | 0.27 | 0.21 | 1.98 | -531 nA |
| A1.capacitor_side = 14.0, A1.resistor.stack = 1 | ff_cold | 0.90 | 0.51 | 0.24 | 0.19 | 7.73 | -533 nA |
| A1.capacitor_side = 14.0, A1.resistor.stack = 2 | tt | 0.63 | 0.56 | 0.23 | 0.18 | 1.22 | -531 nA |
| A1.capacitor_side = 14.0, A1.resistor.stack = 2 | ss_hot | 0.58 | 0.53 | 0.25 | 0.21 | 1.79 | -531 nA |
| A1.capacitor_side = 14.0, A1.resistor.stack = 2 | ff_cold | 0.62 | 0.55 | 0.23 | 0.16 | 1.68 | -533 nA |
| A1.capacitor_side = 14.0, A1.resistor.stack = 4 | tt | 0.76 | 0.68 | 0.22 | +301 nA | 1.25 | -531 nA |
| A1.capacitor_side = 14.0, A1.resistor.stack = 4 | ss_hot | 0.80 | 0.47 | +204 nA | -754 nA | 2.14 | -531 nA |
| A1.capacitor_side = 14.0, A1.resistor.stack = 4 | ff_cold | 0.75 | 0.67 | 0.20 | 0.16 | 1.66 | -532 nA |
| A1.capacitor_side = 20.0, A1.resistor.stack = 1 | tt | 0.71 | 0.65 | 0.26 | 0.06 | 1.32 | -531 nA |
| A1.capacitor_side = 20.0, A1.resistor.stack = 1 | ss_hot | 0.72 | 0.65 | 0.26 | 0.21 | 1.71 | -531 nA |
| A1.capacitor_side = 20.0, A1.resistor.stack = 1 | ff_cold | 0.65 | 0.61 | 0.26 | 0.18 | 1.63 | -532 nA |
| A1.capacitor_side = 20.0, A1.resistor.stack = 2 | tt | 0.77 | 0.68 | 0.22 | 0.17 | 1.15 | -531 nA |
| A1.capacitor_side = 20.0, A1.resistor.stack = 2 | ss_hot | 0.67 | 0.57 | 0.25 | 0.21 | 1.78 | -531 nA |
| A1.capacitor_side = 20.0, A1.resistor.stack = 2 | ff_cold | 0.72 | 0.66 | 0.23 | 0.05 | 1.67 | -532 nA |
| A1.capacitor_side = 20.0, A1.resistor.stack = 4 | tt | 0.79 | 0.70 | 0.22 | -409 nA | 1.28 | -531 nA |
| A1.capacitor_side = 20.0, A1.resistor.stack = 4 | ss_hot | 0.81 | 0.74 | -622 nA | +772 nA | 2.13 | -531 nA |
| A1.capacitor_side = 20.0, A1.resistor.stack = 4 | ff_cold | 0.78 | 0.70 | 0.20 | 0.16 | 1.77 | -531 nA |
