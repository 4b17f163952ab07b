# bomcellsizer

bomcellsizer sizes and signs off the 1-bit stage of a continuous-time current-mode algorithmic ADC on IHP SG13G2, with the 3.3 V devices sg13_hv_nmos and sg13_hv_pmos. The stage, adc_stage, doubles its input current, compares it with the reference and subtracts the reference when the bit is high, so eight abutted stages make an 8-bit converter. Full scale is 4 uA at 3.3 V. A beta-multiplier reference, bias_gen, will feed the reference current to eight stages.

| port | meaning |
|---|---|
| IIN | input current, 0 to 4 uA, into the stage |
| IREF | reference current, 4 uA, into the stage |
| IOUT | residue 2 IIN - D IREF, out of the stage into the next one |
| D | the bit, high when 2 IIN > IREF |
| VDD, VSS | supply, 3.0 V to 3.3 V |

The netlist and the layout are both generated from designs/adc_stage/sizing.toml. The benches in benches/ are plain ngspice decks that the tool's runner and the sign-off share.

## Sign-off

The project needs `signoff`, which judges the built block against the locked specification in signoff/adc_stage.limits.toml:

    signoff run signoff/adc_stage.toml

Only a run whose last line is SIGNOFF PASS is signed off. Items not met yet are listed in signoff/pending.

## Commands

The two set-up commands are `make size`, which comes with the optimiser, and `make test`. Each does all its own set-up on a fresh machine that has the kit, ngspice and signoff.

| command | does |
|---|---|
| `make size` | sizes adc_stage once the optimiser is written, and until then says so and fails |
| `make test` | installs requirements.txt, builds the netlist, the gm/ID tables and the layout, and runs the tests |
| `make tables` | sweeps sg13_hv_nmos and sg13_hv_pmos at the five MOS corners and at -40, 27 and 125 C into build/gmid/, with a plot of gm/ID at the five corners (`python3 -m bomcellsizer tables`, one run a core or `JOBS=N`) |
| `make layout` | draws build/gds/adc_stage.gds with KLayout and the kit's PCells |
| `make lef` | draws the layout and writes build/lef/adc_stage.lef with Magic |
| `make bench` | runs the residue, decide, hold, power-up, small-input power-up, start-up, small-step and converting-supply benches at the five corners on the schematic, one run a core or `JOBS=N` at a time, and writes runs/adc_stage_bench.md |
| `python3 -m bomcellsizer convert` | compares the convert bench's average supply at tt with a hand figure of the mean DC supply at IIN = 0 and 4 uA plus C dV f, and writes runs/adc_stage_convert.md |
| `signoff sim signoff/adc_stage.toml loop --schematic` | runs the loop bench, a command bench that the project's runner does not run, at the five corners on the schematic (leave out --schematic for the extracted layout) |
| `python3 -m bomcellsizer equations --record runs/adc_stage_equations.md` | runs the ngspice case of each hand equation and compares the two |
| `python3 -m bomcellsizer gatestep --corner ss_hot --corner tt --record runs/adc_stage_gatestep.md` | steps the gate of each candidate matched unit, fits the channel delay and gives the slew and loop bandwidth that the decision and settling rows ask of A1 and A2 |
| `python3 -m bomcellsizer budget` | writes runs/adc_stage_budget.md, the mismatch budget of each residue point over the five matched groups, the area it asks and the supply while converting |
| `python3 -m bomcellsizer seed --out build/seed/adc_stage.toml --record runs/adc_stage_seed.md` | derives a first sizing from the equations and the tables alone and compares it with the hand sizing |
| `python3 -m bomcellsizer trade --record runs/adc_stage_trade.md` | sizes the matched groups at each unit length from 10 to 1000 um and marks which rows hold, with the bound that the speed rows put on the matching |
| `python3 -m bomcellsizer railshift --record runs/adc_stage_gain_hand.md` | compares a hand figure of the gain-error shift that the extracted supply wiring causes at IIN = 0.25 uA with the residue bench, after `signoff extract signoff/adc_stage.toml` |
| `python3 -m bomcellsizer montecarlo build/signoff/adc_stage/spec/residue --figure gain_error_signed_pct --count bit_errors` | gives the mean, sigma and 3 sigma bounds of a figure at each corner over the mismatch samples of a signoff run that converged, and names the samples that failed |

The gm/ID tables are pygmid tables (pygmid 1.2.12), so `pygmid.Lookup("build/gmid/nmos_tt_27.pkl").look_up("GM_ID", ...)` reads them as the starter kit's lookups do. Lengths above 10 um are series stacks of 10 um devices, and the width is 1 um. `bomcellsizer.gmid.operating_point` and `bomcellsizer.gmid.lookup` interpolate between table lengths in log L.

.ci/run builds the netlist, the tables, the layout and the LEF, runs `make test`, runs `signoff run signoff/adc_stage.toml` and prints signoff/pending.

## Status

The first sizing in designs/adc_stage/sizing.toml is a hand sizing, explained in designs/adc_stage/sizing-notes.md. runs/adc_stage_bench.md holds its figures on the schematic and runs/adc_stage_bench_extracted.md those after extraction. runs/adc_stage_gain_hand.md compares the gain-error shift after extraction with a hand figure from the supply rails' resistance. runs/adc_stage_rails.md records the supply rails' resistance, that shift and the convergence of the mismatch samples before and after the rails were redrawn. runs/adc_stage_keepalive.md records the keep-alive current that holds the mirror loops at small inputs, and runs/adc_stage_loop.md the loop gain and phase margin of the three op-amp loops. runs/adc_stage_startup.md records the release from the dead state at full VDD, with and without the start-up device MNSU. designs/adc_stage/feasibility.md answers whether the matching row can be met together with the decision, settling, supply and area rows, from the gm/ID tables, the hand equations, the gate-step study and the error budget, whose records are runs/adc_stage_equations.md, runs/adc_stage_gatestep.md, runs/adc_stage_budget.md, runs/adc_stage_seed.md and runs/adc_stage_trade.md. runs/adc_stage_slewing.md records the study of slewing op-amp outputs and of the comparator's resolution time, and runs/adc_stage_convert.md the converting supply against its hand figure. The project rows recover, decision_hold, supply_high, supply_converting and powerup_small are binding like the locked ones. signoff/pending lists what is not met or not built, each with its reason.
