# Residue sweep as three DC runs

benches/residue.sp solves the residue sweep as three DC runs, none of which crosses the decision. The first runs from 4 uA down to 2.03125 uA with D high, the second from 1.5 uA down to 0 and the third from 1.75 uA up to 2 uA, both with D low. Each run starts from its own operating point. The deck also sets `.options klu rshunt=1e13`.

## Schematic, full sweep against split sweep

The full sweep is benches/residue.sp of 710c0e2, one DC run over all 19 points, run with `bomcellsizer bench adc_stage residue --jobs 3` in a worktree of that commit. The split sweep is `make bench JOBS=5` at d926142 (runs/adc_stage_bench.md). Both ran on the same schematic netlist.

| corner | full sweep gain error (%) | split gain error (%) | full sweep supply (uA) | split supply (uA) |
|---|---|---|---|---|
| tt | -0.02794 | -0.02810 | 14.01 | 14.01 |
| ss_hot | -0.06225 | -0.06241 | 13.97 | 13.97 |
| ff_cold | -0.01193 | -0.01209 | 14.05 | 14.05 |
| sf | -0.02968 | -0.02985 | 14.01 | 14.01 |
| fs | -0.02601 | -0.02617 | 14.01 | 14.01 |

No point changed its decision. The split deck with the shunt taken out gave the full sweep's gain error to all printed digits at every corner, and IOUT within 0.001 pA at every point, so the split alone changes nothing. The shunt moves IOUT by 3.1 to 3.3 pA at each point, which is the 0.00016 % difference in the table, and the VDD current by at most 1.7 nA (ss_hot). These differences were taken point by point from the tables that the runs wrote.

## Extracted stage

The full sweep on the extracted stage converged at two corners of five and took 327 and 655 s where it did (runs/adc_stage_bench_extracted.md at f933dd4). With the split and KLU every corner converged in 1.5 to 3.5 s a run in a one-off probe at 2cf54c0.

In the signoff run of 2cf54c0, 36 of the 200 mismatch samples found no operating point. Every one of them converged once the source and drain junctions (ad, as, pd, ps) were taken out of the extracted netlist, and an IREF node climbing past 10 V during the iterations shows that the ideal reference current has nowhere to go while the reference mirror is off. `rshunt=1e13` brought the failures down to 17 of 200 in the signoff run of 692fa5d, 11 of them at ff_cold. These changes were tried on the 17 and did not clear them all:

| change | samples of the 17 still failing |
|---|---|
| itl1 = itl2 = 1000 | 7 |
| rshunt 1e12 or 1e11 instead of 1e13 | 8, 9 |
| DC steps of 1/8 and 1/32 of a point near the decision | 12, 13 |
| every point as its own operating point | 17, and the run takes five times as long |
| a clamp from IREF to VDD | 9 |
| the clamp and a .nodeset of the bias lines | 6 |

The failing samples were then rerun with parts of the extracted wiring merged into single nodes, which no deck may do and which was done only to find the cause.

| extracted netlist changed by | samples of the 17 still failing |
|---|---|
| every resistor merged | 0 |
| the VDD and VSS resistors merged, signal wiring kept | 0 |
| the signal resistors merged, VDD and VSS kept | 9 |
| the VSS resistors merged | 2 |
| the VDD resistors merged | 2 |
| the 38 resistors above 1 Mohm taken out and the 7 below 1 ohm merged | 3 |
| the source and drain junctions taken out | 4 |

The supply rails' resistor networks cause the failures. They are physical (they make most of the extracted gain-error shift, runs/adc_stage_gain_hand.md), so no deck may take them out. The 38 resistors above 1 Mohm and the seven below 1 ohm account for most but not all of it, and runs/adc_stage_extraction.md traces them to the kit's tap diffusion, which Magic gives no resistance, and to the node reduction of `signoff extract`. Some samples fail at points far from the decision (1.9 uA for ff_cold sample 12), so the trouble is not the comparator's trip region. The project's runner, whose deck differs from signoff's only in the model libraries it loads, also fails the nominal ff_cold run, which signoff's deck solves. The tree-connected source rails of the architecture's layout section (plan:layout:tree_rails) change these networks and are the next step against it.
