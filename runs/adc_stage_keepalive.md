# Keep-alive of adc_stage

The keep-alive of design review DR16 is part of the signed-off design since 6cea8c2. Its parts and costs are in designs/adc_stage/sizing-notes.md. A first version on a branch was not taken over, because two of 200 extracted mismatch samples found no operating point. In both the sample's own decision lay between 2.03125 and 2.25 uA, inside the first DC piece of the residue deck. The deck now runs the three points next to IREF/2 each alone (69109b4), and the signoff run of 6cea8c2 found an operating point in all 200 extracted samples.

## Figures

On the schematic, from `make bench JOBS=6` at 0e15ff2 (runs/adc_stage_bench.md), and after extraction, from `signoff run signoff/adc_stage.toml -j 7` at 6cea8c2 (its spec/values.csv).

| corner | gain error on the schematic (%) | supply at 4 uA on the schematic (uA) |
|---|---|---|
| tt | 0.071 | 13.35 |
| ss_hot | 0.151 | 13.35 |
| ff_cold | 0.064 | 13.36 |
| sf | 0.062 | 13.35 |
| fs | 0.080 | 13.35 |

After extraction the gain error ranged from 0.049 to 0.140 %, the supply from 13.35 to 13.36 uA at 4 uA and from 14.68 to 14.69 uA at 4.4 uA, the decision time from 2.20 to 2.39 us and the power-up error from 0.019 to 0.042 %. No residue point was decided wrongly at any nominal corner.

## Mismatch

`bomcellsizer montecarlo build/signoff/adc_stage/spec/residue --figure gain_error_signed_pct --count bit_errors` on the signoff run of 6cea8c2:

| corner | converged | mean (%) | sigma (%) | mean - 3 sigma | mean + 3 sigma | samples with a wrong decision |
|---|---|---|---|---|---|---|
| ff_cold | 40 of 40 | 1.26 | 11.36 | -32.83 | 35.35 | 24 |
| fs | 40 of 40 | 1.07 | 10.11 | -29.25 | 31.38 | 22 |
| sf | 40 of 40 | 1.04 | 9.98 | -28.91 | 30.98 | 21 |
| ss_hot | 40 of 40 | 0.96 | 8.37 | -24.16 | 26.07 | 14 |
| tt | 40 of 40 | 1.05 | 10.04 | -29.08 | 31.18 | 21 |

The first sizing had a sigma of 4.07 % at tt on the schematic. The keep-alive chain's errors appear doubled at 0.25 uA, where Ika equals IIN.
