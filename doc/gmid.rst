gm/ID tables
============

The op-amp and bias devices are sized with gm/ID tables of the 3.3 V
transistors ``sg13_hv_nmos`` and ``sg13_hv_pmos``. For a chosen channel length
and gm/ID the tables give the current density, intrinsic gain and transit
frequency, so a width follows from the bias current and a length from the gain
that a stage needs.

Contents
--------

``data/gmid/`` holds one CSV file per device and corner, named for example
``sg13_hv_nmos_tt_27c.csv`` or ``sg13_hv_pmos_ss_m40c.csv``. The corners are tt
at 27 °C, ss at −40 °C and 125 °C, and ff at 125 °C and −40 °C. Each file
starts with a comment line saying that it is generated, followed by the bias
description, the units and the column names.

============ ====== ==================================================
Column       Unit   Meaning
============ ====== ==================================================
``length``   m      drawn channel length L
``vds``      V      drain-source voltage
``vgs``      V      gate-source voltage
``id_w``     A/m    drain current per drawn width (1 A/m = 1 µA/µm)
``gm_id``    1/V    gm/ID
``gm_gds``   1      intrinsic gain gm/gds
``ft``       Hz     gm / (2π Cgg), Cgg including both overlaps
``cgg_w``    F/m    total gate capacitance per width
``vth``      V      threshold voltage reported by the model
``vdsat``    V      saturation voltage reported by the model
============ ====== ==================================================

PMOS voltages and currents are stored as magnitudes, so both devices read the
same way.

Generation
----------

``python3 -m lepsizer.gmid [--workers N]`` rewrites all ten files in about one
second, with three ngspice runs in parallel by default. Each run is one deck
per device and corner. It includes ``cornerMOShv.lib`` with the section of the
corner, sets the temperature, and holds fifteen transistors of W = 10 µm and
ng = 1, one for each pair of L in {0.5, 1, 2, 4, 8} µm and VDS in
{0.4, 0.8, 1.6} V. Source and bulk are grounded. A single DC sweep moves the
common gate from 0 to 2.0 V in 10 mV steps.

The kit's transistor is a subcircuit around a PSP 103 device, so the operating
point is read from the inner device, for example
``@n.xm0.nsg13_hv_nmos[gm]``, with a ``.save`` line for each vector. Without
``.save`` ngspice returns the last sweep point for every row. PSP reports cgg
without the overlap capacitances, so the tables add ``cgsol`` and ``cgdol``.
Points near VGS = 0 where leakage makes gm negative are dropped.

Lookup
------

``Table.load(device, corner="tt", temperature=None)`` reads one file and
checks it. ``table.lookup(length, gm_id, vds=0.8)`` returns VGS, ID/W, gm/gds,
fT, Cgg/W, VTH and VDSAT, and ``vgs``, ``id_w``, ``gain`` and ``ft`` return
one of them. Lookups use the part of each curve from the gm/ID peak towards
strong inversion, where gm/ID falls strictly with VGS. VGS is interpolated
linearly in gm/ID, then the other columns are interpolated in VGS, on a log
scale for ID/W, gm/gds, fT and Cgg/W. A length between grid values is
interpolated linearly in log L. VDS must be one of the three grid values, and
a length or gm/ID outside the table raises ``ValueError``.

Checks
------

``tests/test_gmid.py`` biases each device at L = 2 µm and gm/ID = 12 with the
VGS from the table and measures gm, gds and Cgg from AC source currents. ID/W,
gm/gds and fT agree with the table within 2 %, and the measured gm/ID within
1 %. The weak-inversion peak of gm/ID at tt is 28.4 /V for NMOS and 25.1 /V for
PMOS at L = 2 µm, which is 1/(n UT) with n near 1.4 and 1.5. At ss −40 °C the
NMOS peak rises to 37.3 /V.

Values at tt
------------

Read off at 27 °C, L = 2 µm and VDS = 0.8 V.

====== ====== ========== ======== ======== ==========
Device gm/ID  ID/W       gm/gds   fT       VGS
====== ====== ========== ======== ======== ==========
NMOS   10 /V  0.671 A/m  178      175 MHz  0.749 V
NMOS   15 /V  0.208 A/m  217      91 MHz   0.653 V
PMOS   10 /V  0.208 A/m  1400     54 MHz   0.802 V
PMOS   15 /V  0.064 A/m  2020     28 MHz   0.705 V
====== ====== ========== ======== ======== ==========

At L = 2 µm the PMOS model gives an intrinsic gain seven to nine times that of
the NMOS at the same gm/ID. The AC check above confirms that this is what the
model computes, but a stage whose gain rests on it deserves a second look
before sign-off.
