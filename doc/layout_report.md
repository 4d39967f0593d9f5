# doubler_core layout

The layout of `doubler_core` is generated from the kit's SG13_dev PCells at the values in `design/xband_source.toml`, and the connectivity is read from `cells/doubler_core.spice`. Every device stays an instance of its own cell in the top cell, tagged with GDS property 1 (role) and property 2 (schematic name). The result is `build/gds/doubler_core.gds`.

## Floorplan

The cell is built in three bands. The middle band holds the switching quad and the transconductor pair inside one ptap guard ring. The load resistors and load capacitors are placed above the ring, and the tails, the degeneration resistor and the tail resistors below it. Every band is mirror-symmetric about the vertical centre line of the quad.

| Band | Row, left to right | Orientation |
| --- | --- | --- |
| load | XCL1, XRL1, XRL2, XCL2 | R0 |
| quad, upper row | D Q3 Q4 Q6 Q5 D | MX |
| quad, lower row | D Q4 Q3 Q5 Q6 D | R0 |
| pair | Q1 Q2 Q2 Q1 | R0 |
| tail | XRT1, XQ7, XRD, XQ8, XRT2 | R0, R0, R90, MY, R0 |

The quad is a common centroid. XQ3 and XQ5 (base on LOP) carry role `quad_a`, XQ4 and XQ6 (base on LON) carry `quad_b`, and the four dummies (`dummy`) close both rows. Because every npn13G2 PCell draws its own Activ and pSD ring, neighbouring transistors are placed so that these rings overlap and merge. The column pitch is 5.8 um. Rows are stacked at 6.7 um (the upper quad row is mirrored so that both collector rows face the middle channel) and 6.5 um (pair below the quad). XQ8 is mirrored rather than shifted so that both tails lie exactly symmetric on the 0.1 um placement grid.

## Routing

Collector and base pins are on Metal1 and emitters on Metal2, as the PCells draw them. Short Metal1 stubs run from the pins to horizontal Metal2 buses in the channels between rows. Metal3 straps collect the emitters, carry the LO and output nets past the quad, and tie the tail resistors to VSS. The routing channels are listed below from top to bottom.

| Channel | Buses |
| --- | --- |
| above the load resistors | VCC_SW rail, OUTP and OUTN |
| above the upper quad row | LON, LOP |
| between the quad rows | OUTP, OUTN |
| between quad and pair | LON, LOP, EX1, EX2 |
| below the pair | IFP, IFN |
| below the ring | E1, E2 |
| below the tails | VTAIL, VSS rail |

Each quad column has one Metal3 strap that joins the emitters of its two units (both on EX1 or both on EX2) and lands on its emitter bus. OUTP rises on Metal3 over the left dummy column and OUTN over the right one, and LOP and LON join their two base buses the same way. Each load capacitor has its bottom plate (Metal5) tied to the VCC_SW rail through a Via2 to Via4 stack, and its top plate is brought down by a TopMetal1 tab, a TopVia1 pair and a via stack to the output bus. The dummies have collector, base and emitter joined on Metal1 and tied to the ring.

Wire widths follow the DC current densities of the kit's technology LEF (1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 0.4 mA for each Via1 to Via4 cut).

| Path | Current | Width | Cuts |
| --- | --- | --- | --- |
| VCC_SW and VSS rails (Metal2) | 4 mA | 2.0 um | |
| OUTP, OUTN, E1, E2 buses and T1, T2 (Metal2) | 2 mA | 1.0 um | |
| OUTP and OUTN risers (Metal3) | 2 mA | 1.0 um | |
| tail collector stubs (Metal1) | 2 mA | 2.0 um | 10 |
| tail resistor ends | 2 mA | 1.96 um | 5 on Via1, 10 on Via2 |
| load resistor ends | 2 mA | 3.96 um | 9 |
| pair collector stubs (Metal1) | 1 mA | 1.0 um | 4 |
| pair emitter and quad emitter straps (Metal3) | 1 mA | 0.8 um | 4 to 6 |
| quad collector stubs (Metal1) | 0.5 mA | 0.8 um | 4 |

## Guard ring

The ring is drawn in the top cell as one closed rectangle on Activ (0.7 um wide), pSD (0.9 um wide), a row of contacts and Metal1. It encloses every quad and pair instance with 0.5 um of clearance, so the merged Activ AND pSD region holds one polygon whose hole contains all 16 of those instances. The ring Metal1 continues down both sides to the VSS rail.

## Ports

Every port is labelled in the top cell on Metal2.text (10/25) over its bus.

| Port | Labelled on |
| --- | --- |
| VCC_SW | supply rail above the load resistors |
| VSS | rail at the bottom edge |
| IFP, IFN | input buses below the pair |
| LOP, LON | base buses above the upper quad row |
| OUTP, OUTN | output buses at the load resistors |
| VTAIL | bias bus under the tails |

## Tools

| Step | Tool | Reason |
| --- | --- | --- |
| PCells | KLayout (`klayout -zz`) | The SG13_dev PCells only instantiate inside KLayout. The script writes `build/layout/devices.gds` and `build/layout/devices.json` with each cell's bounding box, pins and marker shapes. |
| templates | laygo2 | `NativeInstanceTemplate` objects are built from the JSON record. |
| placement | laygo2 | Instances are placed with `Design.place` on a `PlacementGrid` of 0.1 um. |
| routing | laygo2 | Stubs, straps and vias are made with `Design.route` and `Design.via` on `RoutingGrid` objects whose tracks are named by the floorplan. Buses and the few off-grid shapes (dummy ties, capacitor tabs) are laygo2 `Rect` objects. |
| vias | klayout.db | laygo2 via templates carry no geometry, so the cut arrays are drawn flat in the top cell at export. |
| ring | klayout.db | laygo2 has no closed-ring or contact-row primitive. The ring is drawn as regions. |
| labels | laygo2 | Port labels are laygo2 `Text` objects, exported on the metal's text layer. |
| merge | klayout.db | laygo2 cannot read GDS. The device cells of step 1 are read into the output layout, and the top-cell shapes are merged layer by layer. |
| export | klayout.db | laygo2's GDS export imports gdspy, which is not installed. Instances with their properties, shapes and texts are written through klayout.db. |

## Running

The generator is run from the project root. It calls the PCell script as a subprocess, needs no files in HOME and takes about 6 s.

    .venv/bin/python -m tuttle.layout.generate
    signoff extract signoff/xband_source.toml doubler_core
    signoff run signoff/xband_source.toml --only drc,lvs,pex

## Results

The results below come from `signoff run signoff/xband_source.toml --only drc,lvs,pex` at the commit that added this report.

| Check | Result |
| --- | --- |
| size | 38.50 um x 47.63 um |
| area | 1834 um2 |
| drc | pass, no violation in the kit's KLayout decks |
| lvs | pass, 19 devices and 9 ports match |
| pex | pass, 77.0 fF of wiring capacitance |

## Notes

The differential paths are mirror images of each other in the load band and in the tail band, but not everywhere in between. The OUTP collector bus is the lower one in the middle channel, so the OUTP riser is 2.4 um longer than the OUTN riser. E1 is the upper branch bus, so the collector stub of XQ7 is 1.3 um longer than that of XQ8. The quad emitter straps land on EX1 and EX2 in an order that the ABBA pair cannot mirror exactly.

Magic's netlist holds one floating node at the body corner of each rppd. These nodes carry only coupling capacitance and do not affect the LVS match.
