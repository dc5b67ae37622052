# Core layout

The rectifier core (three banks, the two bank switches with their line shunts, Cport and Cout) is drawn by short Magic scripts (layout/lib.tcl, layout/switch.tcl and layout/core.tcl) from the kit's own device generators, and written as GDS under build/layout by `make layout`. Magic writes rhigh without nSD and EXTBlock, so layout/rhigh_marks.py adds both over each resistor's pSD outline as soon as Magic has written a GDS. LVS matches each drawn cell against a netlist of the same sources without the isolbox instances and without the estimated wire loads (`make lvs_netlists`), because no extraction gives an isolbox and the extraction replaces the wire estimates.

![Core layout: port capacitor at the bottom, bank 1, bank 2 and bank 3 upwards with the switch legs beside banks 2 and 3 and the line shunts under them, output capacitor on top](core_layout.png)

The picture is made by `make doc/core_layout.png` from build/layout/core.gds.

## Floorplan

The core is a column along its own vertical axis. Every part on the RFP side is drawn left of the axis and its RFN twin is its mirror image on the right, so the two halves of the differential drive see the same wiring. From the bottom up, the column holds the port capacitor, the three stages of bank 1, a control channel, bank 2 with its line shunt under its first row and its two switch legs beside its lower rows, a second channel, bank 3 with its shunt and legs, and the output capacitor on top. The core is 504.9 x 955.5 um (482400 um^2).

| Region | Contents | Size |
|---|---|---|
| port capacitor | two 36.44 um MIMs, one on each line | 36.4 um high |
| bank 1 | stage 1 on the port lines, stages 2 and 3 with 40.77 um coupling MIMs | 3 rows |
| bank 2 | three stages, each with two 89 x 44.5 um MIM pieces a side; a switch leg on each side | 3 rows of 92 um |
| bank 3 | three stages, each with three 115 x 37.3 um MIM pieces a side; a switch leg on each side | 3 rows of 117 um |
| switch leg, bank 2 | 2000 um NMOS in a 45.4 x 45.0 um well ring, resistors, two 41 x 82 um MIM pieces | 71.8 x 254.0 um |
| switch leg, bank 3 | 3000 um NMOS in a 55.6 x 52.6 um well ring, resistors, two 50 x 100 um MIM pieces | 82.0 x 290.0 um |
| line shunt, bank 2 | 300 um NMOS (60 fingers of 5 um) in two halves of 15.6 um | 14.8 um high strip |
| line shunt, bank 3 | 500 um NMOS (100 fingers of 5 um) in two halves of 25.8 um | 14.8 um high strip |
| output capacitor | two 81.6 x 40.8 um MIM pieces on the axis | 83.6 um high |

Each stage sits on the axis between its two coupling capacitors. The capacitors' bottom plates (Metal5) join a 6 um bank line on each side, and their top plates (TopMetal1) reach the stage on a 2 um strap at the height of the stage's own plate. The port lines RFP and RFN run the whole height on TopMetal2 above the bank lines.

Every bank takes the port at the bottom end of its own line, and the three connections differ only by the switch. Bank 1's lines are stitched to the port lines over the port capacitor. The lines of banks 2 and 3 are separate Metal5 pieces under the same port lines, and each switch leg sits just outside the line column at the bottom of its bank: a TopMetal2 stub from the port line lands on the leg's drain side, and a Metal5 stub takes the leg's source side to the bank line. The RFN leg is the mirror image of the RFP leg, stubs included.

Each line shunt has a strip of its own between its bank's channel and the bank's first row. Its fingers are split into two equal halves, 15 um either side of the axis, so that the trunks pass between them and no stack lands on a trunk. Both halves drain upwards into Metal2 plates and source downwards into Metal2 buses, and stacks every 3 um take the plates and buses up to two 3 um TopMetal1 straps. The drain strap runs to the P line and the source strap to the N line, and the two are of the same length, so each line sees the same wiring. The gates of both halves meet on a Metal3 line under the trunks, which lands on the bank's SH trunk. The shunt sits in the plain substrate with its bulk on GND, as in the schematic, and a p+ strip above and below its row goes to the GND trunk.

The rails GND, TAP, V2 and VOUT are four 1 um Metal4 trunks along the axis (x = -3, -1, 1 and 3 um), each stage's source buses dropping onto its two rails. The switch controls have trunks of their own: WB at x = -6 um, EN2 at 6 um and EN3 at 8 um, kept clear of bank 1's plate stacks at 4.1 um, and the shunt gates SH2 at 10 um and SH3 at 12 um. Under bank 2 and under bank 3 a channel of four Metal3 lines (EN, WB, VOUT, GND from the top) crosses the whole core, tied to the trunks by Via3, and each leg drops Metal4 stubs onto the lines it needs. The output capacitor's bottom plate sits on the GND trunk and its top plate comes down to the VOUT trunk.

The line widths follow the currents. VOUT carries 100 uA into 20 kOhm and at most 400 uA into 5 kOhm, well inside a 1 um Metal4 trunk. The port and bank lines carry a few mA peak of RF current, on 6 um of Metal5 and TopMetal2.

| Port | Layer | Where |
|---|---|---|
| RFP, RFN | TopMetal2 | bottom ends of the port lines |
| VOUT, TAP, EN2, EN3, SH2, SH3, WB, GND | Metal4 | bottom ends of their trunks |

V2 is labelled on its trunk without being a port, so that a bench can reach it on a layout that LVS does not match. The bank lines of banks 2 and 3 are labelled B2P, B2N, B3P and B3N at their bottom ends for the same reason, and because Magic would otherwise name each after one of the devices on it, which the shunts made ambiguous.

## A stage

A DD stage is one cell with its NMOS pair at the bottom, in an isolated p-well, and its PMOS pair above. Left devices drain onto RFP, right devices onto RFN, and the two are mirror images about the cell's axis, with the drain columns mirrored as well. The drains of each side rise or fall on Metal2 into one plate between the pairs, the sources into a bus at the cell's top and bottom. Via1 covers only the fifth of each contact at the end where its column leaves, so over the finger no Metal2 runs beside the next column. With Via1 over the whole contact, that coupling added about 60 fF to a bank 3 stage node (see the design failures). Each gate row leaves by a Metal1 bar to a stack on the outer side, and two Metal3 lines cross the cell to tie each side's gates to the other side's plate. The crossing is the one part of the stage that is not mirrored: the RFN line runs 0.9 um above the RFP line.

The kit's rules set the isolated well. nBuLay must enclose every active area in the well by 1.24 um (nmosi.b), and NWell must keep 0.39 um from it (nmosi.c). We draw the NWell ring from 0.40 to 1.64 um beyond the active areas and nBuLay to 1.24 um beyond them, so the ring overlaps nBuLay by 0.84 um (nmosi.d asks 0.62). The ring's bottom side carries a row of n+ taps, and a row of p+ taps under the NMOS sources ties the well to VL. The PMOS well is joined to the ring's top side, which puts the ring on VH as the schematic's isolbox does. An NWell wider than about 3 um gets nBuLay from the deck itself, so the drawn nBuLay runs on under the PMOS well. A p+ substrate strip under each stage goes to the GND trunk.

## A switch leg

Each leg is one cell drawn for the RFP side, and the RFN leg is the same cell flipped. The NMOS (L = 0.13 um, 5 um fingers) is split into rows that alternate, so that neighbouring rows share a drain plate or a source bus on Metal2: five rows of 80 fingers in bank 2 and six rows of 100 in bank 3. LVS merges the rows into the schematic's single 2000 or 3000 um device. The drain plates join on a Metal3 strap on the line side, the source buses on one on the far side, and the gate bars on a third Metal3 strap further out that runs up to the gate resistor.

The rows sit in their own isolated p-well, drawn by the same rules as a stage's. Rows of p+ taps above and below the rows are joined by a Metal4 strap to the well node (WP), which also takes the well resistor and the bootstrap capacitor's top plate. A third row of p+ taps lies between the third and fourth rows of fingers, under their shared drain plate, its Activ 1.0 um from both rows' Activ, so that every part of the legs' N+ Activ lies within 20 um of a p+ tap (LU.b); taps only above and below would leave the middle of bank 3's six rows 22 um from both. The drain plate covers that gap on Metal2, so the middle row's Metal1 reaches the other two by a 0.2 um Metal1 strap right of the rows, 24 um down and 16 um (bank 2) or 24 um (bank 3) up: 49 or 60 squares, both ways in parallel, so at most 8.1 Ohm at 135 mOhm/sq for a tie that carries only the well's leakage and its share of substrate current. The ring's n+ taps go to VOUT, as the schematic's isolbox puts the nBuLay on NW. The drawn rings are 45.4 x 45.0 um (bank 2) and 55.6 x 52.6 um (bank 3), where the schematic's isolbox is 45 x 36 and 60 x 45 um.

Outside the ring, on the far side, stand the gate and well resistors (rhigh, 0.5 x 70 um) over a substrate tap. On the line side stand the drain resistor (0.5 x 35 um), whose ends sit at the heights of the leg's source and drain Metal5 straps, and the 10 x 10 um enable capacitor above it. The well bootstrap capacitor sits above the well, its two pieces stacked, with its bottom plate brought to the drain strap by a Metal5 riser. Every resistor is drawn straight by the kit's generator with bar 0, vias 0 and no guard ring.

## Capacitors

The kit's MIM generator stops at 30 um, so the core's capacitors are painted the way the generator paints them: the Metal5 bottom plate 0.6 um larger than the MIM, and the top contact 0.2 um inside it. MIM.g allows 5625 um^2 a device, so the larger capacitors are split into equal pieces 2 um apart, joined by a TopMetal1 bar, and the schematic carries the same split (m=2 or m=3): the output capacitor, the coupling capacitors of banks 2 and 3 and the switches' well bootstraps (41 x 82 and 50 x 100 um pieces). A stage's strap lands on the middle piece, never in a gap between pieces.

The recommended rule MIM.gR allows 174800 um^2 of MIM on a chip. The core holds 174548 um^2, after bank 3's coupling pieces went from 38.33 to 37.3 um in length.

## Checks

| Cell | Contents | DRC | LVS | Area |
|---|---|---|---|---|
| dd_stage_b1 | one stage of bank 1 | clean | match | 269.6 um^2 |
| core | banks 1 to 3, both switch pairs, both line shunts, Cport and Cout | clean | match | 482400 um^2 (504.9 x 955.5 um) |

These results come from `signoff run signoff/core.toml` on commit dcc1a6b. DRC runs the kit's KLayout decks with the recommended rules but without density and antenna rules. core_b1 (bank 1 with Cport and Cout, `make build/layout/core_b1.gds`) was the first step of the core and is no longer listed, since the core holds it and signoff adds up the MIM area of all listed cells against MIM.gR.

Magic extracts each isolated p-well as its own net, so the NMOS bulks land on the stage's low rail and the switch wells on their WP nodes as in the schematic. No extraction gives the isolated wells' junctions (p-well to nBuLay, nBuLay to substrate), so the extracted netlist lacks their leakage and forward bias. The schematic simulations with isolbox stand in for them: the core bench and every macro bench run on schematics that hold the isolbox of each stage and switch leg.

## The core's efficiency row

The core's own row runs the core bench in S_L (both switches closed) at 450 mV into 20 kOhm, with each enable driven from VDD through 10 kOhm and the well return at half of VDD through 3.3 MOhm with 52 pF, as the control's divider gives it. The run starts with VOUT, TAP and V2 at 0.9, 0.3 and 0.6 V, near their settled values, and is measured over the last 20 ns of 2.5 us by scripts/core_measure.tcl.

The row runs on the extracted core (`make pex`, build/pex/core.spice). layout/extract.tcl reads core.gds into Magic, flattens it and extracts it with the wire capacitance but without wire resistance. Magic gives every finger its own device, 3042 in all, which makes a run far too slow (a run at one corner had not ended after 10 CPU minutes), so scripts/merge_fingers.tcl merges the fingers of each device into one instance with m set to their count and the same total junction area and perimeter (42 instances). layout/extract.tcl also ties each rhigh body's floating net to ground through 1e15 Ohm, as signoff's own extraction does.

| Corner | Efficiency | VOUT | Port power | CPU of the run |
|---|---|---|---|---|
| typ | 61.99% | 1.065 V | 91.4 uW | 108 s |
| slow_cold | 35.99% | 0.682 V | 64.5 uW | 103 s |
| fast_hot | 39.20% | 1.070 V | 146 uW | 112 s |

These figures come from the extracted layout before the line shunts were drawn, in `signoff run signoff/core.toml` on a working commit that is not in main's history, which ended in SIGNOFF PASS after 254 s of wall time (696 CPU s) while other runs shared the machine's 8 cores. The three corners run side by side, and the CPU of each ngspice run was read with ps every 3 s, so each can be up to 3 s short.

The planted layout fault (the kit generator's default Via1 over every contact, which LVS and DRC pass) gives 61.06%, 34.52% and 38.94% in the same run and is caught by the row at slow_cold.

As drawn now (line shunts, WB at half of VDD, three tap rows in each switch leg), `signoff run signoff/core.toml` in the CI run of d0236fa gives 60.97% at typ, 35.43% at slow_cold and 38.30% at fast_hot, and the planted fault 59.27%, 33.25% and 37.70%, so the fault is caught at slow_cold. The drawn shunts put 50 fF (bank 2) and 83 fF (bank 3) between the two lines of their bank, about 0.17 fF per um of width as across the switch legs' fingers, and 7 to 12 fF from each line to its gate. With WB at a tenth of VDD the row gave 33.21% at slow_cold (commit dcc1a6b), against 35.99% before the shunts, because the off shunts load the bank lines (design failures, section Efficiency at 450 mV, slow_cold, from power-up).

## Earlier steps

The same bench on the schematic core (with isolbox and the estimated wire loads) gave 38.07% at slow_cold, from `signoff sim` with the core's schematic netlist as its cell, on a working commit that is not in main's history, outside CI. On the first extractions of the whole core, slow_cold gave 27.8% and then 34.5%. The design failures note the causes (floating rhigh bodies, then the finger wiring).
