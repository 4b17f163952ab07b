# Supply current at IREF = 4.4 uA

Every bias branch of the stage is a copy of IREF and the full scale equals IREF, so the VDD current grows with IREF. The reference may deliver IREF anywhere within +/-10 %. The project row supply_high of signoff/adc_stage.toml runs the residue bench at IREF = 4.4 uA, with IIN at k/16 of IREF and at IREF/2 +/- 31.25 nA, and holds the VDD current to 15 uA.

benches/residue.sp sets `.param iref=4u` and builds IREF and every sweep point from it. signoff writes the row's `at = {iref = 4.4e-6}` as `.param iref=4.4e-06` into the rendered run.sp both before and after the deck's own lines, and ngspice keeps the last definition, so the row's value wins. The rows without `at` still run at 4 uA.

## Schematic

`signoff sim signoff/adc_stage.toml residue --schematic --samples 0 -j 3 --out /tmp/sh_exp/sim_rows` at commit d78ca7d.

| corner | supply at IREF = 4 uA (uA) | supply at IREF = 4.4 uA (uA) | gain error at IREF = 4.4 uA (%) |
|---|---|---|---|
| tt | 14.0106 | 15.4109 | -0.0317 |
| ss_hot | 13.9674 | 15.3628 | -0.0686 |
| ff_cold | 14.0472 | 15.4509 | -0.0148 |
| sf | 14.0098 | 15.4100 | -0.0335 |
| fs | 14.0113 | 15.4117 | -0.0297 |

The greatest current is at IIN = IREF at every corner. No point was decided wrongly.

## Extracted stage

`signoff run signoff/adc_stage.toml --only spec -j 3` at commit d78ca7d. signoff takes no narrower choice than the spec group, so the run also covered the other rows. It ended in SIGNOFF FAIL, and printed for the new row

    fail supply_high: 15.4401 uA (at most 15) at ff_cold iref=4.4e-06; 5 values from 15.355 to 15.44, 5 outside

| corner | supply at IREF = 4 uA (uA) | supply at IREF = 4.4 uA (uA) | gain error at IREF = 4.4 uA (%) |
|---|---|---|---|
| tt | 14.0024 | 15.4014 | 0.2638 |
| ss_hot | 13.9606 | 15.3549 | 0.2156 |
| ff_cold | 14.0380 | 15.4401 | 0.3013 |
| sf | 14.0017 | 15.4006 | 0.2625 |
| fs | 14.0031 | 15.4021 | 0.2651 |

The row is missed at every corner, on the schematic and after extraction. It is not on signoff/pending, because the locked pending list lets the project add only rows whose reason starts with 'tool:', and `signoff lock` failed with the row added.

## IREF from row to row

bomcellsizer/figures.py takes the run's IREF from the i(vref) column and fails a run whose rows differ by more than 0.1 nA. Over the 197 extracted residue runs of the signoff run above that gave figures, mismatch samples included, the rows of one run differed by at most 0.94 pA (tt sample 32). On the schematic they did not differ at all.
