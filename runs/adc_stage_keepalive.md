# Keep-alive study of adc_stage

This study tried a keep-alive current against the small-input instability of the stage (design review DR16) and the supply at IREF = 4.4 uA (DR19). It was built on the branch wip-stage and is not the signed-off design, for the reasons at the end.

## What was changed

| part | first sizing | study |
|---|---|---|
| keep-alive | none | MPKA, a twin of the replica pMOS MPX (same gate VX, source XS and size), drains IREF/16 into IIN, and MPXS is doubled so that MPX keeps its current |
| keep-alive removal | none | MNKO, one reference unit on G3, takes 2 IREF/16 out of IOUT, and MNKC, eight stacked units, takes 2c IREF/16 out of the comparator node |
| PB reference | MNPB drain at PB | MNPB drain held at VX by the cascode MNPBC (gate VG), with MPPBU bridging the cascode while VG is dead |
| turnaround | a = 1/2, two MPTA units | a = 1/4, one MPTA unit |
| A2 compensation | 12 um capacitor, 8 stacked 0.3 x 10 um resistor devices | 16 um capacitor, 16 stacked devices |
| A2 and A3 tails | 3 IREF/16 and IREF/8 | IREF/8 and IREF/16 |

Without the cascode the keep-alive came out 4 to 5 nA large, 1.7 to 2.1 % of gain error at 0.25 uA on the schematic. Without MPPBU the power-up run left PB at VDD and the stage dead, because VG comes from a PB copy.

## Figures

On the schematic, from `bomcellsizer bench adc_stage residue decide powerup smallstep` on wip-stage:

| corner | gain error (%) | supply at 4 uA (uA) | decide (us) | power-up (%) | slowest small step (us) | 4 uA to 15.625 nA |
|---|---|---|---|---|---|---|
| tt | 0.071 | 13.35 | 0.55 | 0.023 | 1.15 | not back after 10 us |
| ss_hot | 0.151 | 13.35 | 0.67 | 0.043 | 1.79 | not back after 10 us |
| ff_cold | 0.064 | 13.36 | 0.49 | 0.021 | 1.67 | not back after 10 us |
| sf | 0.062 | 13.35 | 0.55 | 0.021 | 1.15 | not back after 10 us |
| fs | 0.080 | 13.35 | 0.55 | 0.025 | 1.17 | not back after 10 us |

The slowest small step is the worst of the +5 nA steps at 62.5 nA, 0.125 uA and 1.96875 uA, the -5 nA step at 4 uA and the step from 0 to 15.625 nA. The first sizing oscillated at 62.5 nA at every corner (runs/adc_stage_smallstep.md). The keep-alive offset at IIN = 0 is -0.16 to -0.38 nA. The residue and decide decks found every operating point, IIN = 0 included, with no transient fallback.

`signoff run signoff/adc_stage.toml -j 6` on wip-stage at b998daa, after extraction with the supply rails of runs/adc_stage_rails.md, passed gain_error (0.048 to 0.139 %), decision_errors, supply (13.35 to 13.36 uA), supply_high (14.68 to 14.69 uA at IREF = 4.4 uA), area (17,739 um2), powerup (0.019 to 0.042 %) and the mirror_output_wide fault. decide_us was 2.20 to 2.39 us, as in the first sizing. After extraction the gain-error sigma over the samples that converged was 8.5 to 11.6 % by corner, and over 40 mismatch samples at tt on the schematic it rose from 4.07 % to 11.1 % (`signoff sim ... residue --schematic --samples 40`).

## Why it is not the signed-off design

Two of the 200 extracted mismatch samples found no DC operating point in the residue bench, where the first sizing with the new rails solves all 200. In both the sample's own decision lies between 2.03125 and 2.25 uA, so the DC run from 4 uA down to 2.03125 uA crosses it, which is the failure the split sweep was made to avoid. The comparator's offset over mismatch puts many samples' decisions between the sweep points: in the same run 107 of the 198 samples that converged decide one near point wrongly (`bomcellsizer montecarlo` on its residue folder). An IREF clamp or a 1e11 ohm shunt moved the failures to other samples and did not remove them.

The step from 4 uA to 15.625 nA does not recover. The input node falls to 0.3 V while A1 slews G1 down on its tail current, A1 drives G1 to ground, MNTA stops, the turnaround node rises to VDD and A2 drives G2 to VDD. The charge of the A2 Miller capacitor then drains into the turnaround node through the nulling resistor faster than MNTA's 66 nA can take it away, so the node stays above VX and G2 stays at VDD for about 12 us. Clamps from the turnaround node to the dump node and from G2 to ground with PB as gate were tried and did not help. The architecture's remedy, op-amp outputs that slew (class AB), is what this step needs.

The keep-alive's mismatch comes from the MPX and MPKA twins, each 1 x 2 um like the comparator inverter's pMOS. Their split is wrong by about 5 % (sigma), and doubled in the output that is 10 % of the smallest bench current.
