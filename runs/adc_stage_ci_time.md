# CI and bench run times

## CI

Each run is `CI=true HOME=$(mktemp -d) bash .ci/run` in a fresh clone of main.

| run | commit | cores | wall time |
|---|---|---|---|
| clean clone | df13c48 | 8 | 602 s |
| clean clone beside a copy of shared/, under `taskset -c 0,1` | 2e8f25c | 2 | 1762 s |

Both ended with exit 0 and SIGNOFF OPEN. Between the two commits only a test of the gain-error figure, a shared helper of the decide and recover figures and two records changed.

## Benches on the extracted stage

Wall time of each run in the signoff run of 490cf4e (`signoff run signoff/adc_stage.toml -j 6`), read from the times of the files in its run folder. Six runs shared the cores at a time, so one run alone on a core is somewhat faster.

| bench | tt (s) | ss_hot (s) | ff_cold (s) | sf (s) | fs (s) |
|---|---|---|---|---|---|
| residue | 3 | 5 | 4 | 4 | 6 |
| residue at IREF = 4.4 uA (supply_high) | 4 | 5 | 5 | 7 | 5 |
| decide | 50 | 36 | 77 | 59 | 78 |
| powerup | 58 | 66 | 51 | 59 | 45 |
| smallstep | 184 | 200 | 276 | 192 | 265 |

The 200 residue mismatch samples took 5 s each at the median and 8 s at most, 970 s in all. runs/adc_stage_montecarlo.md summarises the same run's residue samples. runs/adc_stage_bench_extracted.md gives the residue, decide and power-up benches of the project's runner on the same netlist, five runs at a time.
