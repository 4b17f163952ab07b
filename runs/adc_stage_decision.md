# adc_stage decision time

The decide bench steps IIN from 0 to 2 uA + 7.8125 nA and from 4 uA to 2 uA - 7.8125 nA, so the comparator sees 2c (2 IIN - IREF) = 1.95 nA at its input node. D drives the stage's own subtraction switch and, since bfe5e17, a 10 fF load for the next stage's register and routing. The row allows 1 us at every corner after extraction.

## Threshold

A DC sweep of IIN in steps of 0.5 nA through 2 uA, reading where D crosses VDD/2, gives the comparator's threshold on the schematic. The deck is a one-off study deck with the corner headers of the project's runner and is not kept in the repository.

| corner | 67edd76 (uA) | bfe5e17 (uA) |
|---|---|---|
| tt | 2.00775 | 1.99925 |
| ss_hot | 2.00528 | 1.99728 |
| ff_cold | 2.01075 | 2.00175 |
| sf | 2.00775 | 1.99925 |
| fs | 2.00775 | 1.99925 |

At 67edd76 the threshold lay 5.3 to 10.8 nA above 2 uA, as far as the decide bench's 7.8 nA step, so the up step ended right only because the transient had not settled in 3 us. At the threshold, 0 V sources in series with the comparator's branches gave 564.41 nA in MPCM against 564.40 nA in MPTA and 499.96 nA in MNCR. MNKC, eight stacked 1 um units meant to carry 62.5 nA, carried 64.45 nA, 3.1 % too much. Eight stacked 0.97 um units (bfe5e17) bring the threshold within 2.7 nA of 2 uA at every corner. Sixteen stacked 2 um units carried more still, 24.75 nA above 2 uA at tt.

## Attempts

| design | schematic (us) | extracted (us) | run |
|---|---|---|---|
| D from the starved second inverter, 67edd76 | 0.56 to 0.73 | 2.13 to 2.34 | `make bench` and `signoff run` at 67edd76 |
| two plain inverters after the starved one, on an earlier layout | | ends at the wrong level at tt and ff_cold | designs/adc_stage/sizing-notes.md, section After extraction |
| comparator leg copied from G1 against PB copies under a cascode on VX, D from an unstarved inverter, on 67edd76 | 0.53 to 0.95 | ends at the wrong level at tt, ff_cold, sf and fs, 2.74 at ss_hot | branch comparator, not merged |
| MNKC trimmed, DB and D from unstarved inverters, bfe5e17 | 0.52 to 0.71 | 1.28 to 1.58 | `bomcellsizer bench adc_stage decide --netlist build/extracted/adc_stage.spice` at bfe5e17, and the signoff run in the CI run of 55721c1 |
| A2 slew boost and a second inverter source of about 1 uA | ends at the wrong level at tt, ff_cold, sf and fs, 0.44 at ss_hot | 0.99 to 1.14 | branch slewtry, not merged: `make bench` and the signoff run of a clean-clone CI run at ad8123c |
| second-inverter source three starve sources wide, bd0df50 | 0.48 to 0.67 | 1.08 to 1.32 | `make bench` and the signoff run of bd0df50 |
| class-AB A2, a flipped-voltage-follower OTA, unlimited or limited to 0.5 uA a side | D ends low after the up step at tt | | variants y1, w1 and z1 of runs/adc_stage_slewing.md |
| second-inverter source as in bd0df50 and A2's tail 0.35 uA | | 0.96 to 1.17, and no operating point at exactly 2 uA at ff_cold | runs/adc_stage_slewing.md, section After extraction |
| the same with A2's tail 0.5 uA | | 0.91 to 1.04, D ends low at ff_cold | runs/adc_stage_slewing.md, section After extraction |

The comparator leg copied from G1 removes A2 from the decision. Its threshold lay within 0.75 nA of 2 uA on the schematic of a first version built on 1a454b1, and 1.75 nA above 2 uA after extraction at tt and sf. In the extracted transient at tt, though, the input node swung between 0.8 and 1.9 V for 1 us after the step while A1 recovered, VX drifted by 33 mV over 3 us with the nulling-resistor bias current, and the comparator still sat at its trip point 3 us after the step.

## Where the time goes

Inner nodes of the extracted stage of bfe5e17 at tt were probed with a copy of the decide deck. After the up step G2 slews from 2.45 to 1.95 V in about 0.9 us, which is A2's tail of IREF/16, 0.25 uA, into CA2 and the gate line. The comparator's first inverter flips 0.95 us after the step. The starved second inverter then takes 0.4 us to lift its output to the third inverter's threshold, and D rises 1.4 us after the step. After the down step G2 rises by 0.4 V in 0.9 us and D falls 1.18 us after the step.

Faster variants were tried on schematic netlists with the extracted wiring capacitance of 1a454b1 added to VSS, using a study script that is not kept in the repository. At tt that model gives 1.0 us where the extracted stage gives 1.40 us.

| change | decide, tt / ss_hot / ff_cold (us) | A2's least margin (deg) |
|---|---|---|
| none | 1.00 / 1.32 / 0.92 | 55 |
| second inverter's source three times as wide | 1.01 / 1.27 / 0.93 | 55 |
| and A2's tail 0.75 uA | 0.87 / 1.00 / 0.80 | 49 |
| and A2's tail 1.0 uA | 0.79 / 0.85 / ends wrong | 43 |
| A2 pair 0.3/10 um, one to four in series, CA2 12 to 20 um, tail 0.5 or 1.0 uA | 1.12 to 2.72, or ends wrong | 29 to 73 |

The slew boost gives A2 extra tail current only while it is far from balance. A diode from the tail node to VSS, at 0.26 to 0.36 V at rest, adds tail current once T rises well above VX. For T below VX a copy of half the left branch runs against a G3 copy that sinks 1.2 times that copy at balance, and the shortfall is mirrored into the tail, so the pair carries about 0.27 uA at rest and about 0.47 uA when T is far below VX. It was sized on the same model, and the table gives the worst decide time over the five corners and whether D ended right. It costs 0.08 uA at IREF = 4 uA and 0.09 uA at 4.4 uA in an operating point of the schematic at tt.

| change | decide, worst corner (us) | outcome |
|---|---|---|
| tail diode alone, 1/10 or 1/2 um | down step 0.73 to 0.79, up step 1.31 at ss_hot | part of the boost |
| left-branch detector latching a pMOS into a tail mirror | fast | G2 overshot to 1.38 to 1.49 V, D ended wrong at tt and ff_cold |
| adaptive tail, mirror gain 2, 3, 4, 6 or 8 | 1.02, 0.93, 0.88, 0.81 or 0.77 at ss_hot | from gain 4 D ended wrong at ff_cold, at 8 also at tt |
| adaptive tail, mirror gain 16 or 32 | | D ended wrong at tt, ss_hot and ff_cold |
| gain 2 with A2's tail at 0.35 uA | | D ended wrong at ff_cold, A2 margin 50 deg |
| gain 2 with CA2 of 24 um | 1.04 | A2 margin 45 deg at ff_cold |
| gain 3 with the tail diode | 0.93 at ss_hot | A2 margin at least 55 deg, extracted below |

With a mirror gain of 4 or more T dipped 0.6 to 0.8 V below VX during the up step and came back through CA2 at the ordinary tail rate. As a hand figure, (C(T) + CA2) dT/dt at 10 mV/us is about 12 nA, so T ended a few mV above VX when the comparator read it, and that error flipped the 1.95 nA decision back. The threshold stayed within 2.7 nA of 2 uA at every corner with the boost (the same DC sweep). After extraction the boost with mirror gain 3 decided in 0.99 to 1.14 us and met the row at ff_cold only. On the schematic, where the stage has less capacitance, the same boost overshot, and D ended at the wrong level after the up step at tt, ff_cold, sf and fs. A design whose decision depends on its wiring capacitance to end right was not taken over.

An nMOS from G2 to T with its gate on VX, which conducts only once T falls a threshold below VX, was added to the schematic of bfe5e17 to pull G2 down during the up step. It changed nothing (0.52 to 0.70 us) and left the gain error as it was, because T falls only about 0.6 V below VX, near the device's threshold.

A faster G2 needs more tail current, and the tail current raises A2's crossover at IIN = 0, where the second pole gm(MPTA)/C(G2) is lowest. A pair with a lower gm/ID keeps the crossover but slows the small-signal settling that the 1.95 nA decision also needs. The decision row therefore needs an A2 whose output slews and whose input node T recovers as fast, which a tail boost alone does not give, or a keep-alive large enough to raise gm(MPTA) at IIN = 0. The supply budget leaves 0.44 uA at IREF = 4.4 uA for either.

## Comparator

The comparator, not only G2, limits the decision. Once the loops settle the decide bench leaves 1.95 nA at the comparator node, and a step of 2 nA straight into that node takes 2.8 us to reach D on the schematic of bd0df50 and does not reach it within 3 us after extraction (runs/adc_stage_slewing.md, section Comparator). The stage decides in about 1 us because G2 overshoots after each step while T sits below VX, which gives the comparator tens of nA. designs/adc_stage/sizing-notes.md, section Slewing op-amp outputs, draws the conclusion.
