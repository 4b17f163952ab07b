# adc_stage feasibility of the coupled rows

The stage as built is the scaled turnaround of the architecture: an nMOS input mirror held by A1 that copies a IIN (a = 1/4) into a pMOS turnaround held by A2, which doubles it into IOUT and copies 2c IIN (c = 1/8) to the comparator, with a keep-alive of IREF/16 through both mirrors and matched units of 1 x 10 um. This note asks whether the matching row (mc_gain_error, 0.8 % at 3 sigma) can be met together with the decision (1 us), settling (4 us), supply (15 uA, DC and while converting) and area (40,000 um2) rows, and what the answer costs. Every figure below comes from a command of the tool, named with the record it writes, and every record names its commit. The tables behind them are those of `make tables`.

## Matching

`python3 -m bomcellsizer budget` (runs/adc_stage_budget.md) sums the five matched groups of the architecture at every residue point, each group's ratio sigma from the Pelgrom mirror error with the kit's coefficients and gm/ID from the tables, weighted by its current over IIN. The limit is 0.267 % sigma.

| group | 0.25 uA | 2.03125 uA |
|---|---|---|
| doubling path, weight (IIN + Ika)/IIN | 9.38 % | 2.96 % |
| IREF copy, weight IREF/IIN | 0 | 1.22 % |
| keep-alive chain, weight 2 Ika/IIN | 5.59 % | 0.69 % |
| op-amps A1 and A2 | 0.05 % | 0.02 % |
| sum in quadrature | 10.92 % | 3.27 % |

The sum at 0.25 uA agrees with the stage's measured spread: 10.92 % against 11.17 % sigma on the schematic at tt, and 12.61 % against 14.50 % after extraction at ff_cold (the same record, section Cross-checks). The estimate also lands within 0.76 to 1.02 of the seven lone mirrors of the architecture's Matching table. The Pelgrom equation itself agrees with a 40-run Monte Carlo of a 1:2 mirror at 0.25 uA within 1.01 (`python3 -m bomcellsizer equations`, runs/adc_stage_equations.md).

The keep-alive is the reason the doubling path weighs 4 and not 2 at 0.25 uA, and its own chain adds 5.6 %, most of it from the split between the twins MPX and MPKA. The matched devices stay saturated at VX, so the op-amp offsets (4.1 and 5.1 mV sigma) move them by only 0.0018 % a millivolt and the fifth group is small. The comparator's offset is a separate figure. Its sigma is 82.8 nA referred to 2 IIN - IREF, so 248 nA at 3 sigma against the 15.6 nA that the decision row resolves, which is why 91 of 200 extracted samples decide a near point wrongly.

Meeting 0.267 % at both judged points with the same topology asks 143,520 um2 of gate, 3.6 times the area row. The doubling path alone takes 124,642 um2, its nMOS as 800 um stacks at gm/ID 6.2 /V, because each matched device may not run at more current density than keeps it saturated at IIN = IREF = 4.4 uA. `python3 -m bomcellsizer seed` (runs/adc_stage_seed.md) derives a full sizing from an empty seed on that rule. It meets the budget (0.22 % at 0.25 uA, 4.8 nA of comparator offset at 3 sigma) with 311,806 um2 of gate and capacitor.

## Channel delay

`python3 -m bomcellsizer gatestep --corner ss_hot --corner tt` (runs/adc_stage_gatestep.md) steps the gate of each candidate unit with its drain held at VX. It reproduces the rises of the design review's DR21 runs within 3 % at tt and 7 % at ss_hot, and its falls come out 8 to 12 % slower. The fitted channel delay k L^2/(mu Vov) with k = 1.12 lies within 0.64 to 1.25 of every stacked unit at ss_hot. A fall takes 2.2 to 2.8 times as long as the rise of the same unit.

At a fixed unit current and overdrive the product of time and sigma_VT^2 stays within 1.5 % over units of one W/L from 50 to 200 um at ss_hot. Area buys matching only by buying delay in proportion, so a lumped gate capacitance and a faster op-amp cannot recover it.

## Slew and loop bandwidth

The same record gives what the decision and settling rows ask of A1 and A2 once the channel delay is paid. At ss_hot the 1 us decision row cannot be met with any unit of 100 um or longer, and the 4 us settling row cannot be met with the pMOS 8 x 100 um, 8 x 200 um or nMOS 4 x 200 um units, because their channel alone takes the row. The doubling path that the budget asks (nMOS 800 um, pMOS 300 um) lies far beyond both.

## Supply

The DC branches of the budget record add to 13.23 uA at IREF = 4 uA and 14.55 uA at 4.4 uA. After extraction the residue bench gives at most 13.24 and 14.56 uA over the five corners (supply and supply_high in the signoff run of the clean-clone CI run of f0bcb86). While converting, with IIN alternating between 0 and 4 uA every 4 us, the hand sizing draws 10.49 uA on average, of which the gate charge C dV f of G1 and G2 is 0.18 uA (the DC at 4 uA plus C dV f, the design review's form, is 13.41 uA). The seed's gate lines carry about 306 pF on G1 and 97 pF on G2, whose charge alone draws 40.6 uA, so it averages 51.0 uA against the 15 uA of the converting-supply row.

## Which rows can be met together

`python3 -m bomcellsizer trade` (runs/adc_stage_trade.md) sizes every matched group at one length from 10 to 1000 um by the seed's rules and marks which rows hold at ss_hot and tt. It does so for the stage as built and for two variants that the architecture names, as budget models without a netlist: (b) a keep-alive whose own removal does not have to match, and (c) no keep-alive in the matched path, whose loops would then need compensation that tracks gm.

| row | holds up to or from, as built |
|---|---|
| decision, ss_hot | up to 40 um |
| settling, ss_hot | up to 50 um |
| area | up to 100 um |
| supply while converting | up to 100 um |
| comparator offset, 15.6 nA at 3 sigma | from 200 um (150 um at ss_hot) |
| mc_gain_error, 0.8 % at 3 sigma | from 600 um (400 um at ss_hot) |

Every row but mc_gain_error and the comparator's offset holds together from 10 to 40 um, and there mc_gain_error is at best 9.04 % (8.43 % for variant b) with 71.7 nA of comparator offset. No length holds mc_gain_error or the comparator's offset together with area, supply, decision or settling, in any variant. At 40 um the speed rows hold only in the channel. A1 and A2 would still have to slew up to 30.6 uA and close their loops at 11 MHz, while the supply row leaves 0.41 uA above the DC current at IREF = 4.4 uA for their quiescent current.

The speed rows bound the matching on their own, whatever the area. A saturated device carrying I at overdrive Vov has t sigma_I^2 = 2 k Avt^2 Cox / (I Vov), so at the smallest bench current, where I is smallest, a mirror whose channel must settle within its share of a row has a least current error. The trade record codes this bound and checks it against the measured products of the gate-step record (0.84 to 0.86 on the saturated rises, 0.43 to 0.53 on the falls, where the fall starts from a faster state than the one the bound reads). With the largest overdrive that full scale at IREF = 4.4 uA leaves with the drain at VX, and the whole of each op-amp's share given to the channel, the doubling path cannot come below these figures at 3 sigma at 0.25 uA, worst of tt and ss_hot by the closed form:

| variant | decision and settling | settling alone |
|---|---|---|
| as built | 5.5 % | 4.8 % |
| (b) | 5.5 % | 4.8 % |
| (c) | 3.9 % | 2.0 % |

## The answer

mc_gain_error is out of reach in this topology at this full scale. With the decision and settling rows met, no sizing can bring the doubling path's 3-sigma gain error at 0.25 uA below about 5.5 %, or 3.9 % without the keep-alive in the matched path, against 0.8 %, and any area spent beyond that only slows the stage. The comparator's offset, and with it the stretch row mc_decision_errors, needs matched units of 150 um and longer, which fail the speed, area and converting-supply rows. The other binding rows can be met together with short matched units, as the hand sizing already meets supply, area and the loop rows, provided A1 and A2 slew faster than their tails allow within the 0.41 uA of supply that IREF = 4.4 uA leaves.

The bound names what would move it: more current in the matched devices at the smallest input, a higher overdrive at that current, or fewer long devices in series on the signal path. Area does not, and the keep-alive raises it, because at 0.25 uA it doubles the current in the matched devices but doubles their weight too, which costs a factor of sqrt(2). A doubling done by pMOS devices alone would take the nMOS mirror out of the path, and the nMOS mirror that may run in triode with equal drains would raise its overdrive at full scale but not at 0.25 uA. Neither is modelled here. The optimiser will score this budget and the channel delay, and the three recorded attempts that the architecture asks before the row is written out of reach come with it.
