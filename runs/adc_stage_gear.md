# Gear against trapezoidal integration in the smallstep bench

benches/smallstep.sp integrates with Gear (`.options method=gear`). To see what that changes, the deck as the project's runner rendered it for the schematic at tt at commit ce1562d was run twice. The rendered deck is build/runs/adc_stage/smallstep/tt/run.sp after `python3 -m bomcellsizer bench adc_stage smallstep --jobs 5 --record runs/adc_stage_smallstep.md`. Each copy ran in its own folder beside the runner's .spiceinit with `PDK=ihp-sg13g2 SPICE_USERINIT_DIR=. ngspice -b run.sp`, once as rendered and once with the `.options method=gear` line deleted, which leaves ngspice's default trapezoidal method. Both runs ran all six steps with the deck's 5 ns maximum time step. The recover times come from `bomcellsizer.figures.step_recover_time` on each folder.

The comparison was first planned on the +5 nA step at 2 uA - 31.25 nA and the -5 nA step at 4 uA. Those two steps give the same recover time under both methods within 3 ns, and neither shows ringing. The numerical ringing is on the step from 4 uA to 15.625 nA, so the table has every step.

| step | recover, Gear (us) | recover, trapezoidal (us) | IOUT from 1 to 10 us after the step, Gear (nA) | the same, trapezoidal (nA) | DC final IOUT (nA) |
|---|---|---|---|---|---|
| +5 nA at 2 uA - 31.25 nA | 0.3788 | 0.3758 | 3947.43 to 3947.67 | 3947.43 to 3947.68 | 3947.427 |
| -5 nA at 4 uA | 0.3178 | 0.3148 | 3990.08 to 3990.38 | 3990.09 to 3990.38 | 3990.380 |
| +5 nA at 0.125 uA | 7.435 | 7.433 | 180.03 to 357.65 | 180.01 to 357.65 | 260.013 |
| +5 nA at 62.5 nA | fails, 135 nA below the final at 10 us | fails, 135 nA below the final at 10 us | -46.72 to 3467.16 | -46.55 to 3471.64 | 135.010 |
| 4 uA to 15.625 nA | fails, 31.26 nA below the final at 10 us | fails, 21.97 nA above the final at 10 us | 0.00 to 0.02 | -60.55 to 60.53 | 31.258 |
| 0 to 15.625 nA | fails, 31.26 nA below the final at 10 us | fails, 31.26 nA below the final at 10 us | 0.00 to 3348.21 | 0.00 to 3351.84 | 31.258 |

After the step from 4 uA to 15.625 nA the stage's IOUT falls to within 5 nA of 0 by 0.5 us under Gear, and stays within 0.02 nA of 0 from 1 us to the end of the window. Under the trapezoidal method IOUT alternates in sign at every 5 ns time step around that 0, by 60.5 nA 1 us after the step and by up to 55 nA from 3 us to the end of the window. The trapezoidal run reads that step's failure at whatever phase of the alternation the window ends on, so it prints 21.97 nA above the final value where Gear prints 31.26 nA below. On the other steps the two methods differ by at most 5 nA in IOUT's extremes and by 3 ns in recover time.
