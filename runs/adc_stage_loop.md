# adc_stage loop gain and phase margin

The loop bench (benches/loop.sp, bomcellsizer/loop.py) breaks each op-amp loop at the op-amp's output net with Tian's probe and runs two AC analyses at nine input currents from 0 to 4 uA, 31.25 nA either side of the threshold included. A1 drives G1, A2 drives G2 and A3 drives G3. Each table gives the least phase margin of each loop over the nine inputs, with the input where it occurs.

The design is that of 1a454b1, unchanged at 5f803ab, where the bench was added. The runs were made with `signoff sim signoff/adc_stage.toml loop --schematic -j 5` and `signoff sim signoff/adc_stage.toml loop -j 3` at 5f803ab. Each run folder's loop.md holds all 27 rows.

## Schematic

| corner | A1 margin (deg) at IIN | A2 margin (deg) at IIN | A3 margin (deg) | least loop gain (dB) | A2 unity at 4 uA (MHz) |
|---|---|---|---|---|---|
| tt | 25.6 at 4u | 31.8 at 4u | 118.2 | 93.6 | 3.03 |
| ss_hot | 2.9 at 4u | 26.5 at 4u | 110.0 | 91.9 | 2.80 |
| ff_cold | 40.3 at 0 | 35.8 at 4u | 104.8 | 93.8 | 3.20 |
| sf | 19.7 at 4u | 30.5 at 4u | 120.9 | 94.0 | 3.10 |
| fs | 33.2 at 4u | 33.2 at 4u | 115.2 | 93.2 | 2.96 |

## Extracted

| corner | A1 margin (deg) at IIN | A2 margin (deg) at IIN | A3 margin (deg) | least loop gain (dB) | A2 unity at 4 uA (MHz) |
|---|---|---|---|---|---|
| tt | 42.3 at 0 | 20.4 at 4u | 99.5 | 93.6 | 1.74 |
| ss_hot | 29.7 at 4u | 13.3 at 4u | 93.3 | 91.9 | 1.52 |
| ff_cold | 26.5 at 0 | 25.4 at 4u | 89.2 | 93.8 | 1.90 |
| sf | 43.7 at 0 | 19.0 at 4u | 100.7 | 94.0 | 1.76 |
| fs | 40.6 at 0 | 22.0 at 4u | 97.8 | 93.2 | 1.71 |

The loop gain row passes with more than 50 dB to spare, and the phase-margin row fails at every corner. At tt after extraction A2 keeps 47.6 deg at IIN = 0 and falls steadily to 20.4 deg at 4 uA.

## Reading

A2's loop has a flat band of gain gm(A2 pair) Rz above the nulling zero 1/(Rz CA2), followed by two poles near 0.5 MHz, gm(MPTA) CA2 / (C1 C2 + CA2 (C1 + C2)) with C1 = C(G2) and C2 = C(T), and 1/(Rz C1 C2 / (C1 + C2)). At tt and 4 uA on the schematic the loop shows that flat band at 23 dB between 0.1 and 0.3 MHz and a second-order fall to unity at 3 MHz. The crossover therefore lies beyond both poles whenever gm(A2 pair) Rz is well above one. A smaller Rz lowers the band but moves the zero into the right half-plane at IIN = 0, where 1/gm(MPTA) is about 1.9 Mohm.

A schematic run with each net's extracted capacitance added to VSS, made with a study script that is not kept in the repository, gives 21.8 deg at 4 uA and 51.9 deg at IIN = 0 at tt, close to the extracted 20.4 and 47.6 deg, so A2's loss after extraction is the wiring capacitance. For A1 that model gives 33.7 deg at 4 uA against 59.3 deg extracted, so A1's wiring acts through its resistance too.

## Check against a hand loop

tests/test_loop.py runs the probe on a loop of two ideal transconductors, T(s) = 100 / ((1 + s/p1)(1 + s/p2)) with p1 = 1/(50 kohm 2 pF) and p2 = 1/(1 Mohm 10 pF), whose gain of 40 dB, unity frequency of 1.251 MHz and margin of 52.56 deg follow by hand. The probe's return ratio matches T(s) within 1e-4 at every frequency, and the figures match within 0.01 dB, 1 % and 0.3 deg.
