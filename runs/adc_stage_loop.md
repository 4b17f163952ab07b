# adc_stage loop gain and phase margin

The loop bench (benches/loop.sp, bomcellsizer/loop.py) breaks each op-amp loop at the op-amp's output net with Tian's probe and runs two AC analyses at nine input currents from 0 to 4 uA, 31.25 nA either side of the threshold included. A1 drives G1, A2 drives G2 and A3 drives G3. Each table gives the least phase margin of each loop over the nine inputs, with the input where it occurs. Each run folder's loop.md holds all 27 rows.

## Tracking nulling resistors, 67edd76

The A1 and A2 nulling resistors are gated from the diode MNZD (designs/adc_stage/sizing-notes.md, section Compensation). The schematic runs come from `signoff sim signoff/adc_stage.toml loop --schematic -j 5` and the extracted ones from `signoff run signoff/adc_stage.toml -j 6`, both at 67edd76.

### Schematic

| corner | A1 margin (deg) at IIN | A2 margin (deg) at IIN | A3 margin (deg) | least loop gain (dB) | A1 unity (MHz) | A2 unity (MHz) |
|---|---|---|---|---|---|---|
| tt | 76.2 at 0 | 82.9 at 0 | 118.6 | 94.7 | 0.63 to 1.61 | 0.33 to 0.49 |
| ss_hot | 58.1 at 0 | 83.2 at 0 | 100.3 | 93.1 | 0.46 to 1.74 | 0.26 to 0.49 |
| ff_cold | 83.2 at 0 | 77.4 at 0 | 105.2 | 95.0 | 0.83 to 1.32 | 0.41 to 0.46 |
| sf | 72.3 at 0 | 83.0 at 0 | 121.4 | 95.1 | 0.64 to 1.70 | 0.33 to 0.51 |
| fs | 80.2 at 0 | 82.8 at 0 | 115.6 | 94.3 | 0.63 to 1.52 | 0.33 to 0.47 |

### Extracted

| corner | A1 margin (deg) at IIN | A2 margin (deg) at IIN | A3 margin (deg) | least loop gain (dB) | A1 unity (MHz) | A2 unity (MHz) |
|---|---|---|---|---|---|---|
| tt | 63.6 at 0 | 61.7 at 0 | 100.4 | 94.7 | 0.57 to 0.93 | 0.31 to 0.34 |
| ss_hot | 56.2 at 0 | 61.3 at 0 | 89.9 | 93.1 | 0.44 to 0.92 | 0.25 to 0.31 |
| ff_cold | 60.5 at 0 | 57.0 at 0 | 90.3 | 95.0 | 0.72 to 0.96 | 0.34 to 0.39 |
| sf | 61.5 at 0 | 61.7 at 0 | 99.9 | 95.1 | 0.57 to 0.97 | 0.32 to 0.35 |
| fs | 65.6 at 0 | 61.5 at 0 | 99.2 | 94.3 | 0.57 to 0.90 | 0.31 to 0.33 |

Both rows pass at every corner after extraction, the phase margin with 11.2 deg to spare at ss_hot. Each loop now has its least margin at IIN = 0, where gm is smallest and the crossover gm(pair)/Cc lies closest to the second pole, and the margin grows with the input instead of falling.

## With the comparator of bfe5e17, 8979299

The comparator's inverter chain grew by two devices and the layout's rows moved. The signoff run of the clean-clone CI run of 8979299 gives after extraction:

| corner | A1 margin (deg) at IIN | A2 margin (deg) at IIN | A3 margin (deg) | least loop gain (dB) | A1 unity (MHz) | A2 unity (MHz) |
|---|---|---|---|---|---|---|
| tt | 55.2 at 0 | 58.7 at 0 | 99.9 | 94.7 | 0.56 to 1.10 | 0.30 to 0.32 |
| ss_hot | 46.6 at 0 | 59.0 at 0 | 89.4 | 93.1 | 0.43 to 1.03 | 0.24 to 0.29 |
| ff_cold | 57.3 at 0 | 53.1 at 0 | 89.2 | 95.0 | 0.72 to 1.11 | 0.32 to 0.39 |
| sf | 52.7 at 0 | 58.8 at 0 | 100.3 | 95.1 | 0.57 to 1.13 | 0.31 to 0.33 |
| fs | 57.6 at 0 | 58.4 at 0 | 98.1 | 94.3 | 0.56 to 1.07 | 0.30 to 0.32 |

A1 now crosses over at 1.03 MHz at ss_hot and IIN = 0, where the layout of 67edd76 gave 0.92 MHz, and keeps 46.6 deg, 1.6 deg above the row. The row passes at every corner, but A1's margin at IIN = 0 is now the stage's thinnest, and the next layout change must be checked against it.

## Fixed nulling resistors, 1a454b1

The stacks of triode devices had their gates at VDD. The design is that of 1a454b1, unchanged at 5f803ab, where the bench was added. The runs were made with `signoff sim signoff/adc_stage.toml loop --schematic -j 5` and `signoff sim signoff/adc_stage.toml loop -j 3` at 5f803ab.

### Schematic

| corner | A1 margin (deg) at IIN | A2 margin (deg) at IIN | A3 margin (deg) | least loop gain (dB) | A2 unity at 4 uA (MHz) |
|---|---|---|---|---|---|
| tt | 25.6 at 4u | 31.8 at 4u | 118.2 | 93.6 | 3.03 |
| ss_hot | 2.9 at 4u | 26.5 at 4u | 110.0 | 91.9 | 2.80 |
| ff_cold | 40.3 at 0 | 35.8 at 4u | 104.8 | 93.8 | 3.20 |
| sf | 19.7 at 4u | 30.5 at 4u | 120.9 | 94.0 | 3.10 |
| fs | 33.2 at 4u | 33.2 at 4u | 115.2 | 93.2 | 2.96 |

### Extracted

| corner | A1 margin (deg) at IIN | A2 margin (deg) at IIN | A3 margin (deg) | least loop gain (dB) | A2 unity at 4 uA (MHz) |
|---|---|---|---|---|---|
| tt | 42.3 at 0 | 20.4 at 4u | 99.5 | 93.6 | 1.74 |
| ss_hot | 29.7 at 4u | 13.3 at 4u | 93.3 | 91.9 | 1.52 |
| ff_cold | 26.5 at 0 | 25.4 at 4u | 89.2 | 93.8 | 1.90 |
| sf | 43.7 at 0 | 19.0 at 4u | 100.7 | 94.0 | 1.76 |
| fs | 40.6 at 0 | 22.0 at 4u | 97.8 | 93.2 | 1.71 |

The loop gain row passes with more than 50 dB to spare, and the phase-margin row fails at every corner. At tt after extraction A2 keeps 47.6 deg at IIN = 0 and falls steadily to 20.4 deg at 4 uA.

### Reading

A2's loop has a flat band of gain gm(A2 pair) Rz above the nulling zero 1/(Rz CA2), followed by two poles near 0.5 MHz, gm(MPTA) CA2 / (C1 C2 + CA2 (C1 + C2)) with C1 = C(G2) and C2 = C(T), and 1/(Rz C1 C2 / (C1 + C2)). At tt and 4 uA on the schematic the loop shows that flat band at 23 dB between 0.1 and 0.3 MHz and a second-order fall to unity at 3 MHz. The crossover therefore lies beyond both poles whenever gm(A2 pair) Rz is well above one. A smaller Rz lowers the band but moves the zero into the right half-plane at IIN = 0, where 1/gm(MPTA) is about 1.9 Mohm.

A schematic run with each net's extracted capacitance added to VSS, made with a study script that is not kept in the repository, gives 21.8 deg at 4 uA and 51.9 deg at IIN = 0 at tt, close to the extracted 20.4 and 47.6 deg, so A2's loss after extraction is the wiring capacitance. For A1 that model gives 33.7 deg at 4 uA against 59.3 deg extracted, so A1's wiring acts through its resistance too.

### Sizes tried

These were run on schematic netlists written from sizing.toml with keys changed, each net's extracted capacitance of 1a454b1 added to VSS, with a study script that is not kept in the repository. The figures are A2's margin at IIN = 0, 0.25, 1 and 4 uA at tt unless a corner is named.

| change | A2 margin (deg) |
|---|---|
| fixed resistor, 4 to 12 devices, CA2 16 to 40 um, tail IREF/8 or IREF/16 | never 45 at both ends, best 45/98/78/44 |
| A2 tail on G1 instead of G3, CA2 28 um, 6 resistor devices | 67/68/81/70, but a crossover of 30 kHz at IIN = 0 |
| A2 tail on G1 with a floor on G3 | below 0 at IIN = 0 in every size tried |
| resistors on ZG, diode 8 stacked, 1 resistor device | -28 at IIN = 0, the zero in the right half-plane |
| resistors on ZG, CA2 28 um, two 0.3/6 um, diode 0.4/10 um 4 stacked, tail IREF/16 | 59/68/75/76, and at least 54.6 at all five corners and nine inputs (ff_cold, IIN = 0) |
| as above with CA2 24 um | 48.5 at ff_cold, IIN = 0 |
| as above with the diode 2 stacked and the resistors widened | 51.2 at ff_cold, IIN = 0 |

For A1 on ZG, CA1 of 20 um reached 40.9 deg and 22 um 43.3 deg at ff_cold and IIN = 0, and CA1 of 26 um with a 1.5/10 um resistor kept at least 54.6 deg.

## Check against a hand loop

tests/test_loop.py runs the probe on a loop of two ideal transconductors, T(s) = 100 / ((1 + s/p1)(1 + s/p2)) with p1 = 1/(50 kohm 2 pF) and p2 = 1/(1 Mohm 10 pF), whose gain of 40 dB, unity frequency of 1.251 MHz and margin of 52.56 deg follow in closed form. The probe's return ratio matches T(s) within 1e-4 at every frequency, and the figures match within 0.01 dB, 1 % and 0.3 deg.
