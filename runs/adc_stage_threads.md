# One ngspice thread a run

ngspice 45 ignores OMP_NUM_THREADS and prints no thread count in batch mode, so the thread count shows in the time a run takes. The extracted decide deck at tt, as the project's runner renders it at 79d77ea, was run twice with `/usr/bin/time ngspice -b run.sp`, each run alone on two cores under taskset.

| deck | wall (s) | user CPU (s) |
|---|---|---|
| with `set num_threads=1` in the control block and in .spiceinit | 21.6 | 21.5 |
| with both lines taken out | 19.6 | 37.6 |

Without the setting a run keeps two cores busy for a tenth less wall time, so two runs a core pair would each take almost twice as long. Every deck in benches/ sets it in each control block, the runner appends it to the .spiceinit beside each deck, and signoff/adc_stage.toml gives it to signoff as a [spice] init line. tests/test_spice.py holds the first and the last in place (test_every_control_block_sets_one_thread, test_signoff_runs_set_one_thread) and the runner's line (test_run_folder_holds_kit_init_and_deck).
