# adc_stage first sizing

This is a hand sizing, written before the optimiser exists. Its numbers come from the hand arithmetic below and from ngspice operating points of the generated netlist. The figures that verification needs are in runs/adc_stage-bench.md, which `make bench` writes.

## Topology

The stage is the scaled turnaround of the architecture's supply table, not the residue-at-turnaround variant it names as the starting point. Both were simulated on the schematic at tt.

| variant | what was seen |
|---|---|
| residue at the turnaround | The turnaround pMOS carries the residue, so its current and the A2 loop gain fall to almost nothing just above the threshold (IIN = 2.03 uA gives 16 nA). A ramp of IIN from 1.9 to 2.5 uA left the turnaround node in a limit cycle between 0.2 and 1.2 V. |
| scaled turnaround | The turnaround carries a IIN, which is zero only at IIN = 0. The subtraction is an nMOS copy of IREF whose drain sits at VX in both states, so every signal mirror pair has both drains at VX and no pMOS reference mirror is needed. |

The cost is supply. The signal terms are 4a + 8 + 8c uA at full scale, 11 uA at a = 1/2 and c = 1/8, against 7 uA for the residue variant. The other branches fit in the remaining 4 uA because every bias is an IREF copy of 0.25 to 0.75 uA.

The input and turnaround mirrors are active (A1 and A2), and A3 holds the IREF input at VX. Each op-amp with its mirror device is a two-stage amplifier in unity feedback, so each loop has a Miller capacitor from the mirror gate to its drain, with a triode nMOS in series as the nulling resistor. Without them both loops oscillated, because the gate line and the drain node are two integrators. The A2 resistor has to exceed 1/gm of the turnaround device at its smallest current, or the right-half-plane zero falls below the loop's crossover and A2 rings at ff_cold.

The comparator compares a pMOS copy of 2c IIN from the turnaround line with an nMOS copy of c IREF from the reference line. Both copies have matched partners whose drains sit at VX, so the threshold has no systematic drain-voltage error.

The dump node is held at VX by an nMOS follower whose bias diode is stacked on VX. A first version dumped into a pMOS diode at 2.2 V. The subtraction drain then swung by 1.3 V at every decision and kicked the reference gate line through the Cgd of eight units, which moved the comparator's reference copy by tens of nA against a 2 nA signal, and D chattered for several microseconds.

The A1 op-amp has a pMOS input pair, because G1 must go down to about 0.6 V at IIN = 0.25 uA and an nMOS pair's tail node sits above that. The start-up device MNSU conducts from IREF into G3 only while G3 is more than a threshold below the IREF node, which happens when the reference mirror carries no current.

## Supply budget at ff_cold

Design currents per branch at IIN = 4 uA, from the unit ratios. The total is the one the ngspice operating point at ff_cold gave (14.05 uA, against 14.01 uA at tt).

| branch | current (uA) |
|---|---|
| turnaround MPTA, a IIN | 2.0 |
| output MPOU, 2 IIN | 8.0 |
| comparator copy MPCM, 2c IIN | 1.0 |
| A1 tail, pMOS copy | 0.5 |
| A2 tail, nMOS copy | 0.75 |
| A3 tail, nMOS copy | 0.5 |
| pMOS bias diode MPPB | 0.5 |
| VX replica | 0.25 |
| dump follower bias | 0.25 |
| comparator first inverter | 0.25 |
| sum | 14.0 |

Just below the threshold (IIN = 1.97 uA) the output carries 3.94 uA and the dump follower 4 uA, and the stage draws 12.7 uA. At IIN = 0 the dump follower still carries IREF and the stage draws about 7.6 uA. The margin to the 15 uA row is about 1 uA, so every further branch (a class-AB output stage, a keep-alive current) has to be paid for by a smaller a or c.

## Matching at 0.25 uA

The units are 1 x 10 um for both types. At IIN = 0.25 uA the input units carry 31 nA each and run at gm/ID = 15.3 /V (tt, weak inversion), and the turnaround units carry 62 nA at gm/ID = 8.5 /V. With the kit's mismatch coefficients (7 and 4.5 mV um, 0.5 and 0.4 % um):

| quantity | nMOS unit | pMOS unit |
|---|---|---|
| threshold sigma | 2.21 mV | 1.42 mV |
| current sigma, threshold term | 3.38 % | 1.21 % |
| current sigma, factor term | 0.16 % | 0.13 % |
| ratio sigma | 2.07 % (4 over 8 units) | 0.96 % (8 over 2 units) |

The doubling path's ratio sigma is 2.28 %. The figure is 200 times the ratio error in per cent, so the first sizing gives a gain-error sigma near 4.6 % and a 3-sigma spread near 14 %, against the 0.8 % of mc_gain_error. Meeting it needs a ratio sigma of 0.13 %, 17 times less. Lowering gm/ID at the smallest current to about 6 /V (longer stacks) buys 2.5 times, and the rest needs about 50 times the gate area, some 11,000 um2 for the signal mirrors. The architecture's estimate of 12,000 to 25,000 um2 agrees.

## Where the rows conflict

The first sizing keeps the gate lines small (about 0.1 pF on G1 and G2) so that 0.5 to 0.75 uA op-amp tails slew them within the 1 us decision row. With the matched area of the previous section the gate lines would carry 5 pF or more and the same tails would need 10 us or more. The first sizing therefore gives up mc_gain_error and mc_decision_errors, which stay pending, and meets gain_error, decision_errors, supply and decision on the schematic. Closing the gap needs op-amp outputs that slew faster than their tail current allows (class AB), paid for inside the 1 uA of supply margin, and is left to the optimiser's issue.

The comparator signal at the decision bench's points is c times 15.6 nA, about 2 nA. The decision time is set mostly by A2 settling the turnaround line after a step from IIN = 0, where G2 starts at VDD.
