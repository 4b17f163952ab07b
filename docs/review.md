# Design review table

Each finding of the architecture's design review, and each case of the second review of the plan, with what covers it in the project now. Where the part that will cover it is not built yet, the row names that part and its row in signoff/pending.

## First review

| id | finding | covered by |
|---|---|---|
| DR1 | matching budget | designs/adc_stage/sizing-notes.md, section "Matching at 0.25 uA", the Pelgrom arithmetic from gm/ID at 0.25 uA. The 40-run comparison with ngspice comes with the gm/ID tables and equations (plan:tool:equations) and the Monte Carlo row (adc_stage:spec:mc_gain_error), both pending. |
| DR2 | passive turnaround | The turnaround is an active mirror (A2). The residue bench at k = 1 runs at all five corners in runs/adc_stage_bench.md. The settle bench's step from 4 uA to 0 is not written yet (adc_stage:spec:settling). |
| DR3 | settling and decision with large gates | The decide bench at all five corners in runs/adc_stage_bench.md, and designs/adc_stage/sizing-notes.md, section "Where the rows conflict". The settle and loop benches are not written yet (adc_stage:spec:settling, adc_stage:spec:phase_margin). |
| DR4 | supply arithmetic and corner | designs/adc_stage/sizing-notes.md, section "Supply budget at ff_cold", and the residue bench's supply_ua at ff_cold in runs/adc_stage_bench.md. |
| DR5 | supply sweep misses its worst points | benches/residue.sp sweeps k = 0 to 16 and the two near points. tests/test_figures.py: test_supply_counts_zero_threshold_and_full_scale, test_supply_takes_greatest_in_either_order, test_missing_point_fails. |
| DR6 | Monte Carlo rows at tt only | The locked limits name all five corners for mc_gain_error and both mc_iref rows. signoff's report lists the samples at each corner. |
| DR7 | gain figure hides wrong decisions | bomcellsizer/figures.py computes bit_errors apart from the gain figure. tests/test_figures.py: test_wrong_decision_is_one_bit_error. tests/test_benches.py: test_residue_planted_wrong_decision, on a behavioural stage whose comparator decides wrongly at one point. |
| DR8 | decision took the first crossing | tests/test_figures.py: test_ringing_d_reports_last_crossing, test_wrong_final_level_fails, test_late_flip_back_fails, test_d_that_never_crosses_fails. |
| DR9 | settling target from the window's end | The settle bench is not written yet (adc_stage:spec:settling). Its final value must be a DC point of the same circuit. |
| DR10 | ideal input source above VDD | Every stage bench drives IIN through 100 fF and a clamp to VDD whose saturation current does not scale with temperature. The settle bench, which prints the peak, is not written yet (adc_stage:spec:settling). |
| DR11 | best-corner fault had no failing outcome | Comes with the optimiser (plan:tool:optimiser, plan:fault:best_corner). |
| DR12 | Monte Carlo miss never reached the optimiser | Comes with the optimiser (plan:tool:optimiser). |
| DR13 | beta multiplier cannot meet +/-10 % | Comes with bias_gen (plan:bias_gen). |
| DR14 | distortion bench too long | The distortion bench is not written yet (adc_stage:spec:hd2). |
| DR15 | supply above the devices' rating | The locked corners stop at 3.3 V. bomcellsizer/design.py bounds L at 0.6 um (nMOS) and 0.5 um (pMOS). tests/test_design.py: test_length_just_past_each_limit_fails, test_rated_lengths_are_the_kit_notes. |

## Second review

| case | finding | covered by |
|---|---|---|
| 1 | the stage can power up dead | The start-up device MNSU conducts from IREF into G3 while G3 is a threshold below the IREF node. benches/powerup.sp ramps VDD with every node at 0 V and then ramps IREF in, at every corner (row powerup of signoff/adc_stage.toml). The same transient also starts without MNSU, because the A3 Miller capacitor couples the IREF node's rise into G3, so the bench alone does not prove the DC start-up path. |
| 2 | steps to a small non-zero input recover too slowly | Holds on the schematic at tt. After a step from 4 uA to 15.6 nA IOUT is still 48 nA from its final value 5 us later, and after a step from 0 the input node charges at 15.6 nA into 100 fF. The settle bench must add both steps with the 8 nA and 4 us limits. Listed in the reason of adc_stage:spec:settling. |
| 3 | bias_gen start-up tested only on a fast ramp | bias_gen is not built. Its start-up bench must add a 10 ms ramp and a release from a forced zero-current state at full VDD, at every corner and temperature. Listed in the reason of plan:bias_gen. |
| 4 | loop bench at one input current | The loop bench is not written yet. It must run over IIN from 0.25 to 4 uA on both sides of the threshold and report the worst over loops and inputs. Listed in the reasons of adc_stage:spec:loop_gain and adc_stage:spec:phase_margin. |
