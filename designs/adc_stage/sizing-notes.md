# adc_stage sizing

This is a hand sizing, written before the optimiser exists. Its numbers come from the hand arithmetic below and from one-off ngspice runs of the generated netlist, which are not kept in runs/. The figures that verification needs are in runs/adc_stage_bench.md, which `make bench` writes.

## Topology

The stage is the scaled turnaround of the architecture's supply table, not the residue-at-turnaround variant it names as the starting point. Both were simulated on the schematic at tt.

| variant | what one-off runs on the schematic at tt showed |
|---|---|
| residue at the turnaround | The turnaround pMOS carries the residue, so its current and the A2 loop gain fall to almost nothing just above the threshold (IIN = 2.03 uA gives 16 nA). A ramp of IIN from 1.9 to 2.5 uA left the turnaround node in a limit cycle between 0.2 and 1.2 V. |
| scaled turnaround | The turnaround carries a IIN, which is zero only at IIN = 0. The subtraction is an nMOS copy of IREF whose drain sits at VX in both states, so every signal mirror pair has both drains at VX and no pMOS reference mirror is needed. |

The cost is supply. The signal terms are 4a + 8 + 8c uA at full scale, 10 uA at a = 1/4 and c = 1/8, against 7 uA for the residue variant. The other branches fit in the remaining 4 uA because every bias is an IREF copy of 0.25 to 0.75 uA.

The input and turnaround mirrors are active (A1 and A2), and A3 holds the IREF input at VX. Each op-amp with its mirror device is a two-stage amplifier in unity feedback, so each loop has a Miller capacitor from the mirror gate to its drain, with a triode nMOS in series as the nulling resistor. Without them both loops oscillated, because the gate line and the drain node are two integrators. The A2 resistor has to exceed 1/gm of the turnaround device at its smallest current, or the right-half-plane zero falls below the loop's crossover and A2 rings at ff_cold.

The comparator compares a pMOS copy of 2c IIN from the turnaround line with an nMOS copy of c IREF from the reference line. Both copies have matched partners whose drains sit at VX, so the threshold has no systematic drain-voltage error. The keep-alive part of the reference side, MNKC, is eight stacked units of 0.97 um, because eight stacked 1 um units carried 3.1 % more than an eighth of a unit and put the threshold 5.3 to 10.8 nA above IREF/2 (runs/adc_stage_decision.md). The second inverter is starved, because X1 rests between the rails while D is low. Its source MPC2S is three starve sources wide, so that it lifts X2 through the wiring of the extracted stage quickly, and two unstarved inverters after it drive DB and D.

The dump node is held at VX by an nMOS follower whose bias diode is stacked on VX. A first version dumped into a pMOS diode at 2.2 V. The subtraction drain then swung by 1.3 V at every decision and kicked the reference gate line through the Cgd of eight units, which moved the comparator's reference copy by tens of nA against a 2 nA signal, and D chattered for several microseconds.

The A1 op-amp has a pMOS input pair, because G1 must go down to about 0.6 V at IIN = 0.25 uA and an nMOS pair's tail node sits above that. The start-up device MNSU conducts from IREF into G3 only while G3 is more than a threshold below the IREF node, which happens when the reference mirror carries no current.

## Keep-alive

Both mirror loops lost their gain at small inputs, because the gm of MNIN and MPTA falls with IIN while the nulling resistors are fixed (design review DR16). At IIN = 0 nothing set the input node, and the decks needed ngspice's transient fallback. The stage therefore carries a standing keep-alive of Ika = IREF/16 = 0.25 uA. MPKA, a twin of the replica pMOS MPX on the same gate VX and source XS, takes half of MPXS's current into IIN, and MPXS is twice a starve source so that MPX keeps its 0.25 uA. Both twins have their drains at VX, so the split needs no cascode. MNKO, one reference unit on G3, takes 2 Ika back out of IOUT, and MNKC, eight stacked units, takes 2c Ika out of the comparator node. MNPB, which sets the pMOS bias line PB, has its drain held at VX by the cascode MNPBC, because without it the keep-alive came out 4 to 5 nA large. VG comes from a PB copy, so PB and VG can rest dead together, and MPPBU bridges the cascode until VG rises.

A compensation that tracks gm was the alternative. It gives no DC point at IIN = 0, so it would not have removed the transient fallback.

The keep-alive costs supply, gain error and matching.

| cost | first sizing | with keep-alive |
|---|---|---|
| VDD current at IIN = IREF = 4 uA, ff_cold | 14.05 uA | 13.36 uA |
| VDD current at IIN = IREF = 4.4 uA, ff_cold | 15.45 uA | 14.69 uA |
| worst gain error on the schematic | 0.062 % | 0.151 % (ss_hot) |
| gain-error sigma over 40 samples, tt, schematic | 4.07 % | 11.17 % |

The keep-alive adds about 3.5 Ika of VDD current (MPXS, the output copy of 2 Ika, its turnaround and comparator shares). It is paid for by a = 1/4 in place of 1/2, one turnaround unit, and A2 and A3 tails of IREF/8 and IREF/16. At IIN = 0.25 uA the output carries twice Ika on top of the signal, so every error of the keep-alive chain (MNPB, MPPB, MPXS, the twin split and MNKO) shows doubled in the figure. Twins four times larger (two by two 1 x 2 um devices) gave 10.43 % instead of 11.17 %, so the split is not the main term. The figures come from `signoff sim signoff/adc_stage.toml residue --schematic --samples 40 -j 4` on the netlist of 6cea8c2 and on a copy with the larger twins.

## Supply budget

Branch currents at IIN = IREF from an operating point of the schematic of 67edd76 at tt, with a 0 V source in each device's supply lead. Each branch is an IREF copy, so ff_cold differs by less than 0.01 uA. The residue bench measured at most 13.24 uA, and 14.56 uA at IREF = 4.4 uA, after extraction (signoff run of 67edd76).

| branch | IREF = 4 uA (uA) | IREF = 4.4 uA (uA) |
|---|---|---|
| turnaround MPTA, a (IIN + Ika) | 1.06 | 1.17 |
| output MPOU, 2 (IIN + Ika) | 8.50 | 9.35 |
| comparator copy MPCM, 2c (IIN + Ika) | 1.06 | 1.17 |
| A1 tail, pMOS copy | 0.50 | 0.55 |
| A2 load legs | 0.23 | 0.26 |
| A3 load legs | 0.23 | 0.26 |
| pMOS bias diode MPPB | 0.50 | 0.55 |
| replica and keep-alive source MPXS | 0.50 | 0.55 |
| dump follower bias MPGS | 0.26 | 0.29 |
| comparator first inverter MPC1S | 0.26 | 0.29 |
| nulling-resistor bias MPZS | 0.13 | 0.14 |
| sum | 13.23 | 14.56 |

With D low the dump follower MNDF carries the 4 uA of the subtraction copy from VDD instead of the output, and the second inverter draws its 0.75 uA. The output leg then carries at most 2 (IREF/2 + Ika), so the worst point stays at IIN = IREF with D high. The margin to the 15 uA rows is 1.8 uA at 4 uA and 0.44 uA at 4.4 uA.

## Compensation

A1 and A2 each have a Miller capacitor from the mirror gate to its drain, with a triode nMOS in series as nulling resistor. The resistors' gate is ZG, the gate of MNZD, a diode on VX fed by MPZS, a narrow G2 copy that carries about an eighth of MPTA's current. Each resistor device then has about the diode's gate-source voltage with its channel at VX, so its conductance is a fixed multiple of the diode's gm, which follows the turnaround current. In operating points of the schematic at tt, Rz gm(MPTA) stays between 1.37 and 1.43 from IIN = 0 to 4 uA, and Rz gm(MNIN) between 2.1 and 2.5.

A fixed resistor cannot hold both ends of the input range. With A2's stack of sixteen devices at VDD the loop had a flat band of gain gm(A2 pair) Rz above the zero 1/(Rz CA2), then two poles near 0.5 MHz, gm(MPTA) CA2 / (C1 C2 + CA2 (C1 + C2)) with C1 = C(G2) and C2 = C(T), and 1/(Rz C1 C2 / (C1 + C2)). The crossover fell beyond both and the margin reached 13.3 deg at 4 uA after extraction, while a smaller resistor put the zero into the right half-plane at IIN = 0, where 1/gm(MPTA) is about 1.9 Mohm (runs/adc_stage_loop.md). With Rz = k/gm and k above one, the zero 1/((Rz - 1/gm) Cc) stays in the left half-plane at every input, and the pole 1/(Rz C1 C2 / (C1 + C2)) rises with gm. The crossover gm(pair)/Cc is held below both by CA2 of 28 um with A2's tail halved to IREF/16, and by CA1 of 26 um.

| loop | capacitor side (um) | resistor | unity after extraction (MHz) | least margin after extraction (deg) |
|---|---|---|---|---|
| A1 | 26 | 1.5/10 um, on ZG | 0.44 to 0.97 | 56.2 at ss_hot, IIN = 0 |
| A2 | 28 | two 0.3/6 um in series, on ZG | 0.25 to 0.39 | 57.0 at ff_cold, IIN = 0 |
| A3 | 20 | two 0.3/10 um in series, on VDD | 0.81 to 1.46 | 89.9 at ss_hot |

The figures come from the signoff run of 67edd76 (runs/adc_stage_loop.md). With the comparator of bfe5e17 the rows moved, and A1 keeps 46.6 deg at ss_hot and IIN = 0, the stage's thinnest margin. Operating points of the schematic of 67edd76, made with a study script that is not kept in the repository, give the following costs. The bias branch draws about 0.14 uA at full scale and the halved A2 tail saves about 0.27 uA. MNZD's current flows into VX, so VX rises by 39 mV at tt from IIN = 0 to 4 uA. At ss_hot and IIN = 4 uA ZG sits at 2.42 V and the top device of MPZS keeps 0.30 V, the tightest headroom in the stage. The loops cross over lower than with the fixed resistors, so after extraction the 5 nA steps at tt recover within 1.63 us instead of 1.37 us (signoff runs of 67edd76 and 6cea8c2).

## Step to a small input

The step from 4 uA to 15.625 nA does not come back within the 10 us window. The input node dips to 0.3 V while G1 slews, A1 pins G1 near ground, MNTA stops, and the input node recharges at IIN + Ika into 100 fF and A1's Miller capacitor for about 2.5 us. Meanwhile the turnaround node rises to VDD, A2 drives G2 to VDD and the inner node of its compensation follows to 2.2 V. That charge then drains through the 10 Mohm resistor into the turnaround node, which only MNTA's 66 nA can sink. The Miller charge of CA2 over the 0.66 V swing of G2 alone needs about 4 us at 66 nA.

Sizes tried on the schematic at tt, ss_hot and ff_cold with `bomcellsizer bench adc_stage smallstep --corner C --netlist N` on netlists written from sizing.toml with the keys changed (runs/adc_stage_compensation.md):

| change | 4 uA to 15.625 nA |
|---|---|
| A2 capacitor 8, 12, 16 um with 2, 4 or 8 resistor devices | loops oscillate at small inputs |
| A2 capacitor 8 um, 16 resistor devices | 7.5 to 8.5 us |
| A2 capacitor 8 or 12 um, 16 to 24 resistor devices, A2 tail halved | 8.1 us to not back at 10 us |
| A1 capacitor 10, 14 or 20 um with 1, 2 or 4 resistor devices | not back at 10 us |

Clamps were tried on hand-edited netlist copies with 0.27 pF of wiring on G2: a floor on G1, a ceiling on G2, and pMOS clamps gated by IIN from the turnaround node and A2's inner node to VSS. The best set, with A2's capacitor at 6 um, recovered in 4.41, 4.87 and 4.73 us at tt, ss_hot and ff_cold and kept the other small steps, the gain error and the supply, but it adds about 50 devices and two clamps with their own n-wells. Gating the clamps by G1 met 4 us at tt and ff_cold, but the clamps leaked about 10 nA at 125 C. These copies were not extracted and are not in the repository. The next section tries the architecture's remedy, op-amp outputs that slew, and the binding row recover stays on signoff/pending.

## Slewing op-amp outputs

Issue 17 asked for A1 and A2 outputs that slew faster than their tails allow. The attempts are recorded in runs/adc_stage_slewing.md, with their code on the branch classab. None went into the stage, for the reasons below.

| attempt | peak current into the gate line | quiescent current of A1 and A2 | what it did at tt on the schematic |
|---|---|---|---|
| the stage | 0.5 uA (A1) and 0.25 uA (A2), the tails | 0.73 uA, and 0.13 uA for the nulling-resistor bias | decides in 0.59 us, 402 nA off 10 us after the step to 15.625 nA |
| class-AB OTAs, Miller compensation | unbounded, each side's current grows as exp(Vd/(n UT)) | about 0.19 uA each, two 31 nA follower legs, the pair and one output leg | y1: 84 nA off after the step, and D ends low after the up step of the decide bench |
| the same with each side limited by a G3 copy | 0.25 uA or 0.5 uA a side | the same | z2 at 0.25 uA: 71 nA off, decides in 0.61 us. z1 at 0.5 uA: D ends low |
| class-AB OTAs, capacitor to an output cascode | unbounded | about 0.22 uA each with two output units | least margins -17 deg (A1) and -10 deg (A2) |
| capacitor to a follower of the drain node | the follower sources without bound and sinks its bias | plus the follower bias, 0.25 to 0.5 uA | b1: 141 nA off and decides in 2.5 us. e3, with A2's tail at 0.5 uA: back within 8 nA after 9.2 us and decides in 0.78 us, for 0.75 uA more |

Four findings come out of them.

- The charge of a Miller capacitor has to pass the mirror drain. Between two DC states the capacitor's voltage changes by the gate line's swing, so the step from 4 uA to 15.625 nA moves CA2 (1.2 pF) by the 0.66 V of G2. Those 0.78 pC leave through the turnaround node, which only MNTA's 66 nA can sink, so they take 12 us whatever the OTA drives.
- A capacitor to the source of an output cascode holds the same voltage in every DC state, but the cascode carries tens of nA. Its gm over the capacitor then puts a zero near 0.3 MHz, below the loops' 0.9 to 4.7 MHz crossover, and both loops lose their margin.
- A class-AB pair raises its gm with its current, since in weak inversion gm is the current over n UT at any current. It gives no more slew per transconductance than a tail, and the larger gm raises the crossover while A2's second pole gm(MPTA)/C(G2) stays where IIN = 0 puts it. With both op-amps class AB (r3) the loops fall into a limit cycle after the step to 15.625 nA.
- The decision rests on the comparator as much as on G2. Once the loops settle, the decide bench leaves 1.95 nA at the comparator node, and a step of 2 nA into that node takes 2.8 us to reach D on the schematic and does not reach it within 3 us after extraction (runs/adc_stage_slewing.md, section Comparator). The stage decides within about 1 us only because G2 overshoots after each step, while T sits below VX until CA2's charge has passed, and that overshoot gives the comparator tens of nA. Every variant that settled G2 faster also removed the overshoot, and D ended low after the up step.

The decision row therefore needs a comparator that resolves a few nA well within 1 us, or a comparator leg with more than 2c of the doubled current, and both cost supply that IREF = 4.4 uA does not leave (0.44 uA). Recover and powerup_small need the compensation charge to bypass T, which the drain follower does for 0.75 uA of supply. What went in is the cheap part of the decision path, the second inverter's source, which shortens the decision after extraction by about 0.2 us at no cost at the worst supply point. The loops are unchanged. After extraction their least margin is 46.5 deg, A1 at ss_hot and IIN = 0, in the signoff run of the clean-clone CI run of 33e4e27.

## Matching at 0.25 uA

The units are 1 x 10 um for both types. The output copy MPOU has its own unit entry, [unit.pmos_output], of the same size as the turnaround's. feasibility.md gives the error budget of every residue point over the five matched groups, with gm/ID from the tables. It puts this sizing at 10.9 % sigma at 0.25 uA, of which the doubling path gives 9.4 % and the keep-alive chain 5.6 %, against the 0.27 % that mc_gain_error leaves, and it agrees with the 11.2 % that the stage shows on the schematic at tt.

## Where the rows conflict

The first sizing keeps the gate lines small so that op-amp tails of 0.5 to 0.75 uA slew them within the 1 us decision row, and it gives up mc_gain_error and mc_decision_errors, which stay pending. feasibility.md shows that slewing alone cannot close the gap. A matched unit's channel delay grows with the area that matching buys, and with the decision and settling rows met the doubling path cannot come below about 5.5 % at 3 sigma at 0.25 uA, whatever the area.

On the schematic the sizing meets gain_error, decision_errors, supply and decision at all five corners (runs/adc_stage_bench.md, from `make bench`). The worst figures are 0.160 % gain error at ss_hot, 13.24 uA at sf and 0.67 us at ss_hot.

## After extraction

The decision takes 1.08 to 1.32 us after extraction against 0.48 to 0.67 us on the schematic (the signoff run and `make bench` of bd0df50, runs/adc_stage_decision.md). After the up step G2 slews 0.5 V at A2's tail of IREF/16 for about 0.6 to 0.9 us, and the comparator then needs about 0.4 us. With one starve source the second inverter took another 0.35 us to lift X2 through its wiring, which put the decision at 1.28 to 1.58 us, and before bfe5e17 D itself hung on the starved inverter and rose for 1.5 us. The section Slewing op-amp outputs explains why a faster G2 alone does not close the row.

On the first layout the gain error after extraction rose from 0.03 to 0.06 % to about 0.2 %, about 8 nA at the near points, and the power-up row read 0.15 to 0.20 % against 0.001 %. The first layout's source rails were strings along each row, not trees, so the mirror sources sat at different potentials. At IIN = 0.25 uA a hand figure from the extracted VSS and VDD networks, with the schematic's currents and gm/ID, accounted for the shift within a few per cent, and most of it came from the MNTA sources sitting higher on VSS than the MNIN sources (runs/adc_stage_gain_hand.md). The layout now straps each supply source to the tap strip under its row and joins the strips by wide rails, which takes almost all of that shift away (runs/adc_stage_rails.md). These rails are a mesh, not the architecture's tree. The common-centroid arrays of the architecture's layout section are the next step, before any further sizing.

The extracted residue sweep used to be slow. Each point needed gmin stepping, runs took minutes and some corners did not converge, because the step across the decision failed and the restart from zero failed too. benches/residue.sp now solves the sweep as five DC runs that never cross the decision, the three points next to IREF/2 each alone, with KLU and a 1e13 ohm shunt at every node, and every nominal corner converges in a few seconds (runs/adc_stage_residue_split.md). With the first layout's rails about one mismatch sample in ten found no operating point, most of them at ff_cold. All of them converged once the VDD and VSS resistor networks of the extraction were merged into single nodes, while merging the signal wiring alone cleared only half, so the rail networks made the solve fragile (runs/adc_stage_residue_split.md). With the redrawn rails every sample converges (runs/adc_stage_rails.md).
