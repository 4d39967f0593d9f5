# doubler_core layout

The layout of `doubler_core` is generated from the kit's SG13_dev PCells at the values in `design/xband_source.toml`, and the connectivity is read from `cells/doubler_core.spice`. Every device stays an instance of its own cell in the top cell, tagged with GDS property 1 (role) and property 2 (schematic name). The result is `build/gds/doubler_core.gds`.

## Floorplan

The quad and the transconductor pair sit inside one ptap guard ring. The load resistors, the load caps and the fin high-pass are placed above the ring. The tails, the two halves of the degeneration resistor and the tail resistors are placed below it, and the DC block of the degeneration below the VSS rail. The bands are listed from top to bottom.

| Band | Contents, left to right | Orientation |
| --- | --- | --- |
| high-pass | XCH1, XRH1, XCL1, XCL2, XRH2, XCH2, above the VCC_SW rail | R0 |
| load | XRL1, XRL2, between the VCC_SW rail and the LP and LN buses | R0 |
| top channel | VSS shield, LOP, LON, VSS shield | |
| quad, upper row | D Q3 Q4 Q6 Q5 D | MX |
| middle channel | LP and LN of the lower row, LP and LN of the upper row | |
| quad, lower row | D Q4 Q3 Q5 Q6 D | R0 |
| lower channel | VSS shield, LON, LOP, VSS shield, EX1, EX2, VSS shield | |
| pair | D Q1 Q2 Q2 Q1 D | R0 |
| IF channel | VSS shield, IFP, IFN, VSS shield | |
| branch channel (below the ring) | VSS shield, E1, E2, VSS shield | |
| tail | XRT1, XQ7, XRD1, XRD2, XQ8, XRT2, with VTAIL and the VSS rail below | R0 |
| DC block | XCD1, XRDM, XCD2 | R0 |

The quad is a common centroid. XQ3 and XQ5 (base on LOP) carry role `quad_a`, XQ4 and XQ6 (base on LON) carry `quad_b`, and each switching pair (XQ3 with XQ4, XQ5 with XQ6) is centred on its own column pair. The transconductor row is interdigitated, and both rows of the quad and the pair row end in a dummy of the same cell (XQD1 to XQD4, XPD1 and XPD2), tied to VSS. Every unit is placed by the centre of its PCell outline, which lies off the PCell origin when Nx is above 1. The quad and the pair share one column pitch, set by the wider unit so that the Activ and pSD rings of neighbouring units overlap and merge. A narrower unit on that pitch must stand at least 0.4 um clear of its neighbours, and the generator stops otherwise. With the sized values (Nx = 1 in both rows) the column pitch is 5.8 um and the quad rows are 6.7 um apart. The pair row is placed so that the outline of its PCells starts below the lower channel, which keeps the emitter buses over plain field.

Each load cap is placed over its load resistor, across the VCC_SW rail. Each high-pass resistor stands on the rail outside its load cap, and its high-pass cap is placed outside the resistor with the top plate centred on the resistor's upper end, so that the two high-pass branches mirror each other about the axis. The halves of the degeneration resistor (XRD1 and XRD2) stand upright either side of the axis, 0.6 um apart, and the tails stand 0.5 um outside them. The tail resistors reach 3.15 um past the ring.

The DC block is placed below the VSS rail. XCD1 and XCD2 stand side by side 1 um below the rail, and their bottom plates overlap by 0.2 um on the axis, so that the two plates form one Metal5 piece, which is the node DM. XRDM hangs from the VSS rail on the axis, under the seam between the MIM layers of the two caps. The caps set the width of the cell (67.2 um against 38.5 um for the ring). One cap on each side of the ring would give a cell about 108 um wide and 57 um high, of about the same area, with DM split across the core, so the caps are placed below the tails.

## Symmetry

The left-right mirror maps the layout onto itself with the IF side and the outputs exchanged (XQ3 with XQ5, XQ4 with XQ6, IFP with IFN, EX1 with EX2, E1 with E2, DP with DN, T1 with T2, LP with LN, OUTP with OUTN). The LO nets map onto themselves under this mirror, so LOP and LON are given mirror-equal routes about the middle channel. The top channel holds LOP nearest the quad and the lower channel holds LON nearest the quad. The following rules keep the two sides of every pair alike:

- Each bus pair lies between two VSS shields of the same width and spacing.
- Each stub crosses both buses of its pair and ends on the far one, with a via on its own bus. A stub that ends without a via gets a metal landing of the via's size, so that the stubs of both nets couple alike.
- The two buses of a pair share one span. The emitter, IF and branch buses run 2 um past their outermost tap.
- The load risers lie over the dummy columns, each between an LOP and an LON riser at 1.5 um, with Metal3 VSS shields 3 um out on both sides. Every bus of the middle and LO channels spans all six risers and four shields.
- The upper ends of XRD1 and XRD2 reach the branch buses on Metal1 stubs that end on E1, as the tail collector stubs do. The TopMetal1 straps from DP and DN into the top plates of XCD1 and XCD2 stand at mirror images, and DM with XRDM lies on the axis.

A device whose mirror image falls between two points of the 0.1 um placement grid is placed on the nearer point, at most 0.05 um from the image. XQ8 is such a device with the sized values.

## Routing

Collector and base pins are on Metal1 and emitters on Metal2, as the PCells draw them. Metal1 stubs run from the pins to horizontal Metal2 buses in the channels. The emitter pins are wider than 0.39 um, so the shield or bus next to each row of pins is placed 0.24 um from it (rule M2.e) rather than at the 0.21 um of plain Metal2 spacing. Metal3 straps join the emitters of each quad column and bring them to the EX buses, carry the pair emitters across the ring to the branch buses, and carry the load and LO risers. The shields are tied to the ring sides with Via1 arrays. The ring corners run down on Metal1 through the branch shields and then on Metal3 to the VSS rail, because the tail resistors may reach out past the ring. The lower ends of the tail resistors land on the VSS rail.

Each load cap has its bottom plate (Metal5) tied to the VCC_SW rail through a Via2 to Via4 stack, and its top plate is brought down by a TopMetal1 tab, a TopVia1 pair and a via stack onto the LP or LN bus over the lower end of the load resistor. Each high-pass resistor has its lower end on the VCC_SW rail and its upper end under a via stack up to a TopMetal1 landing, which is the OUTP or OUTN port. A level TopMetal1 tab runs from the landing into the top plate of the high-pass cap. The bottom plate of the high-pass cap drops on Metal5 to a Via3 and Via4 stack at the top of the load riser, where the riser meets its load bus. The upper end of each degeneration half reaches its branch bus with a Metal1 stub. Its lower end (DP or DN) is taken up to a TopMetal1 landing, from which a TopMetal1 strap runs down over VTAIL and the VSS rail into the top plate of its cap. The upper end of XRDM is tied to the VSS rail by a Via1 pair, and its lower end is taken up a Via1 to Via4 stack into the Metal5 where the bottom plates meet.

## Current density

Every wire and via array that carries DC current is rated for the branch currents at the strongest corner, which the design file gives as `tail_current_max_ma` = 3 mA (the typical 2.5 mA plus the 20 % by which the fast corners raise the reference). Each tail carries 1.5 mA, each pair unit 0.75 mA, each quad unit an average of 0.375 mA, and each load 1.5 mA. The densities are those of the kit's technology LEF: 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, and 0.4 mA for each Via1 to Via4 cut. The generator sizes each width for 1.5 times margin, counts the cuts that each landing holds, and widens a stub, strap or riser until every via array on it also has 1.5 times margin. It stops with an error if any path has less. The degeneration, DC block and high-pass devices, the bases, the shields, the dummies and the caps carry no branch current and are not listed.

The table below is written by `python -m tuttle.layout.generate` to `build/layout/current_density.md`, and was copied here from the run of `make layout` at commit 3f7e137, which holds the sized values of commit c5a8fc7. The run at commit e9c840c, on the sized values of commit 0a1d082, writes the same table.

| Path | Layer | Size | Current (mA) | Rating (mA) | Current over rating |
| --- | --- | --- | --- | --- | --- |
| quad collector to load bus | Via1 | 2 cuts | 0.38 | 0.80 | 0.469 |
| quad collector stubs | Metal1 | 0.70 um | 0.38 | 0.70 | 0.536 |
| load buses between the quad rows | Metal2 | 0.57 um | 0.75 | 1.14 | 0.658 |
| quad emitter to strap | Via2 | 3 cuts | 0.38 | 1.20 | 0.312 |
| quad emitter strap to EX bus | Via2 | 3 cuts | 0.75 | 1.20 | 0.625 |
| quad emitter straps | Metal3 | 0.57 um | 0.75 | 1.14 | 0.658 |
| EX1 and EX2 buses | Metal2 | 1.13 um | 1.50 | 2.26 | 0.664 |
| pair collector to EX bus | Via1 | 4 cuts | 0.75 | 1.60 | 0.469 |
| pair collector stubs | Metal1 | 1.13 um | 0.75 | 1.13 | 0.664 |
| pair emitter to strap | Via2 | 3 cuts | 0.75 | 1.20 | 0.625 |
| pair emitter strap to E bus | Via2 | 3 cuts | 0.75 | 1.20 | 0.625 |
| pair emitter straps | Metal3 | 0.57 um | 0.75 | 1.14 | 0.658 |
| E1 and E2 buses | Metal2 | 1.13 um | 1.50 | 2.26 | 0.664 |
| load bus to riser | Via2 | 3 cuts | 0.75 | 1.20 | 0.625 |
| riser to load bus | Via2 | 6 cuts | 1.50 | 2.40 | 0.625 |
| load risers | Metal3 | 1.25 um | 1.50 | 2.50 | 0.600 |
| load buses at the resistors | Metal2 | 1.13 um | 1.50 | 2.26 | 0.664 |
| tail collector to E bus | Via1 | 10 cuts | 1.50 | 4.00 | 0.375 |
| tail collector stubs | Metal1 | 2.25 um | 1.50 | 2.25 | 0.667 |
| tail resistor upper end | Via1 | 16 cuts | 1.50 | 6.40 | 0.234 |
| tail resistor lower end to VSS rail | Via1 | 40 cuts | 1.50 | 16.00 | 0.094 |
| T1 and T2 from tail emitter to tail resistor | Metal2 | 1.13 um | 1.50 | 2.26 | 0.664 |
| VSS and VCC_SW rails | Metal2 | 2.25 um | 3.00 | 4.50 | 0.667 |
| load lower end | Via1 | 16 cuts | 1.50 | 6.40 | 0.234 |
| load upper end | Via1 | 18 cuts | 1.50 | 7.20 | 0.208 |

Every path is at or below 1/1.5 of its rating. The riser to load bus path, worked by hand: a riser rated for 1.5 mA is 1.13 um of Metal3, and its landing of 1.13 um by 1.13 um on the load bus holds 2 columns and 2 rows at the 0.29 um space of arrays of 3 x 3 or more, which carry 1.6 mA against the 2.25 mA that 1.5 times margin needs. The generator therefore widens the riser to 1.25 um. A 0.19 um cut with 0.05 um enclosure then gives (1.25 − 0.1 + 0.29) / 0.48 = 3.0, so 3 columns, and (1.13 − 0.1 + 0.29) / 0.48 = 2.75, so 2 rows. The 6 cuts carry 6 × 0.4 = 2.4 mA, and the 1.5 mA of one load is 0.625 of that, as the table gives. The quad collector stubs are widened from 0.57 um to 0.70 um in the same way, so that their landing holds two Via1 cuts.

The ends of an rppd are the PCell's own Metal1, which is as wide as the resistor, so the ends of the 4 um tail and load resistors carry their 1.5 mA on 3.96 um of Metal1.

## Capacitance balance

`python -m tuttle.layout.balance build/extracted/doubler_core.spice` sums the wiring capacitance of each net of the netlist that `signoff extract` writes, and compares each coupling with its image under the three exchanges that map the doubler onto itself (`lo` exchanges LOP with LON, LP with LN and OUTP with OUTN, `if` exchanges the IF side, with E1 and E2 and DP and DN, together with the load and the output, and `both` exchanges both input sides). DM maps onto itself under every exchange. The imbalance of a pair is the difference of its two totals over their mean. The table below comes from `signoff extract signoff/xband_source.toml doubler_core` and that command at commit 53f4965.

| Pair | Positive (fF) | Negative (fF) | Imbalance |
| --- | --- | --- | --- |
| LOP/LON | 29.015 | 29.046 | −0.11 % |
| IFP/IFN | 8.355 | 8.422 | −0.81 % |
| EX1/EX2 | 16.724 | 16.616 | +0.64 % |
| E1/E2 | 19.154 | 18.799 | +1.87 % |
| DP/DN | 11.200 | 11.200 | +0.00 % |
| T1/T2 | 3.798 | 3.792 | +0.15 % |
| LP/LN | 33.024 | 33.014 | +0.03 % |
| OUTP/OUTN | 3.933 | 3.933 | +0.00 % |

Every pair is within the 2 % aim. The largest difference between a coupling and its image is E1 to VSS against E2 to VSS (10.405 fF and 9.957 fF), and every other coupling lies within 0.11 fF of its image (EX1 to VSS against EX2 to VSS). DM carries 22.77 fF to VSS, most of it the two bottom plates, and 2.221 fF to each of DP and DN. The E1 excess follows partly from the order of the branch buses. In a scratch copy of commit e9c840c with E2 above E1 in the branch channel, and the far bus of every stub exchanged to match, E1/E2 read +1.10 % (E1 to VSS 10.428 fF against 10.162 fF), and that copy passed drc and lvs.

## Results

The results below come from the runs at commit 53f4965: `make check-layout`, which generates the layout and runs the project checks, and `signoff run signoff/xband_source.toml`.

| Check | Result |
| --- | --- |
| size | 67.20 um x 91.30 um |
| area | 6135 um2 (3519 um2 at commit 3f7e137, with the single DC block cap XCD) |
| drc | pass, no violation in the kit's KLayout decks as the sign-off runs them |
| lvs | pass, 29 devices and 9 ports match |
| pex | pass, 227.9 fF of wiring capacitance (201.9 fF at commit 3f7e137) |
| project checks | guard_ring, centroid, matched_groups and wide_space pass |
| faults | guard_ring_removed, spacing_cut (pSD.b) and rd_shorted_lvs are each caught |

The kit's `run_drc.py` with every table, run on the same GDS, reports only the global density rules (AFil.g, GFil.g, M1.j to M4.j and TM2.c), which a block without fill cannot meet and which the sign-off runs only on a cell marked as a finished tile. The spaces beside wide lines, which the deck does not report here (tuttle-sizer, section Layout), are held by the project check wide_space.

The fault rd_shorted_lvs shorts XRD1 with a Metal1 strap across its two ends, and lvs finds one rppd fewer in the layout, with E1 merged into DP.

`signoff sim signoff/xband_source.toml core_tran` at the same commit runs the core testbench on the extracted netlist at the five corners, and 40 mismatch samples at tt for the row out_hd1_mc. The same command with `--schematic --samples 0` gives the schematic figures.

| Corner | swing_mvpp | hd1_dbc | vce_max_v | swing_mvpp, schematic | hd1_dbc, schematic |
| --- | --- | --- | --- | --- | --- |
| tt | 210.3 | 78.7 | 1.154 | 250.9 | 104.7 |
| slow_hot | 210.4 | 77.9 | 1.080 | 254.6 | 106.1 |
| slow_cold | 228.4 | 78.5 | 1.081 | 275.7 | 106.1 |
| fast_hot | 182.6 | 78.7 | 1.406 | 214.7 | 104.4 |
| fast_cold | 195.7 | 79.4 | 1.342 | 230.0 | 103.9 |

The rows core_swing (182.6 mVpp at fast_hot against at least 180 mVpp), core_vce (1.406 V at fast_hot against at most 1.5 V) and out_hd1_mc (30.5 dBc at tt, sample 34, against at least 26 dBc) are met. The 40 samples read hd1 from 30.5 to 53.6 dBc. The nominal hd1 of the extracted core is at least 77.9 dBc at every corner, above the 75 dBc aim, where the layout of commit 3f7e137 read 46.0 to 48.7 dBc. The scratch copy with the branch buses exchanged (see Capacitance balance) read 79.2 dBc at tt with `--corner tt --samples 0`.

## Ports

Every port is labelled in the top cell on Metal2.text (10/25) over its bus or landing.

| Port | Labelled on |
| --- | --- |
| VCC_SW | supply rail between the load resistors and the load caps |
| VSS | rail under the tail resistors |
| IFP, IFN | IF buses below the pair |
| LOP, LON | LO buses above the upper quad row |
| OUTP, OUTN | via stacks over the upper ends of the high-pass resistors |
| VTAIL | bias bus under the tails |

## Tools

| Step | Tool | Reason |
| --- | --- | --- |
| PCells | KLayout (`klayout -zz`) | The SG13_dev PCells only instantiate inside KLayout. The script writes `build/layout/devices.gds` and `build/layout/devices.json` with each cell's bounding box, pins and marker shapes. |
| templates | laygo2 | `NativeInstanceTemplate` objects are built from the JSON record. |
| placement | laygo2 | Instances are placed with `Design.place` on a `PlacementGrid` of 0.1 um. |
| routing | laygo2 | Stubs, straps, via stacks and vias are made with `Design.route` and `Design.via` on `RoutingGrid` objects whose tracks are named by the floorplan. Buses, shields, stub landings without cuts and the few off-grid shapes (dummy ties, TopMetal1 tabs, Metal5 feeds) are laygo2 `Rect` objects. |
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

The cmim PCell draws the top plate of a small cap narrower than the kit's 1.64 um TopMetal1 width (1.26 um at 2.2 um, a TopVia1 landing only), and a 2 um load cap failed TM1.a. The generator covers such a plate with a TopMetal1 square as wide as a tab, and load caps of 2 um and 2.2 um then passed DRC.

The generator of commit 3f7e137 was also run in scratch copies on the provisional values of commit 1639d49 and on two designs at the ends of the range. The first of these has XCD of 15 um, Nx = 2 in the quad and the pair, Nx = 3 in the tails, 4.8 mA tails, 8 um high-pass caps and 2 um load caps. The second has XCD of 40 um, Nx = 3 in the quad, 10 um high-pass caps and XRD of w = 3 um and l = 2 um. All three passed `signoff run signoff/xband_source.toml --only drc,lvs,pex` and the project checks, at 49.85 um x 93.50 um, 49.85 um x 80.40 um and 60.70 um x 105.00 um.

The generator of commit e9c840c was run in two scratch copies with the DC block at the ends of its range, the design file and the netlist edited alike. The first has XCD1 and XCD2 of 25 um and XRDM of l = 5.84 um, and the second has caps of 35.05 um, off the placement grid, and XRDM of l = 9 um. Both passed `signoff run signoff/xband_source.toml --only drc,lvs,pex` and the project checks, at 52.20 um x 83.80 um and 72.45 um x 93.90 um.
