# adc_stage slewing op-amp outputs

This study tried op-amp outputs for A1 and A2 that slew faster than their tails allow, and compensation whose charge does not drain through the mirror drains. Its code is on the branch classab at 09d520d, under study/slewing, and is not merged. Each variant is a set of sizing changes in study/slewing/variants.json, built by the branch's bomcellsizer/design.py and run with `python3 study/slewing/variant.py NAME CHANGES tt decide,smallstep`, which also runs the loop bench at the corner. All figures below are on the schematic at tt unless a row says otherwise.

## Topologies

| name | A1 | A2 | compensation |
|---|---|---|---|
| stage | five-transistor OTA, pMOS pair, tail 0.5 uA | five-transistor OTA, nMOS pair, tail 0.25 uA | Miller capacitor from the gate line to the mirror drain through a triode resistor on ZG |
| class AB | flipped-voltage-follower OTA: each pair device has its source held a follower's gate-source voltage below the other input, so its current grows without bound with the input difference. Followers and pair devices 2/2 um at about 31 nA, copies of each side's current push and pull the output | the same | as chosen in each row |
| limiter | class AB with a G3 copy in series with each follower sink, which bounds each side's current | the same | |
| current buffer | class AB | class AB | capacitor from the mirror drain to the source of a cascode in the OTA's pull path, so that it holds the same voltage in every DC state |
| drain follower | | | capacitor from the gate line to an nMOS follower of the drain node, so that its charge comes from the follower and the OTA instead of the drain node |

## Figures

The margin is the least over the loop bench's nine inputs. The last column is the step from 4 uA to 15.625 nA of the smallstep bench, given as IOUT's distance from its DC value 10 us after the step, or as the time it takes to come within 8 nA.

| variant | A1 | A2 | compensation | least margin A1 / A2 (deg) | decide_us | 4 uA to 15.625 nA |
|---|---|---|---|---|---|---|
| b0 | stage | stage | stage, CA1 26 um, CA2 28 um | 76.2 / 82.9 | 0.593 | -401.8 nA |
| cb2 (current_buffer_sizing_two_units.toml) | class AB, two output units | class AB, two output units | current buffer, 22 um and 30 um | -16.9 / -10.2 | 2.73 | loops oscillate |
| r3 | class AB | class AB, pair 0.7/2 um | stage, 16 um and 16 um | 53.1 / 58.4 | D ends low | -531.8 nA |
| w1 | stage | class AB, pair 0.7/2 um | stage, CA2 16 um | 74.6 / 58.4 | D ends low | -205.3 nA |
| y1 | stage | class AB | stage | 74.0 / 76.8 | D ends low | -83.6 nA |
| y3 | stage | class AB, two output units | stage | 73.9 / 47.9 | D ends low | +39.2 nA |
| z1 | stage | limiter, 0.5 uA a side | stage | 74.1 / 76.1 | D ends low | -37.0 nA |
| z2 | stage | limiter, 0.25 uA a side | stage | 74.3 / 75.5 | 0.609 | -70.9 nA |
| g3 | limiter, 0.5 uA a side | limiter, 0.25 uA a side | stage | 61.5 / 75.3 | 0.693 | -271.8 nA |
| b1 | stage | stage | drain follower on A2, 0.25 uA | 70.7 / 103.0 | 2.51 | -141.3 nA |
| c1 | stage | class AB | drain follower on A2, 0.25 uA | 69.7 / 90.0 | 2.92 | -160.3 nA |
| e3 | stage | stage, tail 0.5 uA | drain follower on A2, 0.5 uA, CA2 18 um | 68.8 / 54.4 | 0.778 | within 8 nA after 9.18 us |

"D ends low" is the decide bench's failure on the step to 2 IIN - IREF = +15.6 nA. z2 with the wider second-inverter source of f0 (variant k1) was also run at every corner. It decided in 0.49 to 0.70 us and came within 52 to 150 nA on the step to 15.625 nA, but its supply rose to 13.64 uA, the startup bench found no operating point at ff_cold, sf and fs, and the convert bench lost its time step at tt.

## Comparator

`python3 study/slewing/comparator_kick.py RUN NETLIST OUT` holds the stage at IIN = 1.999 uA, next to its threshold, and steps a current into the comparator node from -A to +A or back, with the loops untouched. The table gives the last crossing of VDD/2 by D in microseconds after the step, at tt, on the schematic and the extracted netlist of main with the wider second-inverter source, and none where D does not cross within 3 us.

| kick | schematic, up | schematic, down | extracted, up | extracted, down |
|---|---|---|---|---|
| 2 nA | 2.77 | none | none | none |
| 8 nA | 1.33 | 2.48 | 1.28 | none |
| 30 nA | 0.14 | 0.55 | 0.68 | 2.13 |

The decide bench leaves the comparator 2c (2 IIN - IREF) = 1.95 nA once the loops have settled.

## After extraction

The second-inverter source and A2's tail were also tried after extraction, on copies of 295e397 with the sizing changed, through `make netlist layout`, `signoff extract signoff/adc_stage.toml` and `bomcellsizer bench adc_stage decide residue --netlist build/extracted/adc_stage.spice`. These copies are not kept.

| change | decide_us, tt / ss_hot / ff_cold / sf / fs | supply_ua |
|---|---|---|
| none, 295e397 | 1.397 at tt | 13.23 |
| second-inverter source three starve sources wide | 1.183 / 1.321 / 1.083 / 1.157 / 1.209 | 13.23 to 13.24 |
| and A2's tail 0.35 uA | 1.047 / 1.173 / 0.959 / 1.027 / 1.068 | 13.32 to 13.33, and the residue point at exactly 2 uA found no operating point at ff_cold |
| and A2's tail 0.5 uA | 0.923 / 1.035 / D ends low / 0.907 / 0.939 | 13.47 to 13.50, least A2 margin 49.8 deg at ff_cold |
| second-inverter source six starve sources wide, A2's tail 0.35 uA | 1.141 / 1.217 / 1.051 / 1.121 / 1.162 | 13.49 to 13.74 |
