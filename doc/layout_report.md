# doubler_core layout

The layout of `doubler_core` is generated from the kit's SG13_dev PCells at the values in `design/xband_source.toml`, and the connectivity is read from `cells/doubler_core.spice`. Every device stays an instance of its own cell in the top cell, tagged with GDS property 1 (role) and property 2 (schematic name). The result is `build/gds/doubler_core.gds`.

## Floorplan

The quad and the transconductor pair sit inside one ptap guard ring. The load resistors and load capacitors are placed above the ring, and the tails, the degeneration resistor and the tail resistors below it. The bands are listed from top to bottom.

| Band | Contents, left to right | Orientation |
| --- | --- | --- |
| load | XCL1, XRL1, XRL2, XCL2, with the VCC_SW rail and the two output buses below them | R0 |
| top channel | VSS shield, LOP, LON, VSS shield | |
| quad, upper row | D Q3 Q4 Q6 Q5 D | MX |
| middle channel | OUTP and OUTN of the lower row, OUTP and OUTN of the upper row | |
| quad, lower row | D Q4 Q3 Q5 Q6 D | R0 |
| lower channel | VSS shield, LON, LOP, VSS shield, EX1, EX2, VSS shield | |
| pair | D Q1 Q2 Q2 Q1 D | R0 |
| IF channel | VSS shield, IFP, IFN, VSS shield | |
| branch channel (below the ring) | VSS shield, E1, E2, VSS shield | |
| tail | XRT1, XQ7, XRD, XQ8, XRT2, with VTAIL and the VSS rail below | R0, R0, R90, MY, R0 |

The quad is a common centroid. XQ3 and XQ5 (base on LOP) carry role `quad_a`, XQ4 and XQ6 (base on LON) carry `quad_b`, and each switching pair (XQ3 with XQ4, XQ5 with XQ6) is centred on its own column pair. The transconductor row is interdigitated, and both rows of the quad and the pair row end in a dummy of the same cell (XQD1 to XQD4, XPD1 and XPD2), tied to VSS. Neighbouring transistors are placed so that the Activ and pSD rings of their PCells overlap and merge. The column pitch is 5.8 um and the quad rows are 6.7 um apart. The pair row is placed so that the outline of its PCells starts below the lower channel, which keeps the emitter buses over plain field.

## Symmetry

The left-right mirror maps the layout onto itself with the IF side and the output exchanged (XQ3 with XQ5, XQ4 with XQ6, IFP with IFN, EX1 with EX2, E1 with E2, T1 with T2, OUTP with OUTN). The LO nets map onto themselves under this mirror, so LOP and LON are given mirror-equal routes about the middle channel. The top channel holds LOP nearest the quad and the lower channel holds LON nearest the quad. The following rules keep the two sides of every pair alike:

- Each bus pair lies between two VSS shields of the same width and spacing.
- Each stub crosses both buses of its pair and ends on the far one, with a via on its own bus. A stub that ends without a via gets a metal landing of the via's size, so that the stubs of both nets couple alike.
- The two buses of a pair share one span. The emitter, IF and branch buses run 2 um past their outermost tap.
- The output risers lie over the dummy columns, each between an LOP and an LON riser at 1.5 um, with Metal3 VSS shields 3 um out on both sides. Every bus of the middle and LO channels spans all six risers and four shields.

## Routing

Collector and base pins are on Metal1 and emitters on Metal2, as the PCells draw them. Metal1 stubs run from the pins to horizontal Metal2 buses in the channels. Metal3 straps join the emitters of each quad column and bring them to the EX buses, carry the pair emitters across the ring to the branch buses, and carry the output and LO risers. The shields are tied to the ring sides with Via1 arrays, and the ring corners run down to the VSS rail on Metal1. Each load capacitor has its bottom plate (Metal5) tied to the VCC_SW rail through a Via2 to Via4 stack, and its top plate is brought down by a TopMetal1 tab, a TopVia1 pair and a via stack to the output bus. The lower ends of the tail resistors land on the VSS rail.

## Current density

Every wire and via array that carries DC current is rated for the branch currents at the strongest corner, which the design file gives as `tail_current_max_ma` = 4.8 mA (the typical 4 mA plus the 20 % by which the fast corners raise the reference). Each tail carries 2.4 mA, each pair unit 1.2 mA, each quad unit an average of 0.6 mA, and each output 2.4 mA. The densities are those of the kit's technology LEF: 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, and 0.4 mA for each Via1 to Via4 cut. The generator sizes each width for 1.5 times margin, counts the cuts that each landing holds, and stops with an error if any path has less than 1.5 times margin. The degeneration resistor, the bases, the shields, the dummies and the load capacitors carry no DC current and are not listed.

The table below is written by `python -m tuttle.layout.generate` to `build/layout/current_density.md`, and was copied here from the run at commit 1dc8b05.

| Path | Layer | Size | Current (mA) | Rating (mA) | Current over rating |
| --- | --- | --- | --- | --- | --- |
| quad collector to output bus | Via1 | 4 cuts | 0.60 | 1.60 | 0.375 |
| quad collector stubs | Metal1 | 0.90 um | 0.60 | 0.90 | 0.667 |
| output buses between the quad rows | Metal2 | 0.90 um | 1.20 | 1.80 | 0.667 |
| quad emitter to strap | Via2 | 6 cuts | 0.60 | 2.40 | 0.250 |
| quad emitter strap to EX bus | Via2 | 8 cuts | 1.20 | 3.20 | 0.375 |
| quad emitter straps | Metal3 | 0.90 um | 1.20 | 1.80 | 0.667 |
| EX1 and EX2 buses | Metal2 | 1.80 um | 2.40 | 3.60 | 0.667 |
| pair collector to EX bus | Via1 | 16 cuts | 1.20 | 6.40 | 0.187 |
| pair collector stubs | Metal1 | 1.80 um | 1.20 | 1.80 | 0.667 |
| pair emitter to strap | Via2 | 6 cuts | 1.20 | 2.40 | 0.500 |
| pair emitter strap to E bus | Via2 | 8 cuts | 1.20 | 3.20 | 0.375 |
| pair emitter straps | Metal3 | 0.90 um | 1.20 | 1.80 | 0.667 |
| E1 and E2 buses | Metal2 | 1.80 um | 2.40 | 3.60 | 0.667 |
| output bus to riser | Via2 | 8 cuts | 1.20 | 3.20 | 0.375 |
| riser to load bus | Via2 | 16 cuts | 2.40 | 6.40 | 0.375 |
| output risers | Metal3 | 1.80 um | 2.40 | 3.60 | 0.667 |
| output buses at the loads | Metal2 | 1.80 um | 2.40 | 3.60 | 0.667 |
| tail collector to E bus | Via1 | 28 cuts | 2.40 | 11.20 | 0.214 |
| tail collector stubs | Metal1 | 3.60 um | 2.40 | 3.60 | 0.667 |
| tail resistor upper end | Via1 | 32 cuts | 2.40 | 12.80 | 0.187 |
| tail resistor lower end to VSS rail | Via1 | 56 cuts | 2.40 | 22.40 | 0.107 |
| T1 and T2 from tail emitter to tail resistor | Metal2 | 1.80 um | 2.40 | 3.60 | 0.667 |
| VSS and VCC_SW rails | Metal2 | 3.60 um | 4.80 | 7.20 | 0.667 |
| load lower end | Via1 | 32 cuts | 2.40 | 12.80 | 0.187 |
| load upper end | Via1 | 18 cuts | 2.40 | 7.20 | 0.333 |

Every path is at or below 1/1.5 of its rating. The riser to load bus path, worked by hand: the landing is 1.8 um by 1.8 um, and a 0.19 um cut with 0.05 um enclosure and the 0.29 um space of arrays of 3 x 3 or more gives (1.8 − 0.1 + 0.29) / 0.48 = 4.1, so 4 columns and 4 rows. The 16 cuts carry 16 × 0.4 = 6.4 mA, and the 2.4 mA of one output is 0.375 of that, as the table gives. The output riser is 1.8 um of Metal3, rated 3.6 mA, so 2.4 mA is 0.667 of its rating, which is the 1.5 times margin.

The ends of an rppd are the PCell's own Metal1, which is as wide as the resistor. The tail resistors were therefore widened from 2 um to 4 um (l = 2.05 um for the same 150 Ω in the typical model), so that each end carries 2.4 mA at 1.5 times margin on Metal1. The reference resistor of the core testbench follows the same change.

## Capacitance balance

`python -m tuttle.layout.balance build/extracted/doubler_core.spice` sums the wiring capacitance of each net of the netlist that `signoff extract` writes, and compares each coupling with its image under the three exchanges that map the doubler onto itself (`lo`: LOP with LON and OUTP with OUTN; `if`: the IF side with the output; `both`: both input sides). The imbalance of a pair is the difference of its two totals over their mean.

| Pair | Before (fF) | Imbalance before | After (fF) | Imbalance after |
| --- | --- | --- | --- | --- |
| LOP/LON | 10.820 / 9.275 | +15.38 % | 29.954 / 29.964 | −0.03 % |
| IFP/IFN | 3.389 / 2.387 | +34.68 % | 8.406 / 8.465 | −0.70 % |
| EX1/EX2 | 10.773 / 8.499 | +23.60 % | 20.589 / 20.424 | +0.80 % |
| E1/E2 | 7.798 / 6.510 | +18.01 % | 17.183 / 16.712 | +2.78 % |
| T1/T2 | 2.084 / 2.119 | −1.69 % | 2.833 / 2.833 | +0.00 % |
| OUTP/OUTN | 14.625 / 14.532 | +0.64 % | 37.062 / 36.960 | +0.27 % |

"Before" is the layout of commit bf4ad54 and "after" that of commit 1dc8b05. The largest differences between a coupling and its image were 2.14 fF before (LOP to EX1 against LOP to EX2) and are 0.48 fF after (E1 to VSS against E2 to VSS), followed by 0.16 fF (EX1 to VSS against EX2 to VSS). Every other coupling now lies within 0.07 fF of its image. The shields and the wider rated wires raise the totals, and the output nets carry 37 fF of wiring against 14.6 fF before, which costs 0.7 dB of swing.

E1/E2 stays above the aim of 2 %. Exchanging the order of the transconductor row (Q2 Q1 Q1 Q2) moves the excess from E1 to E2 (0.30 fF, E2 the larger), so the residue follows the outer and inner positions of the interdigitated row, which the mirror maps onto themselves. Neither the pair dummies nor the tails account for it. In the second layout of the table under Results, removing the pair dummies moved the E difference from 0.97 to 0.98 fF, and in the present layout moving the tails 2.5 um outwards moved it from 0.48 to 0.40 fF. A row that the mirror maps onto the other device (Q1 Q2 over Q2 Q1) would remove it at the cost of a second pair row. The item is listed as `tuttle:layout:pair_balance`.

## Results

The results below come from `make test` at commit 1dc8b05 (`signoff run signoff/xband_source.toml`), with `signoff run ... --only drc,lvs,pex -v` for the device and capacitance figures.

| Check | Result |
| --- | --- |
| size | 38.50 um x 62.33 um (38.50 um x 62.13 um with the sized values of commit e760f64) |
| area | 2400 um2 (1834 um2 before, 2392 um2 with the sized values of commit e760f64) |
| drc | pass, no violation in the kit's KLayout decks |
| lvs | pass, 21 devices and 9 ports match |
| pex | pass, 183.3 fF of wiring capacitance (77.0 fF before) |
| project checks | guard_ring, centroid and matched_groups pass |
| faults | guard_ring_removed, spacing_cut and rd_shorted_lvs are each caught |

The core testbench on the extracted netlist gives the following at the five corners (same run).

| Corner | swing_mvpp | hd1_dbc before | hd1_dbc after |
| --- | --- | --- | --- |
| tt | 252.8 | 59.4 | 72.9 |
| slow_hot | 222.3 | 60.4 | 71.7 |
| slow_cold | 235.6 | 58.0 | 70.8 |
| fast_hot | 262.0 | 62.5 | 76.0 |
| fast_cold | 279.5 | 60.4 | 74.8 |

The extracted core reaches 72.9 dBc at tt against the aim of 75 dBc. Three layouts were extracted on the way, each at tt:

| Layout | hd1_dbc at tt | Worst pair |
| --- | --- | --- |
| symmetric channels, shields and equal stubs | 67.0 | E1/E2 +7.7 % |
| with the riser shields, shared spans, stub landings and buses over plain field | 77.9 | E1/E2 +5.9 % |
| with the pair buses run past their outer taps (this layout) | 72.9 | E1/E2 +2.8 % |

The second layout read higher only because its E-to-VSS excess (0.96 fF) partly cancelled the EX-to-VSS excess. A study replaced the couplings of one group of mirror images at a time by their mean in the extracted netlist of the present layout and simulated the core testbench at tt (a scratch script, not kept in the repository). Making all groups equal gives 99.5 dBc, which shows that the capacitance asymmetry alone sets the residue. Making EX1 and EX2 to VSS equal raises hd1 to 80.0 dBc, making E1 and E2 to VSS equal lowers it to 69.8 dBc, and each of the other groups tried (LO to EX, LO to the output, EX to the output, E to IF) moves it by less than 0.3 dB. The present layout keeps the smaller excesses rather than the cancellation, and both excesses come from the transconductor row positions described above.

## Ports

Every port is labelled in the top cell on Metal2.text (10/25) over its bus.

| Port | Labelled on |
| --- | --- |
| VCC_SW | supply rail above the load resistors |
| VSS | rail at the bottom edge |
| IFP, IFN | IF buses below the pair |
| LOP, LON | LO buses above the upper quad row |
| OUTP, OUTN | output buses at the load resistors |
| VTAIL | bias bus under the tails |

## Tools

| Step | Tool | Reason |
| --- | --- | --- |
| PCells | KLayout (`klayout -zz`) | The SG13_dev PCells only instantiate inside KLayout. The script writes `build/layout/devices.gds` and `build/layout/devices.json` with each cell's bounding box, pins and marker shapes. |
| templates | laygo2 | `NativeInstanceTemplate` objects are built from the JSON record. |
| placement | laygo2 | Instances are placed with `Design.place` on a `PlacementGrid` of 0.1 um. |
| routing | laygo2 | Stubs, straps and vias are made with `Design.route` and `Design.via` on `RoutingGrid` objects whose tracks are named by the floorplan. Buses, shields, stub landings without cuts and the few off-grid shapes (dummy ties, capacitor tabs) are laygo2 `Rect` objects. |
| vias | klayout.db | laygo2 via templates carry no geometry, so the cut arrays are drawn flat in the top cell at export. The same cut count is used for the current-density table. |
| ring | klayout.db | laygo2 has no closed-ring or contact-row primitive. The ring is drawn as regions. |
| labels | laygo2 | Port labels are laygo2 `Text` objects, exported on the metal's text layer. |
| merge | klayout.db | laygo2 cannot read GDS. The device cells of step 1 are read into the output layout, and the top-cell shapes are merged layer by layer. |
| export | klayout.db | laygo2's GDS export imports gdspy, which is not installed. Instances with their properties, shapes and texts are written through klayout.db. |

## Running

The generator is run from the project root. It calls the PCell script as a subprocess, needs no files in HOME and takes about 3 s.

    .venv/bin/python -m tuttle.layout.generate
    signoff extract signoff/xband_source.toml doubler_core
    .venv/bin/python -m tuttle.layout.balance build/extracted/doubler_core.spice
    signoff run signoff/xband_source.toml --only drc,lvs,pex

## Notes

Magic's netlist holds one floating node at the body corner of each rppd. These nodes carry only coupling capacitance, do not affect the LVS match, and are lumped as one unnamed net in the balance table.
