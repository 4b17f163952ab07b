Design review table
===================

Each finding of the architecture's design review, each case of the second review of the plan and each finding on the stage as built, with what covers it in the project now. The failing case and the fix of DR1 to DR15 are those of the architecture's design review. Where the part that will cover a finding is not built yet, the row names that part and its row in signoff/pending.

A finding is high when its failing case breaks a binding specification row or hides a failure, medium when it makes a bench or the optimiser give a wrong or useless answer without hiding a miss, and low when it costs only run time.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 13 30 7 25 25

   * - id
     - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - DR1
     - Matching budget wrong by two orders of magnitude
     - The 3-sigma row is 200 times the ratio error, so the ratio sigma must be 0.13 %, and the worst point is 0.25 uA (gm/ID about 6 to 13). A 2/10 um nMOS gives 1.5 % there. The plan's "tens of um2" units would give a 3-sigma gain error of several percent.
     - high
     - Matching section rewritten. The threshold term falls only with L and grows as 1/sqrt(I). About 2,000 to 4,000 um2 per matched device, stacked long devices, 12,000 to 25,000 um2 of gate, 15 to 70 pF on op-amp outputs. Feasibility of all rows together is shown by analysis in the first sizing.
     - designs/adc_stage/feasibility.md, section Matching, from runs/adc_stage_budget.md (the budget of every residue point with gm/ID from the tables, 10.92 % sigma at 0.25 uA against 11.17 % measured) and runs/adc_stage_equations.md (the Pelgrom estimate against a 40-run Monte Carlo of a 1:2 mirror at 0.25 uA, ratio 1.01). tests/test_equations.py test_pelgrom_estimate_against_40_samples, tests/test_budget.py. The Monte Carlo row adc_stage:spec:mc_gain_error stays pending.
   * - DR2
     - A passive pMOS diode turnaround can neither match nor settle
     - The diode's drain sits near VDD - VGS while the input device sits at VX, giving about 1.25 % gain error at 1/16 of full scale. On a step from 4 uA to 0 nothing drives its gate, the current decays as 1/t, and IOUT is still 25 nA after 4 us.
     - high
     - The turnaround is an active mirror (A2, as in the thesis Figure 1.11) or a cascode, so every pair of mirror drains sits at VX.
     - The stage has the active mirror A2. The residue bench at k = 1 runs at all five corners in runs/adc_stage_bench.md. The settle bench's step from 4 uA to 0 is not written yet (adc_stage:spec:settling).
   * - DR3
     - Settling and decision with large gates
     - The gates that matching needs take 3 to 70 pF. A 0.6 uA op-amp tail slews them in 5 to 50 us, and the comparator cannot flip until the turnaround has settled to 0.39 %.
     - high
     - Op-amp outputs must slew (class AB, which costs no static supply), and the loops must be compensated. Matching, settling, decision and supply are treated as one coupled trade for the optimiser.
     - The decide bench at all five corners in runs/adc_stage_bench.md, and designs/adc_stage/sizing-notes.md, section "Where the rows conflict". The settle and loop benches are not written yet (adc_stage:spec:settling, adc_stage:spec:phase_margin).
   * - DR4
     - Supply arithmetic wrong, branches missing, wrong corner
     - The example added to 13.8 uA, not 14.8. It left out the VX replica, and a self-biased inverter draws 1.76 to 1.8 times more at ff_cold (0.37 to 0.64 uA, 1.15 to 2.03 uA in two simulations). The scaled turnaround then lands near 15.3 to 16.3 uA at ff_cold.
     - high
     - Every VDD branch is listed. The budget is made at ff_cold. The comparator inverter and the replica are starved by IREF copies. The residue-at-turnaround topology (7 uA of signal terms) is the starting point.
     - designs/adc_stage/sizing-notes.md, section "Supply budget at ff_cold", and the residue bench's supply_ua at ff_cold in runs/adc_stage_bench.md.
   * - DR5
     - The supply sweep misses its worst points
     - The sweep stopped at 3.75 uA and skipped 2 uA, where the output leg peaks and where the first inverter sits at its trip point, reading about 0.7 uA low.
     - high
     - The residue bench covers k = 0 to 16, including 0, 2 uA and 4 uA, for the supply figure.
     - benches/residue.sp sweeps k = 0 to 16 and the two near points. tests/test_figures.py: test_supply_counts_zero_threshold_and_full_scale, test_supply_takes_greatest_in_either_order, test_missing_point_fails.
   * - DR6
     - Monte Carlo rows judged at tt only
     - signoff runs a row with samples and no corners at the typical corner alone. A design at 0.7 % at tt and 0.85 % at ff_cold would pass.
     - high
     - mc_gain_error and both mc_iref rows name all five corners in the lock.
     - The locked limits name all five corners for mc_gain_error and both mc_iref rows. signoff's report lists the samples at each corner.
   * - DR7
     - The gain figure hides or is swamped by wrong decisions
     - With D taken from the stage, a sample that decides 0 at 2.03125 uA outputs 4.0625 uA and reports 0 % error. The comparator offset under mismatch is about 15 nA, equal to the resolution, and was never checked.
     - high
     - The residue bench prints bit_errors. decision_errors (0, binding) and mc_decision_errors (0 in every sample, stretch) are added to the lock.
     - bomcellsizer/figures.py computes bit_errors apart from the gain figure. tests/test_figures.py: test_wrong_decision_is_one_bit_error. tests/test_benches.py: test_residue_planted_wrong_decision, on a behavioural stage whose comparator decides wrongly at one point.
   * - DR8
     - The decision figure took D's first crossing
     - On the step from 4 uA to 2 uA - 7.8 nA, an undershoot of 0.4 % flips D early during ringing, and the early crossing was recorded. A weak comparator or the quarter-width fault could pass.
     - high
     - decide_us is the last crossing in a 3 us window, and a run whose D ends at the wrong level voids the figure.
     - tests/test_figures.py: test_ringing_d_reports_last_crossing, test_wrong_final_level_fails, test_late_flip_back_fails, test_d_that_never_crosses_fails.
   * - DR9
     - The settling target came from the end of the window
     - A slow tail that is still moving at the window's end defines its own final value and reports fast settling.
     - high
     - Each step's final value is solved first as a DC point of the same circuit.
     - The settle bench is not written yet (adc_stage:spec:settling). Its final value must be a DC point of the same circuit.
   * - DR10
     - An ideal input source pushed IIN above VDD
     - On a step from zero, A1's output starts at the rail and the ideal source charges the input node by volts past VDD while A1 recovers, which no real stage can do.
     - medium
     - IIN is driven through a clamp to VDD with 100 fF. Steps from zero stay in, because a zero residue is a normal input.
     - Every stage bench drives IIN through 100 fF and a clamp to VDD whose saturation current does not scale with temperature. The settle bench, which prints the peak, is not written yet (adc_stage:spec:settling).
   * - DR11
     - The best-corner fault had no failing outcome
     - Under the patch, verification found a failing corner, added it, and the study went on to the end of its trials with no exit code or message. If verification used the same reduction, the patch blinded it too.
     - high
     - Verification checks every row at every corner directly and never calls the scoring reduction. The fault command runs one verification with no retry and exits non-zero naming the corner and row.
     - Comes with the optimiser (plan:tool:optimiser, plan:fault:best_corner).
   * - DR12
     - A Monte Carlo miss never reached the optimiser
     - Verification fed back only failing corners, so a design that failed only the Monte Carlo was proposed again and again.
     - medium
     - A Monte Carlo miss tightens the scored mismatch constraint by the ratio of measured to estimated error. The Pelgrom estimate is scored at the smallest bench current.
     - Comes with the optimiser (plan:tool:optimiser).
   * - DR13
     - The reference's +/-10 % rows cannot be met by a plain beta multiplier
     - At res_bcs rppd lifts the current by 11 % to 23 % with everything else ideal, and temperature moves an rppd design by -21 % and +30 % from -40 to 125 C. rsil cancels the drift but spreads by 14 %.
     - high
     - bias_gen starts with this analysis, makes three recorded attempts with different references, and keeps the best figure. Rows left unmet are marked out of reach with the three records.
     - Comes with bias_gen (plan:bias_gen).
   * - DR14
     - The distortion bench was too long for CI
     - Five periods at 10 kHz are 500 us of transient at every corner.
     - low
     - 100 kHz, two periods to settle and four measured.
     - The distortion bench is not written yet (adc_stage:spec:hd2).
   * - DR15
     - The high-supply corner exceeded the devices' rating
     - ff_cold and the fast bias corners ran at 3.6 V, but the kit's process specification (sections 2.4 and 2.5) rates sg13_hv devices at VGS of 3.3 V at most, for L of at least 0.6 um (nMOS) and 0.5 um (pMOS). Every inverter and switch would see 3.6 V. Found while reading the kit's documents after the review.
     - high
     - The supply range is 3.0 V to 3.3 V, and the sizing bounds start at the rated lengths.
     - The locked corners stop at 3.3 V. bomcellsizer/design.py bounds L at 0.6 um (nMOS) and 0.5 um (pMOS). tests/test_design.py: test_length_just_past_each_limit_fails, test_rated_lengths_are_the_kit_notes.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 13 30 7 25 25

   * - id
     - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - 1
     - The stage can power up dead
     - VDD ramps up with every node at 0 V, and the stage can rest with its reference mirror carrying no current.
     - high
     - The start-up device MNSU conducts from IREF into G3 while G3 is a threshold below the IREF node.
     - benches/powerup.sp ramps VDD with every node at 0 V and then ramps IREF in, at every corner (row powerup of signoff/adc_stage.toml). The same transient also starts without MNSU, because the A3 Miller capacitor couples the IREF node's rise into G3, so the bench alone does not prove the DC start-up path.
   * - 2
     - Steps to a small non-zero input recover too slowly
     - On the schematic at tt, after a step from 4 uA to 15.6 nA IOUT is still 48 nA from its final value 5 us later, and after a step from 0 the input node charges at 15.6 nA into 100 fF.
     - high
     - None yet, because the settle bench that must show the miss against its limits is not written.
     - The settle bench must add both steps with the 8 nA and 4 us limits. Listed in the reason of adc_stage:spec:settling.
   * - 3
     - bias_gen start-up tested only on a fast ramp
     - A reference that stays at zero current on a slow VDD ramp, or after it is held at zero current with VDD already up, passes a start-up bench that has only the fast ramp.
     - high
     - None yet, because bias_gen is not built.
     - Its start-up bench must add a 10 ms ramp and a release from a forced zero-current state at full VDD, at every corner and temperature. Listed in the reason of plan:bias_gen.
   * - 4
     - Loop bench at one input current
     - The mirror devices' gm moves with IIN, so a loop measured at one input current can pass while it rings at another.
     - high
     - benches/loop.sp runs Tian's probe at nine inputs from 0 to 4 uA, 31.25 nA either side of the threshold included, and bomcellsizer/loop.py reports the worst over loops and inputs (5f803ab).
     - The rows loop_gain and phase_margin at every corner after extraction (runs/adc_stage_loop.md), and tests/test_loop.py on a loop whose figures follow in closed form.

Review of the stage as built
----------------------------

The architecture's design review added DR16 to DR20 after the first stage landed.

.. list-table::
   :header-rows: 1
   :widths: 5 13 30 7 25 25

   * - id
     - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - DR16
     - Both mirror loops go unstable at small input currents
     - At tt, IIN = 62.5 nA, a 5 nA step grows into a relaxation oscillation, and at 0.125 uA a step rings with a 1 us period and needs 7.4 us to reach 8 nA. At IIN = 0 the input node has no DC point, so the decide deck needs ngspice's transient fallback.
     - high
     - A keep-alive of IREF/16 into IIN, removed at IOUT and at the comparator (6cea8c2, designs/adc_stage/sizing-notes.md). With the tracking nulling resistors of 2707d10, every 5 nA step recovers within 1.71 us and the step from 0 to 15.625 nA within 3.31 us at all five corners on the schematic (runs/adc_stage_bench.md), and within 1.98 and 3.25 us after extraction (signoff run of 67edd76). Every deck finds its operating point at IIN = 0 without a transient fallback, the decide and small-step decks with the residue deck's 1e13 ohm shunt. The step from 4 uA to 15.625 nA was still 29 to 132 nA off 10 us later after extraction, and the row recover, binding since issue 17, stays on signoff/pending (DR23).
     - benches/smallstep.sp and the binding row recover of signoff/adc_stage.toml (runs/adc_stage_bench.md, runs/adc_stage_compensation.md). tests/test_figures.py holds the recover figure (a case just past 4 us, unequal steps in both orders, a waveform that never settles).
   * - DR17
     - The A2 loop nearly oscillates at ss_hot, so settling fails
     - After a step from 0 to 4 uA IOUT last leaves the 8 nA band 6.15 us later, and a 50 nA step at full scale rings at 5.4 MHz with a damping ratio near 0.04, because A2's crossover lies above gm(MPTA)/C(G2).
     - high
     - The A1 and A2 nulling resistors are gated from a diode that follows the turnaround current, so that Rz gm stays near 1.4 over the input range, with A2's tail at IREF/16 and its capacitor at 28 um (2707d10). A2 crosses over at 0.25 to 0.39 MHz after extraction and keeps at least 57.0 deg, and A1 at least 56.2 deg (designs/adc_stage/sizing-notes.md, section Compensation). The fixed resistors had left A2 at 13.3 deg at 4 uA.
     - The loop bench at every corner on the schematic and after extraction (runs/adc_stage_loop.md), and the -5 nA step at 4 uA of benches/smallstep.sp. The settle bench is not written yet (adc_stage:spec:settling).
   * - DR18
     - The matching budget leaves out the IREF subtraction copy
     - Just above the threshold an error of the IREF copy is multiplied by IREF/IIN, about 2, and the eight 1 x 10 um units give about 3.5 % at 3 sigma there.
     - high
     - None yet. The Pelgrom estimate at the near point comes with the optimiser.
     - The Monte Carlo row adc_stage:spec:mc_gain_error, -15.9 % at 3 sigma at ff_cold, pending.
   * - DR19
     - The supply row fails when IREF is 10 % high
     - Every bias branch copies IREF and the full scale equals IREF, so at IREF = IIN = 4.4 uA the stage draws 15.41 uA at tt and 15.45 uA at ff_cold.
     - high
     - a = 1/4 with one turnaround unit, and A2 and A3 tails of IREF/8 and IREF/16 (6cea8c2). The stage draws at most 14.56 uA at IREF = 4.4 uA after extraction, with the keep-alive and the nulling-resistor bias paid for (signoff run of 67edd76).
     - The residue deck takes IREF as a parameter, and the binding row supply_high of signoff/adc_stage.toml runs it at 4.4 uA at every corner (runs/adc_stage_supply_high.md). tests/test_figures.py reads a sweep at 4.4 uA and fails on an IREF that differs between rows.
   * - DR20
     - The held IOUT node rings numerically with trapezoidal integration
     - With the default method IOUT alternates by up to 60 nA from one time step to the next after a step from 4 uA to 15.625 nA, which a settling measurement reads as a real miss.
     - medium
     - Every transient deck sets .options method=gear.
     - runs/adc_stage_gear.md (one step under both methods) and tests/test_spice.py test_every_transient_deck_integrates_with_gear.

Findings of the stage as built
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 13 30 7 25 25

   * - id
     - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - R8
     - The residue sweep's restart at the decision crossing fails on the extracted netlist
     - On the extracted stage at tt (ngspice 45), points 0 to 8 of the residue sweep converge from the previous point. The point where D flips (2.03125 to 1.96875 uA) fails from the previous point, and the restart from zero fails in dynamic gmin, true gmin and source stepping. Uncapped runs converged at two corners of five after 327 and 655 s (runs/adc_stage_bench_extracted.md at f933dd4), and in CI every capped residue run was cut off, so gain_error, decision_errors, supply and both Monte Carlo rows had no figure.
     - high
     - benches/residue.sp is five DC runs that never cross the decision (4 uA down to 2.25 uA, 1.75 uA down to 0, and 2.03125, 2 and 1.96875 uA each alone), each from its own operating point, with .options klu and a 1e13 ohm shunt at every node. bomcellsizer/figures.py reads the three tables as one sweep. About one mismatch sample in ten still found no operating point (17 and 19 of 200 in two signoff runs) until the supply rails were redrawn (R9).
     - tests/test_figures.py (the split tables read as one sweep, and a missing piece, a repeated point and a garbled line each fail), runs/adc_stage_residue_split.md (the split against the full sweep on the schematic at five corners, and the solver changes tried on the failing samples), and the signoff run's report.json, with a figure for every one of the 205 residue runs since R9.
   * - R9
     - The supply wiring shifts the extracted gain error and makes the residue solve fragile
     - Each supply source reached a 0.3 um Metal3 track in its channel through a 0.2 um stub, and the tracks met the tap ring at one via stack. The extracted sources of the four signal mirror legs sat 42 to 76 ohm from their pin on average, the gain error at 0.25 uA rose by 0.25 % after extraction, and 17 of 200 mismatch samples found no operating point in the signoff run of f03e394.
     - high
     - layout/row_layout.py straps each supply source to the tap strip under its row, draws a 2 um Metal2 and Metal3 rail over every strip and joins the rails by Metal2 trunks over both ring sides. The rails are a mesh, not the tree of plan:layout:tree_rails.
     - runs/adc_stage_rails.md (resistance, shift, convergence and size before and after), tests/test_railshift.py (the source-to-pin resistance on hand-made networks) and the signoff run's report.json.
   * - R10
     - The comparator's threshold sat as far from IREF/2 as the decide bench's step
     - On the schematic of 67edd76 a DC sweep put the threshold 5.3 to 10.8 nA above 2 uA at the five corners, against the decide bench's 7.8 nA. The up step ended right only because the transient had not settled within 3 us. MNKC, eight stacked 1 um units, carried 3.1 % more than an eighth of a unit.
     - high
     - MNKC is eight stacked units of 0.97 um (bfe5e17), which puts the threshold within 2.7 nA of 2 uA at every corner on the schematic. DB and D come from unstarved inverters, which took the extracted decision from 2.13 to 2.34 us to 1.28 to 1.58 us, and a second inverter three starve sources wide (bd0df50) took it to 1.08 to 1.32 us. The row stays pending, because G2 slews at A2's tail and the comparator resolves its final 1.95 nA slowly (runs/adc_stage_decision.md).
     - runs/adc_stage_decision.md (threshold at five corners before and after, and the attempts), the decide bench at every corner after extraction.
   * - R11
     - The DC start-up path was only shown together with the supply ramp
     - benches/powerup.sp starts every node at 0 V with uic, so the ramp's couplings could start the stage as well as MNSU.
     - medium
     - benches/startup.sp holds G3 at 0 V and G2 at VDD by .ic without uic at full VDD with IREF present and releases them. The stage leaves that state at every corner, and a copy without MNSU stays dead. From other dead states a copy without MNSU still starts, through A3's input device conducting backwards into G3 once VX rests a threshold above it (runs/adc_stage_startup.md).
     - The binding rows startup and startup_error, tests/test_benches.py with tests/faults/startup_device_removed.patch, and the listed expected failure test_startup_without_the_startup_device_stays_dead_from_other_states.
   * - R12
     - D went wrong and toggled after steps ending near the threshold
     - Stepping from 1.5 to 1.9921875 uA, D ended wrong at every corner after extraction (hold bench).
     - high
     - None yet. Three attempts failed (16dab7a, 5310ae4).
     - Pending row decision_hold.
   * - R13
     - The power-up rows named no IREF sequence, and the settling reason named only small steps
     - IREF switched on quickly, and full-scale settle steps after extraction
     - medium
     - The about lines and the pending reason now say so
     - signoff/adc_stage.toml, signoff/pending

Review of the coupled trade
---------------------------

The architecture's design review added DR21 to DR25 after the stage's repairs landed.

.. list-table::
   :header-rows: 1
   :widths: 5 13 30 7 25 25

   * - id
     - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - DR21
     - Long stacked devices are slow whatever drives their gates
     - An ideal gate step on a 1 x 200 um nMOS with its drain at VX reaches 0.39 % of a step from 62.5 to 540 nA 1.17 us later at tt, and a 4 x 100 um pMOS 1.69 us. At a fixed current the settling time grows as 1/sigma^2.
     - high
     - The feasibility analysis steps the gate of every candidate unit at ss_hot and tt, fits the channel delay k L^2/(mu Vov) with k = 1.12, and shows the product of time and sigma_VT^2 fixed at a given unit current and overdrive (designs/adc_stage/feasibility.md, sections Channel delay and Which rows can be met together).
     - runs/adc_stage_gatestep.md from `python3 -m bomcellsizer gatestep`, tests/test_gatestep.py (the estimate against the gate step of the 1 x 200 um nMOS at tt, the settling measurement on synthetic waveforms), and runs/adc_stage_trade.md from `python3 -m bomcellsizer trade` with tests/test_trade.py (the closed-form bound against the measured products).
   * - DR22
     - The matching budget gave each group the whole 0.8 %
     - With the keep-alive of IREF/16 the doubling path weighs 400 and the keep-alive chain 200 at 0.25 uA. Each group at its own 0.13 % gives 1.39 % at 3 sigma, and the op-amp offsets that hold the drains are a fifth group.
     - high
     - bomcellsizer/budget.py sums the five groups at every residue point, each weighted by its current over IIN, against 0.267 % sigma at 0.25 uA and just above the threshold, and holds the comparator's offset against 15.6 nA. It gives 10.92 % and 3.27 % for the hand sizing and asks 155,251 um2 of gate for the limit.
     - runs/adc_stage_budget.md from `python3 -m bomcellsizer budget` (with the cross-checks against the Matching table's Monte Carlo runs and the stage's measured spread), tests/test_budget.py. Each group's estimate against a 40-run Monte Carlo of the group comes with the optimiser (plan:tool:optimiser).
   * - DR23
     - Unmet small-input settling could leave the printed list
     - The step from 4 uA to 15.625 nA is guarded only by the stretch row recover, and supply_high is a stretch row.
     - high
     - recover and supply_high are binding rows of signoff/adc_stage.toml. recover stands on signoff/pending with its figure, because the step to 15.625 nA is still 143 to 482 nA off 10 us later on the schematic and 57 to 299 nA after extraction (`make bench` and the signoff run of bd0df50). The slewing op-amp outputs tried for it are in designs/adc_stage/sizing-notes.md, section Slewing op-amp outputs.
     - The binding rows recover and supply_high in every signoff run, the pending row adc_stage:spec:recover, and runs/adc_stage_slewing.md.
   * - DR24
     - The DC supply row does not bound what the stage draws while converting
     - At one full-scale step every 4 us the gate charge of 15 to 70 pF adds 2.5 to 11.7 uA to the DC figure, and a class-AB output adds quiescent current.
     - high
     - benches/convert.sp alternates IIN between 0 and 4 uA every 4 us and gives the average VDD current over eight periods after two, for the binding row supply_converting. The feasibility analysis budgets the same average as the DC current plus C dV f of G1 and G2 (designs/adc_stage/feasibility.md, section Supply).
     - The binding row supply_converting in every signoff run, and runs/adc_stage_convert.md, which compares the bench at tt with the mean DC supply at IIN = 0 and 4 uA plus C dV f of the gate lines and the MIM capacitors (`python3 -m bomcellsizer convert`, tests/test_convert.py).
   * - DR25
     - The optimiser would run before the settle bench exists
     - The Pelgrom score grows the arrays while the optimiser's only speed constraint is the decide bench's half-scale steps.
     - high
     - None yet. The settle bench comes before the optimiser, and the optimiser reads its constraints from the configuration.
     - The settle bench is not written yet (adc_stage:spec:settling).
