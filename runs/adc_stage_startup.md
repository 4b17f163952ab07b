# Start-up from the dead state

benches/startup.sp holds the stage at full VDD with IREF = 4 uA and IIN = 1 uA present. The operating point is solved with G3 held at 0 V and G2 held at VDD by .ic without uic, and the transient releases both. G3 at 0 V puts every copy of the reference mirror at zero current, and through MNPB every PB copy, so PB, VG and VX rest dead. G2 is held as well because A2's tail is a G3 copy. With G3 alone held, G2 rests on leakage well below VDD, the turnaround copies carry current into the held IOUT, and MPZS and MNZD lift VX, which opens the second start path described below. G1 is left to the solver, which puts it where MNIN takes IIN.

live_us is the time after release from which IREF stays within 50 mV of VX. A3 holds IREF there only while the reference mirror sinks all of IREF. error_pct is 100 |2 IIN - IOUT| / IIN at 39 us with D low. The rows startup (live_us at most 20 us) and startup_error (error_pct at most 0.4 %) are binding, because both pass after extraction.

## The stage

Commands at commit 505f708: `python3 -m bomcellsizer bench adc_stage startup` on the schematic, and the same with `--netlist build/extracted/adc_stage.spice` after `make layout` and `signoff extract signoff/adc_stage.toml`.

| corner | live_us, schematic | error_pct, schematic | live_us, extracted | error_pct, extracted |
|---|---|---|---|---|
| tt | 2.568 | 0.024 | 2.534 | 0.0194 |
| ss_hot | 3.24 | 0.0407 | 3.378 | 0.0321 |
| ff_cold | 2.245 | 0.0221 | 2.168 | 0.017 |
| sf | 2.722 | 0.0216 | 2.574 | 0.017 |
| fs | 2.52 | 0.0263 | 2.322 | 0.0218 |

### With the comparator of bfe5e17

The signoff run in the clean-clone CI run of 55721c1 measured the rows after extraction with the comparator of bfe5e17.

| corner | live_us | error_pct |
|---|---|---|
| tt | 2.629 | 0.0203 |
| ss_hot | 17.16 | 0.0338 |
| ff_cold | 2.317 | 0.018 |
| sf | 3.004 | 0.0179 |
| fs | 2.596 | 0.0227 |

At ss_hot the reference mirror is live 3 us after the release, as at the other corners. G2 then slews down from VDD at A2's tail current and reaches its final value only after 16 us. When it arrives, IREF's node moves 70 mV away from VX for a moment, and live_us counts that excursion. A copy of the deck with the waveforms written out showed this. The row's 20 us leaves 2.8 us at ss_hot, and it is A2's slewing, the same that holds the decision row, that uses up the margin.

## The stage without MNSU

tests/faults/startup_device_removed.patch leaves MNSU out of bomcellsizer/design.py. The netlist of a patched copy of bomcellsizer/ was run with `python3 -m bomcellsizer bench adc_stage startup --netlist NETLIST` at 505f708, on the schematic only. At every corner the stage stays dead, no figure is printed, and IREF sits on its clamp at the end.

| corner | IREF above VX at 39 us |
|---|---|
| tt | 3.217 V |
| ss_hot | 3.081 V |
| ff_cold | 3.085 V |
| sf | 3.196 V |
| fs | 3.239 V |

## Other dead states

MNSU alone starts the stage from the bench's dead state, but it is not the only start path. Whenever VX rests a threshold above G3, A3's input device MNA3M conducts backwards from A3's tail into G3, and A3's load mirror MPA3O adds as much again. VX is lifted by MPZS and MNZD when G2 rests low, or by IIN through MPKA and MPX when G1 rests low and A1 does not take IIN. Once G3 is up, A3's tail conducts and A3 itself drives G3 up, since IREF is far above VX.

These runs are the tests `python3 -m pytest tests/test_benches.py -k startup --basetemp build/pytest_startup` at 505f708, at tt on the schematic, with the window stretched to 400 us.

| held by .ic | stage, live_us | stage without MNSU, live_us |
|---|---|---|
| G3 = 0 | 2.733 | 128.3 |
| G3 = 0, G2 = VDD, G1 = 0 | 2.645 | 25.87 |

error_pct was 0.024 in all four runs. The two runs without MNSU are the listed expected failure test_startup_without_the_startup_device_stays_dead_from_other_states.
