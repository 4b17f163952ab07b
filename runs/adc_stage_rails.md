# adc_stage supply rails

layout/row_layout.py draws each supply on rails of its own. A source on the ring's net (VSS in the nMOS rows, VDD in the pMOS rows) drops on Metal1 straight into the tap strip under its row and takes no stub or channel track. Every tap strip carries a 2 um rail of Metal2 and Metal3, joined to the strip by a via stack of 2 by 2 cuts at each strap and about every 4 um between. Metal2 trunks 3 um wide run over both sides of each ring and join all rails of the region at both ends. The middle rail of each region reaches the left edge on Metal3 and carries the VDD or VSS pin. The terminals of a supply in the other region (the gates of the three nulling resistors and the drains of MNDF and MNCF on VDD, the drain of MPCF on VSS) keep a channel track and reach their pin rail by a 0.3 um Metal2 spine. Devices, sizes, netlist and signal routing are unchanged.

Before is f03e394, the last commit with the old drawing, and after is a55365a. The commits after a55365a change no drawing.

## Commands

    make netlist layout
    signoff extract signoff/adc_stage.toml -j 1
    awk '/^R/ {split($2, piece, "__"); net = toupper(piece[1]); if (net != "VDD" && net != "VSS") next; v = $4 + 0; n[net]++; if (!(net in min) || v < min[net]) min[net] = v; if (!(net in max) || v > max[net]) max[net] = v} END {for (net in n) printf "%s %d resistors, min %g, max %g\n", net, n[net], min[net], max[net]}' build/extracted/adc_stage.spice
    python3 -m bomcellsizer railshift
    signoff run signoff/adc_stage.toml -j 5
    python3 -m bomcellsizer montecarlo build/signoff/adc_stage/spec/residue --figure gain_error_signed_pct --count bit_errors

The resistance column of railshift is new in 25f4eef. Its before figures come from railshift at a55365a run with `--extracted` on the netlist that `signoff extract` wrote at f03e394.

## Extracted resistors

| net | resistors before | range before (ohm) | resistors after | range after (ohm) |
|---|---|---|---|---|
| VSS | 328 | 0.204 to 1.13e13 | 2968 | 0.0020 to 4.75e14 |
| VDD | 129 | 0.0037 to 2.73e11 | 264 | 0.0037 to 3.92e6 |

The VSS network grew ninefold, and 515 of its resistors lie above 1 Mohm, against 32 before. Magic's own netlist (build/signoff/adc_stage.extract/cells/adc_stage/rc/flat.spice) has none above 93.6 ohm, so like those of runs/adc_stage_extraction.md they come from the node reduction of `signoff extract`.

## Source to pin

The mean resistance from a unit's source pin to its rail's pin, from the railshift record.

| leg | before (ohm) | after (ohm) | after, less the source contacts (ohm) |
|---|---|---|---|
| MNIN | 42.28 | 7.65 | 1.39 |
| MNTA | 56.00 | 7.65 | 1.39 |
| MPTA | 68.22 | 7.52 | 1.29 |
| MPOU | 75.61 | 7.52 | 1.29 |

In Magic's own netlist of the new layout, each of these 22 source pins has exactly one resistor, 6.26 ohm on the nMOS units and 6.23 ohm on the pMOS units, to the Metal1 of its strip. These are the PCell's own source contacts, which no wiring can lower. The pins were followed from build/extracted/adc_stage.spice to that netlist by a short script outside the repository. The old drawing had the same contacts, which Magic lumped with the stub and the two vias into a first resistor of 24.4 to 28.1 ohm. Less the contacts, the wiring falls 26 to 54 times, and with them 5.5 to 10 times.

Of the 1.3 to 1.4 ohm left, the pin's 13.1 um of 2 um Metal3 across the 20 spine columns to the trunk is 0.58 ohm from its sheet resistance and its squares. The way from pin to trunk carries the whole supply current and moves every source of a rail alike, 13.3 uV on VSS and -5.4 uV on VDD at IIN = 0.25 uA.

Magic gives the tap diffusion no resistance and joins all contacts of a ring at one node (runs/adc_stage_extraction.md), so in the extraction the strapped sources meet at that node through their own contacts, and the rails carry little current. On silicon the 0.78 um p-tap Metal1 alone would give about 8 ohm along 60 um of strip at 0.11 ohm a square, and the rails with their via stacks run beside it.

## Gain-error shift at 0.25 uA

| | hand figure (%) | schematic (%) | extracted (%) | simulated shift (%) |
|---|---|---|---|---|
| before | +0.2462 | -0.0069 | +0.2465 | +0.2534 |
| after | +0.0000 | -0.0069 | -0.0005 | +0.0064 |

Before, the hand figure was 0.972 times the simulated shift. After, the MNTA and MNIN sources sit at the same potential within 0.1 uV, and so do MPOU and MPTA, so the rails give no shift. The +0.0064 % left lies outside what the hand figure models (drain potentials and the signal wiring), railshift exits with the two in disagreement, and tests/test_railshift.py keeps test_hand_figure_matches_the_extracted_residue as an expected failure.

## Mismatch samples

Residue samples that found no DC operating point in the signoff run, before at f03e394 and after at cb49362.

| corner | before | after |
|---|---|---|
| ff_cold | 11 (3, 11, 12, 16, 19, 20, 22, 28, 37, 39, 40) | none |
| fs | 3 (16, 22, 26) | none |
| sf | 1 (12) | none |
| ss_hot | none | none |
| tt | 2 (26, 28) | none |
| all | 17 of 200 | 0 of 200 |

After, no residue run took more than 10 s by the times of its files, against the 72 s cap.

A first version with 3 um rails (4dbe310) left 1 of 200 samples unsolved (tt sample 2). Its plan search chose eleven rows instead of twelve, 131.11 by 131.75 um, and decide_us rose to 2.47 to 2.70 us. The capacitance of G2, summed from the C lines of the two extracted netlists, rose from 102 to 136 fF, and its couplings to A2_LEFT, A3_LEFT, VX, A1_LEFT and T in the new packing grew by 37 fF. The 2 um rails keep the twelve rows of the old plan.

## Size

| | width (um) | height (um) | area (um2) |
|---|---|---|---|
| before | 120.98 | 120.42 | 14,568 |
| after | 121.58 | 124.00 | 15,076 |

## Sign-off

`signoff run signoff/adc_stage.toml -j 5` before, at f03e394:

    PASS  rebuilt      1 of 1 items passed, 0 s
    PASS  lef          3 of 3 items passed, 0 s
    PASS  lock         3 of 3 items passed, 0 s
    PASS  lvs          1 of 1 items passed, 2 s
    PASS  drc          1 of 1 items passed, 6 s
    PASS  pex          1 of 1 items passed, 9 s
    OPEN  spec         6 of 11 items passed, 204 s
    N/A   goals        no [[goal]] has a bound
    FAIL  faults       0 of 1 items passed, 20 s
    SIGNOFF FAIL adc_stage (not signed off): 6 passed; failed: faults; open: spec; not applicable: goals

The fault mirror_output_wide failed because its extracted residue run at ff_cold found no operating point. After, at cb49362:

    PASS  lock         3 of 3 items passed, 0 s
    PASS  rebuilt      1 of 1 items passed, 0 s
    PASS  lef          3 of 3 items passed, 0 s
    PASS  lvs          1 of 1 items passed, 2 s
    PASS  drc          1 of 1 items passed, 6 s
    PASS  pex          1 of 1 items passed, 43 s
    OPEN  spec         6 of 11 items passed, 402 s
    N/A   goals        no [[goal]] has a bound
    PASS  faults       1 of 1 items passed, 69 s
    SIGNOFF OPEN adc_stage (not signed off): 7 passed; open: spec; not applicable: goals

Every open spec row is in signoff/pending: mc_gain_error (3-sigma -15.92 % at ff_cold), decision (2.29 to 2.49 us), settling, loop_gain and phase_margin. With every sample solved, signoff asked for the pending rows mc_decision_errors, hd2, cascade_dnl and cascade_inl to go, because their stretch rows only give notes, and cb49362 drops them. The stretch row mc_decision_errors now reads 1 point at tt sample 2, and 57 of the 200 samples decide one sweep point wrongly. The worst gain error is 0.0614 % at ss_hot and the worst power-up error 0.0059 %.
