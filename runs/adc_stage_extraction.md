# adc_stage RC extraction: resistor figures

layout/row_layout.py draws adc_stage with one tap ring for each well. The p-tap ring (VSS) holds the nMOS rows and the n-tap ring (VDD) the pMOS rows. Each ring is a ladder of the kit's ptap1 or ntap1 pieces, with a strip under every row and a side piece at each end between strips. Metal1 covers the pieces, and a Metal1 to Metal3 via stack on the left side ties the ring to each row's supply track. `signoff extract` runs Magic's RC extraction on the layout (`parasitics = "rc"`), and the residue bench's operating point on that netlist fails at three corners (runs/adc_stage_bench_extracted.md).

## How the figures were made

Each figure comes from these commands, run from the worktree root at the commit named in the table.

    make netlist layout
    signoff extract signoff/adc_stage.toml
    awk '/^R/ {v = $4 + 0; n++; if (v < 1) low++; if (v > 1e6) high++; if (n == 1 || v < min) min = v; if (n == 1 || v > max) max = v} END {printf "%d resistors, %d below 1 ohm, %d above 1 Mohm, min %g, max %g\n", n, low, high, min, max}' NETLIST

NETLIST is build/extracted/adc_stage.spice, the netlist that signoff simulates, or build/signoff/adc_stage.extract/cells/adc_stage/rc/flat.spice, Magic's own netlist from the same run.

| netlist | commit | resistors | below 1 ohm | above 1 Mohm | min (ohm) | max (ohm) |
|---|---|---|---|---|---|---|
| extracted, before | 710c0e2 | 806 | 7 | 38 | 0.00371 | 1.13e13 |
| extracted, after | 9382ab2 | 806 | 7 | 38 | 0.00371 | 1.13e13 |
| Magic's own, before | 710c0e2 | 1143 | 428 | 0 | 0.001 | 93.6 |
| Magic's own, after | 9382ab2 | 1143 | 428 | 0 | 0.001 | 93.6 |

The two extracted netlists hold the same 806 values, compared as sorted lists.

## Overlapping Metal1 covers

Each side cover of a ring ran the whole height of its region, across the strip covers, so 28 junctions carried two covers (18 squares of 0.78 um on the p-tap ring and 10 of 1.2 um on the n-tap ring). Magic merges overlapping shapes of one layer, and the covers drew none of the odd resistors. They were mended anyway in 9382ab2. `_draw_ring` now draws each side cover between two strips, edge to edge with the strip covers. The merged Metal1 is the same as before (their XOR is empty), and `make lef` writes the committed LEF unchanged.

## Resistors below 1 ohm

| resistor | net | ohm | what it is |
|---|---|---|---|
| Rw136 | VDD | 0.0037 | The 5292 n-tap contacts of the n-well ring in parallel at 17 ohm each, plus the 0.5 mohm that Magic's SPICE output adds to each resistor of its .res.ext file |
| Rw137 | VDD | 0.21 | Ring Metal1 (1.2 um wide) from the VDD tie at y = 101.3 um to the node where Magic joins those contacts |
| Rw358 | VSS | 0.24 | Ring Metal1 of the p-tap ring's left side near y = 26 um to the node where Magic joins the p-tap contacts |
| Rw404 | VSS | 0.20 | Ring Metal1 from the junction at the right end of the strip at y = 21.9 um to the same node |
| Rw42 | IIN | 0.54 | 1.85 um of 0.3 um Metal3 track from the IIN pin to the IIN spine, at 88 mohm a square |
| Rw689 | x1 | 0.58 | 1.99 um of the net's track between two via stacks |
| Rw600 | a2_left | 0.64 | 2.19 um of the net's track between two via stacks |

All seven are real metal or real contacts, so they stay. The kit's Magic extraction rules (ihp-sg13g2-extract.tech) give tap diffusion no sheet resistance and each diffusion contact 17 ohm. Magic therefore joins all the contacts of a ring at one node, which is also the n-well node that is the bulk of every pMOS.

## Resistors above 1 Mohm

Magic's own netlist has none above 93.6 ohm. It has 218 resistors below 10 mohm on the supply nets, 212 on VSS and 6 on VDD. 174 of those on VSS are zero (printed as 0.001), and they join the contacts on the right side of the p-tap ring (y = 42 to 73 um) through the diffusion, which the kit's rules leave without resistance. Most of the others are near 0.5 mohm and lead from the node of the joined p-tap contacts towards the nMOS bodies.

The 38 resistors above 1 Mohm (32 on VSS and 6 on VDD) first appear in build/extracted/adc_stage.spice, which `signoff extract` writes from Magic's netlist with fewer nodes. None of them joins two nodes that Magic's netlist joins directly. They are what the zero and milliohm links leave when their nodes are taken out. VSS__label5xt51, the body of X27, keeps 3.8 ohm to the node of the joined p-tap contacts, one path of 22 kohm and ten of 7e9 to 1.1e13 ohm. No drawn shape makes them, so the drawing was not changed for them.

## Found and not mended

The Via1 of each of the 12 tie via stacks partly overlaps ring contacts. On the p-tap ring it overlaps both contact columns by 5 nm, because the columns are 0.18 um apart and the cut is 0.19 um. The source and drain vias of the devices cover 30 to 130 nm of the 160 nm of the strip's top contact. Magic cuts these overlaps into sliver tiles. They were left as drawn for three reasons. No signal net has a resistor below 0.3 ohm in Magic's netlist. The GDS of 710c0e2 with the 20 ring contacts under the tie vias deleted (a KLayout script outside the repository), run through `signoff extract`, still gave 809 resistors, 9 below 1 ohm, 37 above 1 Mohm and a maximum of 7.1e14 ohm. Clearing them would put the supply lanes and the strip vias on the PCells' contact pitch, which is a larger change to the floor plan.
