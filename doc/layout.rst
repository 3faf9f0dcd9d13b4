Op-amp layout
=============

``python3 -m lepsizer.layout opamp build/netlist/opamp.spice build/gds/opamp.gds`` writes the layout of the op-amp from its xschem netlist. Sizes, finger counts and connections are read from the netlist each time, so a new sizing needs no change to the generator. On any error (kit missing, netlist missing or unreadable, a model the generator does not know) it exits with status 1, names the cause and writes no GDS.

Floorplan
---------

The transistors sit in rows, one multi-finger PCell each. The generator forms the rows from the connections. Two devices that share a source that is no rail are a differential pair and share a row. Devices with a rail source and one gate net are a mirror and share a row. Devices in one row have equal kind, length and finger width. Fingers are laid out in units of two around one drain, with the sources shared between units, and the units are mirrored about the middle of the row, so that the two halves of the pair (XM1 and XM2) have one centroid. The mirror load (XM3 and XM4) and the bias mirror (XM7, XM5, XM8) are interdigitated the same way. A device with an odd finger count takes a single finger at one end of its row. A row much longer than the pair's is folded into equal rows, each holding the same share of every device; the bias mirror is folded in four.

Each row has a one-finger dummy at each end, on its own Activ. Its gate, drain and source are tied by Metal1 to the tap ring of the region, so LVS drops it.

The NMOS rows stand inside a ptap1 ring on VSS, the bias rows below and the pair above. The PMOS rows stand inside an ntap1 ring on VDD, the mirror load nearest the pair and XM6 above it. The ntap1 ring is 1 um wide, as NBL.a asks of its nBuLay. One NWell covers the PMOS region and one ThickGateOx covers both regions.

Right of the rings runs a channel of vertical Metal3 trunks, one for each net that joins two places and one for each port. Each row brings every source, drain and gate net out on its own horizontal Metal2 strap: source and drain straps run over the Activ with a Via1 on each column of their net, gate straps run above and below the row over a poly bar that joins the gates of one net. The straps of a rail also take a Via1 where they cross the tap ring. The nulling resistor and the Miller capacitor sit right of the channel and reach it on free Metal2 tracks; the capacitor's bottom plate through a Metal5 tongue and a stack down to Metal2, its top plate through a TopMetal1 tongue and a stack from TopMetal1 down to Metal2.

.. list-table:: Ports, labelled on the top end of their Metal3 trunks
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

Each port is a text on Metal3.text and a shape on Metal3.pin; no other label is placed in the top cell.

What laygo2 does
----------------

lepsizer/layout/tech.py gives laygo2 its SG13G2 technology. Every template of a kit PCell (nmosHV, pmosHV, ptap1, ntap1, rppd, cmim, via_stack) takes its outline and pins from the PCell itself, evaluated once per parameter set in a scratch layout. The placement grid is the manufacturing grid. The channel grid has Metal2 tracks at M2.a + M2.b and Metal3 tracks at the width of a one-cut Via2 stack plus M3.b, with a Via2 stack at each crossing. Each row gets a column grid at its own contacted pitch, whose crossings with the Metal2 tracks hold a Via1 stack, or a contact and Via1 stack on the gate poly. Rule values come from the kit's DRC deck (sg13g2_tech_default.json) and layer numbers from its layer properties file.

opamp.py places every PCell on the placement grid, drops the Via1 and Via2 stacks through the column and channel grids, routes the trunks on the channel grid and keeps the straps, poly bars and ring joints as laygo2 rectangles. The laygo2 design is the only description of the cell until it is written out.

What klayout.db draws, and why
------------------------------

laygo2 cannot evaluate a PCell, so draw.py turns each laygo2 instance into a variant of the kit's own PCell from the SG13_dev library, with the parameters that the template was measured with. Rectangles and pins are written as boxes and texts on the kit's layers.

Neighbouring PCells each draw their own NWell, pSD and ThickGateOx, and the gaps between them would break the spacing and notch rules. klayout.db therefore adds one NWell over the ntap1 ring, enclosing it by NW.e1, one ThickGateOx over both regions, and one pSD over each PMOS row with its dummies. It also writes the GDS without PCell context, names the subcells opamp_PCELL_N, and writes to a temporary name that is renamed only when the whole cell is written.

Kit traps that the generator guards
-----------------------------------

- A finger under 0.3 um is refused, and every finger width must be a multiple of 10 nm, since the PCell leaves such fingers without contacts.
- An rppd with an even b and ps of 0.4 um or more is refused; the PCell draws it broken. A bent rppd is drawn with the netlist's l, which is the PCell's own.
- The cap_cmim top plate is the first terminal, as LVS expects.
- Ring pieces abut, and the length of a side piece is a whole number of contact pitches plus 20 nm, so that its end contacts keep Cnt.b from those of the crosspieces.

Sign-off
--------

``signoff run signoff/biquad.toml --only drc,lvs,pex`` on the layout of the current xschem netlist gives:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation
   * - lvs
     - 10 devices and 6 ports match, port order as the configuration's
   * - pex
     - 405 fF of wiring capacitance
   * - size
     - 117.87 um x 57.34 um, 6758.7 um^2

tests/test_layout.py covers the failures without GDS, the six labels of the top cell opamp from the stand-in netlist tests/cases/layout_opamp.spice, and the common centroid of the pair.
