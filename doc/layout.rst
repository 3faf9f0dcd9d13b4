Layout
======

``python3 -m lepsizer.layout CELL NETLIST GDS`` writes the layout of a cell from its xschem netlist, for example ``python3 -m lepsizer.layout opamp build/netlist/opamp.spice build/gds/opamp.gds``. Sizes, finger counts and connections are read from the netlist each time, so a new sizing needs no change to the generator. On any error (kit missing, netlist missing or unreadable, a model the generator does not know, a circuit the floorplan cannot draw) it exits with status 1, names the cause and writes no GDS.

Each cell has a floorplan module, named in ``CELLS`` of lepsizer/layout/__init__.py. A floorplan says only which rows, rings and passives go where and in which order. The shared modules draw them.

.. list-table:: Modules of lepsizer/layout/
   :header-rows: 1

   * - Module
     - Contents
   * - opamp.py, bias.py, trim.py, biquad.py
     - the floorplans
   * - cell.py
     - the laygo2 design of a cell, the checks of its netlist, the substrate and well nets
   * - rows.py
     - transistor rows from the connections, their finger widths and order, straps, gate bars and end dummies
   * - rings.py
     - ptap1 and ntap1 rings
   * - channel.py
     - Metal3 trunks, the Metal2 straps into them, Metal4 straps over other cells, and the port labels
   * - passives.py
     - rppd resistors and chains, cap_cmim capacitors, and their Metal2 connections
   * - arrays.py
     - the matched arrays, resistor rows interleaved or in an order the floorplan gives, and the capacitor array with its ring of dummies
   * - wells.py
     - the merged NWell, ThickGateOx and pSD
   * - tech.py, draw.py
     - the kit's rules, layers and PCells, the laygo2 templates and grids, and the GDS

Rows
----

The transistors sit in rows, one multi-finger PCell each, unless a floorplan splits a row into PCells side by side. rows.py forms the rows from the connections. Two devices that share a source that is no rail are a differential pair and share a row. Devices with a rail source and one gate net are a mirror and share a row. Devices in one row have equal kind, length and finger width. Fingers are laid out in units of two around one drain, with the sources shared between units, and the units are mirrored about the middle of the row, so that the two halves of a pair have one centroid. A mirror is interdigitated the same way. A device with an odd finger count takes a single finger at one end of its row. A row much longer than the pair's is folded into equal rows, each holding the same share of every device.

Each row has a one-finger dummy at each end, on its own Activ. Its gate, drain and source are tied by Metal1 to the tap ring of the region, so LVS drops it.

Each row brings every source, drain and gate net out on its own horizontal Metal2 strap. Source and drain straps run over the Activ with a Via1 on each column of their net. Gate straps run above and below the row over a poly bar that joins the gates of one net. The straps of a rail also take a Via1 where they cross the tap ring. A narrow finger may hold fewer Metal2 tracks than its row has nets. In a row with one gate net, the nets of the left columns then take tracks below the Activ and reach their columns on Metal1. They do so as well where the floorplan keeps two of the row's nets a track apart and the finger has no room for that.

Channel and passives
--------------------

Right of the rings runs a channel of vertical Metal3 trunks, one for each net that joins two places and one for each port. Each port is a text on Metal3.text and a shape on Metal3.pin at the top end of its trunk, and no other label is placed in the top cell.

Resistors and capacitors sit right of the channel and reach it on free Metal2 tracks. A resistor head reaches its track on Metal1. A capacitor's bottom plate reaches Metal2 through a Metal5 tongue and a stack, its top plate through a TopMetal1 tongue and a stack from TopMetal1 down to Metal2.

A chain of equal rppd units in series is drawn as one row of units with a dummy unit at each end. Neighbouring units are joined head to head on Metal1, alternately at the top and at the bottom, and only the nets that leave the chain go to the channel. The heads of a dummy go to the trunk of its rail, so LVS drops the dummy as it drops the schematic's. passives.py finds a chain by following the nets that join two resistors and are no rail. A dummy belongs to the chain of equal w, l, b and ps whose instance name it shares most of.

Op-amp floorplan
----------------

The NMOS rows stand inside a ptap1 ring on VSS, the bias rows below and the pair above. The PMOS rows stand inside an ntap1 ring on VDD, the mirror load nearest the pair and XM6 above it. The pair is XM1 and XM2, the mirror load XM3 and XM4, and the bias mirror (XM7, XM5, XM8) is folded in four. The mirror load's 32 fingers of 2 um make a row longer than the pair's, so it is folded in two, each row with eight fingers of XM3 and eight of XM4. The nulling resistor XR1 and the Miller capacitor XC1 stand right of the channel, one above the other.

.. list-table:: Op-amp ports, labelled on the top end of their Metal3 trunks
   :header-rows: 1

   * - Port
     - Reaches
   * - VDD
     - PMOS sources, ntap1 ring, PMOS dummies
   * - VSS
     - bias mirror sources, ptap1 ring, NMOS dummies, substrate
   * - INP
     - gate bar of XM2
   * - INN
     - gate bar of XM1
   * - OUT
     - drains of XM6 and XM8, bottom plate of XC1
   * - IBIAS
     - gate bars of the bias rows, drains of XM7

Bias floorplan
--------------

``python3 -m lepsizer.layout bias build/netlist/bias.spice build/gds/bias.gds`` writes the layout of the bias cell.

The core pair is the NMOS diode with its source on VSS (XM1) and the one NMOS on its gate whose source is off the rails (XM2). XM2 has K times the fingers of XM1. A core row holds one PCell of XM1 and K PCells of XM2 with as many fingers, half of them on each side of XM1, under one gate bar. For K = 4 the row reads XM2 XM2 XM1 XM2 XM2, so the two devices have one centroid. A PCell of a core row takes at most eight fingers (CENTROID_FINGERS in rows.py), so XM1's sixteen fold into two equal rows, each with eight fingers of XM1 and 32 of XM2. The PCells share no diffusion, since the sources of XM1 and XM2 differ. The generator refuses an odd K, for which a row has no common centroid, and a finger count that does not fold into rows of an even count.

The two core rows stand at the top of a ptap1 ring on VSS, with the start-up rows XM9 and XM10 below them. A ptap1 rung crosses the ring between every two NMOS rows, so that each row stands in an opening of its own and every point of N+ has a tie within 20 um (LU.b, below). In an ntap1 ring on VDD above, the PMOS mirror tree (XM3, XM4 and the outputs XM5 to XM7) forms one row nearest the core, with the start-up pull-up XM8 above it. Each mirror device has two units of two fingers, placed XM3 XM4 XM5 XM6 XM7 XM7 XM6 XM5 XM4 XM3, so all five share one centroid. Both rings are right-aligned on the channel.

RB and the VCM divider are chains. The divider's two halves meet at VCM and so form one chain of 16 units, with VCM led out between XRT[8] and XRL[1]. Right of the channel the chains and XC1 stand in columns, tallest first, each no taller than the rings or the tallest of them. The divider fills the first column, and RB stands above XC1 in the second.

.. list-table:: Bias ports, labelled on the top end of their Metal3 trunks
   :header-rows: 1

   * - Port
     - Reaches
   * - VDD
     - PMOS sources, ntap1 ring, PMOS dummies, the divider's upper end
   * - VSS
     - sources of XM1, XM9 and XM10, ptap1 ring, NMOS dummies, the lower ends of RB and the divider, rppd dummies, bottom plate of XC1, substrate
   * - IB1, IB2, IB3
     - drains of XM5, XM6 and XM7
   * - VCM
     - the divider's middle, top plate of XC1, gate of XM8

Trim floorplan
--------------

``python3 -m lepsizer.layout trim build/netlist/biquad.spice build/gds/trim.gds`` writes the trim cell on its own, from the subcircuit trim of the biquad's netlist. The cell holds the trimmed resistors of one integrator (f0 trim, Circuit). A chain of equal rppd units runs from IN through the fixed part and the segments S6, S5 and S4 to tap3, and the shorter segments S3 to S0 continue it to the virtual ground VG. A transmission gate lies across each segment. Rz runs from VG to CAP, and beside it each branch RB0 to RB6 runs to CAP from a gate of its own at VG. An inverter a bit makes the complement of each code bit. As drawn, the cell is 100.63 um wide and 275.69 um tall.

Each transistor stands in a row of its own. Only XMP0, whose twelve fingers would make a row longer than the longest NMOS row, is folded into two rows of six. The NMOS rows stand in a ptap1 ring on VSS and the PMOS rows in an ntap1 ring on VDD east of it. The rows of the two rings take turns upward, so that the Metal2 straps of each NMOS row cross the PMOS ring between two of its rows on their way to the channel. From the top down come the gates across the segments in series order, from S6's next to the fixed part to S0's at the virtual ground, then the branch gates from RB0's to RB6's, and last the inverters. The NMOS row of each pair stands above the PMOS row of the same nets. A capacitance on the nodes next to the fixed part moves the centre gain most (f0 trim, Circuit), and the row of equal units holds those nodes at its top, so their gates stand highest.

Six gates, XMN0, XMP0, XMN1, XMP1, XMZN6 and XMZP6, have a finger width off the 10 nm grid. rows.py draws such a finger rounded onto the grid if that moves w by no more than 0.2%, and refuses the device otherwise. XMN0's 29.75 um over six fingers is thus drawn as 29.76 um.

The channel runs east of the PMOS ring. West to east it holds IN and the segment nodes F, tap5 to tap0 and VG, each followed by an empty pitch, then the branch nodes z0 to z6, an empty pitch, VDD with the gate nets T0 to T6 and their complements, an empty pitch, VSS, an empty pitch and CAP. The segment nodes stand near the rings, so that their straps from the rows are the shortest, and the empty pitches keep their trunks apart. The op-amp's output at IN and the far end of the branches at CAP take the two ends of the channel. The trunks' places are planned before the rows are drawn, so that a strap takes its Metal2 track only as far as its own trunk, and the tracks beside a segment node's strap are kept free of other leads.

East of the channel stand, west to east, the segments S3 to S0 in one column, the row of equal units, and Rz with RB0 to RB6. Every resistor hangs from one top line, set high enough for the tallest resistor, and the gate rows stand right under it. The row of equal units and S0 have their top heads on the line. S1 to S3 stack down below S0, each joined head to head on Metal1 to the one above, so S3 stands lowest. Rz and each branch hang from the line with their own end (VG or the branch's z node) up and CAP down. So F, tap5, tap4, VG and the branch ends all leave their resistors at the line, and the gates across the segments stand just below it.

The row of equal units holds the 13 units of the fixed part and the seven of S6, S5 and S4 between the dummies XRD[1] and XRD[2]. The fixed part stands on both sides, six units west and seven east, joined by one jumper. The segments nest in the middle, S4's one unit at the centre, S5's two on either side of it and S6's four outside those, two a side. F, tap5 and tap4 are therefore Metal1 joins between neighbouring heads, and they leave the row at its top. Within the nesting, trim.py orders each segment's units for the fewest jumps where one segment meets the next, then for the fewest jumps in all. The row is otherwise drawn like the biquad's resistor rows (Biquad floorplan, Resistor arrays), in a ptap1 ring on VSS with the dummies' heads on VSS.

.. list-table:: Trim ports, labelled on the top end of their Metal3 trunks
   :header-rows: 1

   * - Port
     - Reaches
   * - VDD
     - sources of the inverters' PMOS, ntap1 ring, PMOS dummies
   * - VSS
     - sources of the inverters' NMOS, ptap1 rings, NMOS dummies, rppd dummies, substrate
   * - IN
     - the fixed part's first unit
   * - VG
     - the end of S0, the gates across S0, the upper end of Rz, the branch gates
   * - CAP
     - the lower ends of Rz and RB0 to RB6
   * - T0 to T6
     - the NMOS gates across the segments and of the branches, the inverters' inputs

Weaknesses
^^^^^^^^^^

The trim's wiring is much heavier than that of the plain chain it replaces. Extracted from the trim cell alone, the segment nodes carry the wiring capacitance in the table below. In the biquad, the coupling bench of the sign-off run (lepsizer.coupling) counts 108 fF of wiring on the inner nodes of R8, against 12 fF when R8 was a plain chain. It comes from three things. Each node reaches its trunk on straps from its gate rows, which cross the PMOS ring. The node trunks run long past each other in the channel. Last, the branch gates sit below the segment gates, so VG's trunk runs 178 um, from the lowest branch gate past the top line to its label, and the trunks of z0 to z6 run 104 um to 181 um for the same reason.

.. list-table:: Wiring capacitance of the segment nodes, extracted from the trim cell
   :header-rows: 1

   * - Node
     - fF
   * - F
     - 11.3
   * - tap5
     - 16.4
   * - tap4
     - 17.9
   * - tap3
     - 26.8
   * - tap2
     - 19.3
   * - tap1
     - 23.8
   * - tap0
     - 33.1
   * - VG
     - 84.8

The row is not a common centroid. Its seven segment units fill one block in a row of 20 slots, whose middle falls between two slots, so the cluster's centroid lies 0.77 unit from that of the fixed units. The fixed part's two blocks are joined by one long jumper on r_6, which spans 14 slots. S3 hangs lowest among the stacked segments, well below its gates, so tap3's trunk runs 84 um.

Biquad floorplan
----------------

``python3 -m lepsizer.layout biquad build/netlist/biquad.spice build/gds/biquad.gds`` writes the biquad. It reads the op-amp, bias and trim subcircuits from the same netlist, generates their layouts as above, and places them as instances of the cells opamp, bias and trim. Their labels are taken off, because LVS flattens the biquad and the port names of the three op-amps and the two trims would repeat. Every other shape of the three cells is kept as generated.

The bias stands at the bottom of the west column and A0, A1 and A2 above it, right-aligned. Each port of these four cells leads up past its cell on a Metal3 extension of its trunk, to a Metal2 strap of its own into the biquad's channel.

The trims stand above the bias and west of the op-amp column, xT1 (on HP, n1 and m1) below xT2 (on BP, n2 and m2). Each is placed mirrored about the diagonal, so that it lies on its side, as wide as the trim cell is tall, with its channel's ports facing the column. Each port of a trim reaches the biquad's channel on a Metal4 strap over the op-amp column, with a Via3 onto its Metal3 trunk. A virtual ground or an op-amp's output crosses the column only over its own op-amp, where it couples to that op-amp's own nets. The straps of m1 and n1 cross over A1 at y 202.5 um and 203.4 um, n2 and m2 over A2 at 270.6 um and 281.9 um, HP over A0 at 157.4 um and BP over A1 at 259.9 um. A port that would face another op-amp, or come within 0.7 um of the Metal4 of an op-amp's via stack, first jogs on a Metal3 lane between the trims and the column to a free track over its own op-amp. Lanes of ports that jog upward are taken from the top port down and those of ports that jog downward from the bottom up, so that no lane crosses the lead of another. In this layout HP, n1 and m1 of xT1 and n2 of xT2 jog. T0 to T6, VDD and VSS go straight across, each trim with its own strap for each net.

The channel holds the trunks in groups, west to east: the outputs IN, HP, BP and LP with the code bits T0 to T6, then VDD, VSS, the bias currents and VCM, then each op-amp's virtual grounds with the nets of its trim (p0 and n0 of A0, n1 and m1 of A1, n2 and m2 of A2). Two empty pitches lie between groups, so that no output trunk runs beside a virtual ground. The trunks of T0 to T6 carry their port labels at the top like those of the other ports. A trunk spans only its own straps. Those of n1 and n2 run 62 um and 63 um, from their trim's strap over the op-amp up to the op-amp's port. That of m1 runs 65 um, from xT1's strap to the buses of C1 north of the capacitor array, and that of m2 279 um, from the buses of C2 south of the array up to xT2's strap over A2. The height of the column of op-amps and of the capacitor array sets these lengths, and the spacing keeps them from the outputs. East of the channel stand the resistor arrays and Cx in columns, tallest first, and the capacitor array last, so that its buses reach the channel over the resistors and not under the capacitor plates.

Resistor arrays
^^^^^^^^^^^^^^^

Chains of equal units form one row, and the generator interleaves the two chains of each row so that they share one centroid. Equal even counts stand in ABBA blocks, and otherwise the smaller chain stands in the middle of the larger. Two single units stand side by side.

.. list-table:: Resistor rows
   :header-rows: 1

   * - Row
     - Pattern
   * - R1 with R2
     - nine R2, two R1, nine R2
   * - R with R3
     - ABBA twice

Every unit is drawn straight and in the same orientation, with a dummy unit at each end of the row whose heads go to VSS. Units of one chain that stand side by side are joined head to head on Metal1. Units of one chain that stand apart are joined by a Metal2 jumper on a track above or below the row, with Metal1 from each head to it. Jumpers whose spans overlap take different tracks. Each row stands in a ptap1 ring on VSS with eight Metal2 tracks kept inside it above and below the heads, so that every jumper and lead stays inside the ring, and the generator refuses a lead that would leave it. A Via1 joins the ring to the strap of each dummy's head where the strap crosses it.

Capacitor array
^^^^^^^^^^^^^^^

C1 and C2 fill an 8 x 8 grid of 20 um units in whole columns, ABBA twice, so both centroids fall on the centre of the array. A ring of 36 dummy units surrounds the grid, with both plates on VSS, joined to their neighbours on Metal5 and TopMetal1 and led to the VSS trunk from the west side. The units stand 3 um apart across columns and 4 um along them.

In each column the bottom plates are joined on Metal5. C1's columns leave north and C2's south, each past its end dummy on a Metal4 strip to a Metal4 bus, which goes to the output (BP or LP). The top plates of a column take a TopVia2 each onto a TopMetal2 strip, which runs past the end dummy to a TopMetal2 bus on m1 or m2. So C1's buses lie north of the array and C2's south, and no bus of one capacitor crosses a column of the other. Neighbouring columns of C1 and C2 put a C1 bottom plate beside a C2 top plate and a C2 bottom plate beside a C1 top plate, two couplings of opposite effect on the centre gain that the symmetry of the array balances (doc/biquad.rst gives their extracted values).

Cx stands alone beside the resistor rows.

.. list-table:: Biquad ports, labelled on the top end of their Metal3 trunks
   :header-rows: 1

   * - Port
     - Reaches
   * - VDD
     - VDD of the six placed cells
   * - VSS
     - VSS of the six placed cells, the resistor rings, the resistor and capacitor dummies
   * - IN
     - the end of R1
   * - HP
     - A0's output, the end of R, the IN port of xT1
   * - BP
     - A1's output, the end of R2, C1's bottom plates, the IN port of xT2
   * - LP
     - A2's output, the end of R3, C2's and Cx's bottom plates
   * - T0 to T6
     - the gates and inverters of both trim cells

Own layout rules
----------------

``lepsizer rules CELL`` checks build/gds/CELL.gds against the project's own guard-ring rule and measures how close the cell comes to two of the kit's rules, LU.b and the wide-metal spacing rules. ``python3 -m lepsizer.rules RULE GDS ...`` does the same for any files, with RULE one of guard_ring, latchup_tie_distance, wide_metal_spacing or all, and ``--cell`` to name a cell other than the file's only top cell. ``make rules`` runs all three on every built layout, and .ci/run runs ``make rules`` before the sign-off. Each rule exits with status 1 when it is broken. A missing, empty or unreadable GDS, a cell name that the file does not hold and a cell without shapes fail as well, and so does a cell without a substrate tie for LU.b. The kit's DRC deck, which the sign-off runs, checks the same rules only as pass or fail. The margins below show how far each layout is from failing.

**Guard rings.** Every MOS device, an Activ island with GatPoly on it, must lie in a hole of a closed ring of ties of its own kind. An NMOS needs ptap1 (Activ with pSD, outside NWell) and a PMOS needs ntap1 (Activ in NWell without pSD) in the device's own NWell. A ring with a gap has no hole, so it fails like no ring. The rule prints the device counts and the device farthest from its ring.

**LU.b.** Every point of N+ Activ outside NWell must lie within 20 um of a substrate tie. N+ is Activ under neither pSD nor nSD.block, and a tie is Activ under pSD, both taken outside NWell and PWell.block as the kit's deck derives them. The deck passes an N+ area when any part of it reaches a tie, while the rule's text asks it of every part. We therefore measure every point, and report the point of any N+ area farthest from its nearest tie, with its place and the margin to 20 um. The search splits each area into convex pieces and quarters a piece until no point of it can lie more than 5 nm farther than the best point found, so the figure is exact to 5 nm, the kit's grid.

**Wide-metal spacing.** A line is wide where the metal survives shrinking by half the rule's width and growing back, so only lines wider than the width count. A space counts when the two edges overlap by more than the run, measured as their projection onto each other, as in the kit's deck. For each rule the script reports the least space found within 2 um beyond the rule's space, with its place and margin. The deck compares the whole metal with its wide part, and there the edge of a wide line shields the line itself, so it sees no space between two wide lines. We measure those spaces on the wide part alone. On two 0.4 um lines on Metal2 0.235 um apart, which tests/test_rules.py draws, the deck's check with the deck's arguments, run through KLayout's Python API, flags nothing, and the script reports the 0.235 um.

.. list-table:: Wide-metal rules, as the kit's deck states them
   :header-rows: 1

   * - Rule
     - Layers
     - Line wider than
     - Run longer than
     - Space at least
   * - M1.e
     - Metal1
     - 0.3 um
     - 1 um
     - 0.22 um
   * - Mn.e
     - Metal2 to Metal5
     - 0.39 um
     - 1 um
     - 0.24 um
   * - M1.f, Mn.f
     - Metal1 to Metal5
     - 10 um
     - 10 um
     - 0.6 um
   * - TM2.bR
     - TopMetal2
     - 5 um
     - 50 um
     - 5 um

The first bias layout broke LU.b by our measure. Its core row held fingers of 37 um with the ring above it and the start-up rows below, and a point of XM2 lay 29.1 um from the nearest tie. The sizing now gives the core sixteen fingers of 18.5 um for XM1 (doc/bias.rst), the core folds into two rows, and a ptap1 rung crosses the NMOS ring between every two rows.

What laygo2 does
----------------

lepsizer/layout/tech.py gives laygo2 its SG13G2 technology. Every template of a kit PCell (nmosHV, pmosHV, ptap1, ntap1, rppd, cmim, via_stack) takes its outline and pins from the PCell itself, evaluated once per parameter set in a scratch layout. The placement grid is the manufacturing grid. The channel grid has Metal2 tracks at M2.a + M2.b and Metal3 tracks at the width of a one-cut Via2 stack plus M3.b, with a Via2 stack at each crossing. Each PCell of a row gets a column grid at its own contacted pitch, whose crossings with the Metal2 tracks hold a Via1 stack, or a contact and Via1 stack on the gate poly. Rule values come from the kit's DRC deck (sg13g2_tech_default.json) and layer numbers from its layer properties file.

The shared modules place every PCell on the placement grid, drop the Via1 and Via2 stacks through the column and channel grids, route the trunks on the channel grid and keep the straps, poly bars, jumpers and ring joints as laygo2 rectangles. The laygo2 design is the only description of the cell until it is written out.

What klayout.db draws, and why
------------------------------

laygo2 cannot evaluate a PCell, so draw.py turns each laygo2 instance into a variant of the kit's own PCell from the SG13_dev library, with the parameters that the template was measured with. Rectangles and pins are written as boxes and texts on the kit's layers.

Each process loads the SG13_dev library in a temporary folder of its own, which tech.private_tempdir removes afterwards. The library writes each preprocessed PCell module to a fixed name in the temporary folder, imports it and deletes it, so two builds that load it at once in a shared folder delete each other's modules and one stops with FileNotFoundError. Sign-off builds its faults in parallel, and so does `make -j`. tests/test_pcell_library.py starts four loads at once in one shared TMPDIR, three rounds.

Neighbouring PCells each draw their own NWell, pSD and ThickGateOx, and the gaps between them would break the spacing and notch rules. klayout.db therefore adds one NWell over the ntap1 ring, enclosing it by NW.e1, one ThickGateOx over both regions, and one pSD over each PMOS row with its dummies. It also writes the GDS without PCell context, names the subcells CELL_PCELL_N, and writes to a temporary name that is renamed only when the whole cell is written.

Kit traps that the generator guards
-----------------------------------

- A finger under 0.3 um is refused. A finger width off the 10 nm grid, which the PCell would leave without contacts, is rounded onto the grid or refused (Trim floorplan).
- An rppd with an even b and ps of 0.4 um or more is refused; the PCell draws it broken. A bent rppd is drawn with the netlist's l, which is the PCell's own. Units of a chain are drawn straight.
- Units of a chain keep Sal.b between their SalBlocks. The rppd PCell's EXTBlock is 20 nm narrower at the heads than along the body, so abutting units would leave 40 nm gaps in it.
- The cap_cmim top plate is the first terminal, as LVS expects.
- Ring pieces abut, and the length of a side piece is a whole number of contact pitches plus 20 nm, so that its end contacts keep Cnt.b from those of the crosspieces.
- The Metal1 over the gate bar of a lone gate is widened to the area that M1.d asks.

Sign-off
--------

The table comes from ``make rules`` and the ``signoff run signoff/biquad.toml`` of .ci/run on a clean clone of 2eefa79 with an empty HOME on two cores. No cell has a space within 2 um beyond M2.e, M3.e or M4.e beside a wide line, none has a line wider than 10 um with a space within 2 um of M1.f or Mn.f, and only the biquad draws TopMetal2, none of it wider than 5 um. LVS counts the rppd dummies among the devices of the bias and the biquad, and the biquad's count holds its placed op-amps, bias and trims.

.. list-table::
   :header-rows: 1

   * - Check
     - opamp
     - bias
     - biquad
   * - drc
     - no violation
     - no violation
     - no violation
   * - lvs
     - 10 devices and 6 ports match
     - 35 devices and 6 ports match
     - 350 devices and 13 ports match
   * - pex
     - 464 fF of wiring capacitance
     - 2668 fF of wiring capacitance
     - 10621 fF of wiring capacitance
   * - size
     - 117.87 um x 61.20 um, 7213.6 um^2
     - 446.69 um x 126.86 um, 56667 um^2
     - 778.36 um x 335.07 um, 260805 um^2
   * - guard-ring rule
     - 15 NMOS, 9 PMOS in closed rings, the farthest 10.79 um from its ring
     - 20 NMOS, 6 PMOS in closed rings, the farthest 2.83 um from its ring (a PMOS)
     - 191 NMOS, 165 PMOS in closed rings, the farthest 10.79 um from its ring (in an op-amp)
   * - LU.b, farthest N+ from a tie
     - 12.785 um, margin 7.215 um
     - 11.605 um, margin 8.395 um
     - 12.785 um in an op-amp, margin 7.215 um
   * - M1.e, least space
     - 1.150 um, margin 0.930 um
     - 0.860 um between the head pads of two RB units, margin 0.640 um
     - 0.860 um between two head leads of the R1 and R2 row, margin 0.640 um
   * - M5.e, least space
     - none under 2.24 um
     - none under 2.24 um
     - 1.800 um on the bottom plates of the capacitor array, margin 1.560 um

The port order of each cell is the configuration's. The integrator_capacitor fault of the sign-off configuration applies tests/faults/integrator_capacitor.patch, which leaves the first unit of C1 out, and LVS then fails the biquad on C1's area (12400 um^2 against 12800 um^2). The trim_bits_swapped fault applies tests/faults/trim_bits_swapped.patch, which swaps T0 and T1 on the NMOS gates across the segments in lepsizer/layout/trim.py. LVS then fails the biquad and names n1, n2 and tap1 of both trims as wired differently.

tests/test_layout.py covers the failures without GDS, the six labels of the top cells opamp and bias from the stand-in netlists tests/cases/layout_opamp.spice and tests/cases/layout_bias.spice, the common centroid of the op-amp's pair, of each of the two bias core rows and of the bias mirror, a dummy unit at each end of every bias chain, and the bias refusals of an odd K, of a core that does not fold into rows of an even finger count and of a chain short of a dummy. For the trim it checks the nesting of the segments, and on a stand-in chain of 13 fixed units and segments of four, two and one units it checks that the row holds each unit once, that the segment units stand inside the row with their centroid within one slot of its middle, that F, tap5 and tap4 join neighbouring units, that either end of the chain gives the same row, and that a fixed part inside the chain is refused. It also checks finger widths rounded onto the grid and the refusal of one too far off it. tests/test_layout_biquad.py draws the biquad from the committed schematic and covers the interleaving patterns and their refusals, the thirteen labels and the placed cells (the bias, three op-amps and two trims, none with a label of its own), both capacitors' centroids within a tenth of a pitch of the array's centre in x and y, the ring of 36 dummies, the shared centroid of each of the two resistor rows, a dummy at each end of every row with equal orientation, the guard-ring rule and both kit-rule margins on the biquad, each resistor ring's Via1 to the four dummy straps, a biquad no larger than the one before the trim, the trims' Metal4 straps (two for each code bit, and one for each of n1, m1, n2 and m2, over its own op-amp), and the refusals of a lead outside its ring, a capacitor ring short of a dummy, a resistor row short of a dummy and unequal capacitors. On the trim cell from the same netlist it checks the twelve labels, the row of equal units at one height with a dummy at each end and the segment units inside it, the gates across the segments above every other row with short straps for F, tap5 and tap4, the guard-ring rule (63 NMOS and 66 PMOS) and both kit-rule margins, and the refusals of a dummy of another length and of a finger off the grid. tests/test_rules.py covers the guard-ring rule on small layouts that it draws: a closed ring, a gap of one grid step, rings of the wrong kind, a device outside any ring, the farther of two devices in both orders, and missing or garbled files. For LU.b it draws N+ whose far corner lies 19.9 um and 20.1 um from a tie, two areas at unequal distances in both orders, N+ in NWell, N+ without a tie, and a rectangle and a triangle between two tie strips, where the farthest point lies inside the area. For the wide-metal rules it draws each rule's case just inside and just past the space, lines at the width and runs at the length that do not count, two wide lines, and two spaces in both orders. It holds every limit equal to the kit's deck, and fails a missing, zero-byte, garbled or cell-less GDS, an empty cell and a cell name the file does not hold. On the generated op-amp the LU.b figure is checked against the Minkowski sum of the ties with a circle, which covers every N+ at the figure plus 20 nm and not at the figure less 20 nm, and the M1.e figure against the deck's check, which flags a space only when its limit is set 2 nm above the figure.
