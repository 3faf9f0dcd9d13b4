Bias
====

The bias cell holds a constant-gm (beta-multiplier) reference, a start-up circuit, a PMOS mirror tree with one output for each op-amp, and the VCM divider. The NMOS unit device XM1 is a diode, and its partner XM2 is K = 4 times as wide, shares its gate and has the resistor RB in its source. The PMOS diode XM4 carries the current of XM2, XM3 copies it into XM1, and XM5 to XM7 copy it to the outputs IB1 to IB3. Each output sources 5 uA into the bias diode XM7 of one op-amp. The schematic is xschem/bias.sch, and every size in it is written by ``lepsizer annotate`` from ``lepsizer size``.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - 3.3 V
   * - VSS
     - supply
     - ground and substrate
   * - IB1, IB2, IB3
     - output
     - 5 uA at tt into the IBIAS diode of op-amps 1 to 3
   * - VCM
     - output
     - VDD/2, signal ground of the integrators

.. list-table:: Devices
   :header-rows: 1

   * - Instance
     - Role
     - Size
   * - XM1
     - core unit device, diode
     - sg13_hv_nmos, 296 um / 8 um, 16 fingers
   * - XM2
     - core 4x device, RB in its source
     - sg13_hv_nmos, 1184 um / 8 um, 64 fingers
   * - XRB[1] to XRB[4]
     - RB, a chain of four units, with a dummy unit XRBD at each end
     - rppd 4 um x 34.9 um each, 9.12 kOhm in all
   * - XM3, XM4
     - core PMOS mirror, XM4 the diode
     - sg13_hv_pmos, 42 um / 16 um, 4 fingers
   * - XM5, XM6, XM7
     - output copies
     - as XM4
   * - XM8
     - start-up pull-up, gate on VCM
     - sg13_hv_pmos, 1 um / 50 um
   * - XM9
     - start-up sense, gate on the core gate nb
     - sg13_hv_nmos, 20 um / 1 um, 2 fingers
   * - XM10
     - start-up kick, pulls the PMOS gate pb down
     - sg13_hv_nmos, 1 um / 1 um
   * - XRT, XRL
     - VCM divider, two chains of eight units, with dummies XRD
     - rppd 0.5 um x 122.8 um each, 500 kOhm a chain
   * - XC1
     - VCM decoupling, top plate on VCM
     - cap_cmim 40 um x 40 um, 2.4 pF

Sizing
------

``lepsizer size`` sizes the cell after the op-amp, from the gm/ID tables in data/gmid/ and the kit's mismatch and rppd parameters. The numbers below are its output at tt.

**Unit device.** XM1 runs at the gm/ID of the op-amp's input pair, 19.6, so that the pair's gm follows 1/RB. At L = 8 um the table gives W = 290 um for 5 uA, rounded to sixteen fingers of 18.5 um (296 um). A finger under 20 um lets the ties above and below a row keep every point of the device within LU.b's 20 um (doc/layout.rst). Eight fingers of 37 um, as first sized, left a point of XM2 29.1 um from the nearest tie. XM2 runs at a quarter of that current density, where the table gives gm/ID = 25.0.

**RB.** The loop sets VGS1 = VGS2 + I RB, with the source of XM2 above the substrate. For a small source voltage the body effect raises VGS2 by (n - 1) I RB, so VGS1 - VGS2 = n I RB, with n = 1 / (VT (gm/ID)max) from the weak-inversion limit of the table. At tt VGS1 - VGS2 = 567 mV - 504 mV = 63 mV and n = 1.37, so I RB = 46 mV and RB = 9.12 kOhm with the heads of its four 4 um wide units. Without the body effect the same tables would put I RB at 63 mV and the current 27% too low.

**Mirror.** The PMOS devices run at gm/ID = 5 in strong inversion and are 16 um long. The tables stop at 8 um, so the sizing takes the table's width at 8 um and the same gm/ID, 20.0 um, times L / 8 um, since in strong inversion W/L at a fixed gm/ID and current does not depend on L. That is 40.1 um, rounded up to 42 um in four fingers, two units of two, so that the layout can place all five around one centroid. The pull-up's current below is scaled in 1/L the same way.

In strong inversion the current mismatch of a mirror device at a fixed current depends on L alone, not on gm/ID, so only a longer mirror reduces it. With 8 um mirrors the three mirror terms of the branch sigma came to 0.43% at mirror gm/ID 4 and 5 and 0.40% at gm/ID 8 with 60 um wide devices, against 0.21% at gm/ID 5 with 16 um, in a one-off run of the sizing in the clean clone of 09ad02c (Sign-off results), which is not kept in the repository. The Monte Carlo study put the 95% bound of branch sigma/mean at up to 0.96% at the cold corners with 8 um.

**Matching.** ``lepsizer size`` simulates the sized core at tt with a 0 V source in series with each gate, steps each by 1 mV, and steps RB by 1%. The branch sigma is the sum of squares of each sensitivity times the device's threshold sigma (7 mV um for sg13_hv_nmos, 4.5 mV um for sg13_hv_pmos) and RB's own sigma from the sheet, width and length terms of the kit's rppd model.

.. list-table:: Simulated sensitivities and their share of the branch sigma
   :header-rows: 1

   * - Device
     - Sensitivity
     - Device sigma
     - Share of the branch sigma (%)
   * - XM1
     - 1.93 %/mV
     - 0.144 mV
     - 0.278
   * - XM2
     - 1.93 %/mV
     - 0.072 mV
     - 0.139
   * - XM3
     - 0.50 %/mV
     - 0.174 mV
     - 0.086
   * - XM4
     - 0.99 %/mV
     - 0.174 mV
     - 0.173
   * - XM5
     - 0.50 %/mV
     - 0.174 mV
     - 0.087
   * - RB
     - 1.20 % per %
     - 0.067 %
     - 0.080

The sum is 0.38%, within the budget of 0.45%. The Monte Carlo study found the branch sigma at the cold corners about 1.5 times the prediction at tt, and this budget keeps the 95% bound there under the specification's 1%. XM4 counts twice, once in the core loop and once against the output copy.

**Start-up.** XM8 pulls the node st up with its gate on VCM, so it only conducts once VDD/2 exceeds its threshold, and its 1/50 aspect keeps its current at 0.26 uA (the table at L = 8 um, scaled in 1/L). While the core is off, st rises and XM10 pulls pb down, which turns on XM3 and XM4 and pushes current into the core. Once the core runs, XM9 sinks several times the pull-up current, st falls to a few millivolts and XM10 is off.

**Divider.** Two chains of eight 62.5 kOhm units give 500 kOhm each and 3.3 uA, and XC1 puts the divider's pole at 265 kHz.

Inversion level
---------------

The core is a choice between matching and tracking. ``lepsizer size`` sizes a core for each gm/ID of XM1 (5, 10, 15 and the pair's 19.6), each core length (4 um and 8 um, the longest table length) and each mirror length (4 um, 8 um and 16 um), simulates the sensitivities of each, and predicts from the tables the spread of gm RB of the op-amp's input pair over the five corners. Of the cores within the budget it takes the one with the least predicted spread, and of equal spreads the one with the least gate area.

.. list-table:: The inversion-level study of ``lepsizer size``, L of 8 um for the core
   :header-rows: 1

   * - gm/ID of XM1
     - Gate area, 8 um mirror (um^2)
     - Branch sigma, 8 um mirror (%)
     - Gate area, 16 um mirror (um^2)
     - Branch sigma, 16 um mirror (%)
     - Predicted gm RB spread (%)
   * - 5
     - 1200
     - 0.95
     - 3680
     - 0.83
     - 10.0
   * - 10
     - 2480
     - 0.78
     - 4960
     - 0.66
     - 11.9
   * - 15
     - 5360
     - 0.65
     - 7840
     - 0.51
     - 11.4
   * - 19.6
     - 12720
     - 0.53
     - 15200
     - 0.38
     - 10.3

A core in strong inversion has a larger I RB and so a smaller sensitivity per millivolt, but at a fixed length its W/L, and with it its area, shrinks with gm/ID, so only the pair's level with the 16 um mirror meets the budget, and it is chosen. With 4 um core lengths no level meets the budget.

The predicted spreads hardly separate the levels, and the simulation does not bear them out. The chosen core gives 8.3% of wt RB Cc over the corners in ngspice (below), and the strong-inversion core of the first row, with XM1 8 um / 8 um and RB 27 kOhm, gives 2.8% with benches/bias_gbw.sp and 0.85% of branch sigma over 29 of 30 mismatch samples (seed 17 needed gmin stepping, which our runner then refused). Those two figures come from a one-off run of that netlist, which is not kept in the repository. The sizing's own runs now accept an operating point that ngspice reached by gmin stepping, source stepping or the transient fallback, as sign-off does. A strong-inversion core of L = 16 um or more would likely meet both aims, but the tables stop at 8 um, and a table generation with 16 um failed on a gds that is not positive for sg13_hv_nmos at ff and -40 C.

Prediction against ngspice
--------------------------

``lepsizer compare bias`` sizes the cell, netlists xschem/bias.sch and xschem/opamp.sch, and runs benches/bias_dc.sp and benches/bias_gbw.sp at each corner and bias_dc.sp over mismatch seeds 1 to 30 at tt, on the schematic. tests/test_bias.py repeats it and fails when a branch current at tt or at either 125 C corner differs from the prediction by more than 10%, when the branch sigma differs by more than 35%, when the spread differs by more than a factor of 2, or when the lowest or highest corner of the spread differs. The figures of this section come from ``lepsizer compare bias`` run in a clean clone of 09ad02c after .ci/run (Sign-off results).

.. list-table:: Branch current and wt RB Cc, predicted and simulated, from ``lepsizer compare bias``
   :header-rows: 1

   * - Corner
     - Branch predicted (uA)
     - Branch ngspice (uA)
     - gm RB predicted
     - wt RB Cc ngspice
   * - tt
     - 5.00
     - 5.17
     - 0.894
     - 0.923
   * - ss_cold
     - 3.74
     - 3.82
     - 0.909
     - 0.924
   * - ff_hot
     - 6.97
     - 7.37
     - 0.851
     - 0.907
   * - ss_hot_fast_rc
     - 7.09
     - 7.47
     - 0.836
     - 0.879
   * - ff_cold_slow_rc
     - 3.67
     - 3.77
     - 0.927
     - 0.955

The branch sigma is 0.38% predicted against 0.36% in the 30 samples (the largest of the three branches). The spread of wt RB Cc, its largest less its smallest over its mean, is 10.3% predicted and 8.3% simulated, within the 10% design target. Both take RB with the separate temperature coefficient of the rppd heads. The prediction leaves out the channel-length modulation of the PMOS copies, whose output sits 1.3 V lower than the diode's drain, and that is most of its 2% to 6% shortfall.

Here wt is the open-loop gain at 100 kHz times 100 kHz, the dominant-pole asymptote that the integrators see near f0. The unity-gain frequency itself lies 3% to 11% below wt / 2 pi, pulled down by the doublet of the op-amp's mirror load (Op-amp, Prediction against ngspice), and gives a spread of 27%. RB and Cc are taken at each corner's res and cap corner and temperature.

.. list-table:: Op-amp GBW at 160 kOhm and 2 pF, ideal 5 uA (doc/opamp.rst, extracted) and biased from this cell (schematic, ``lepsizer compare bias``)
   :header-rows: 1

   * - Corner
     - Unity gain, ideal 5 uA (MHz)
     - Unity gain, biased (MHz)
     - wt / 2 pi, biased (MHz)
   * - tt
     - 7.86
     - 8.20
     - 8.77
   * - ss_cold
     - 8.99
     - 7.10
     - 7.33
   * - ff_hot
     - 6.64
     - 9.28
     - 10.43
   * - ss_hot_fast_rc
     - 6.40
     - 9.01
     - 10.10
   * - ff_cold_slow_rc
     - 9.52
     - 7.36
     - 7.57

With a fixed bias the GBW falls when hot and rises when cold. From this cell the current rises with temperature, roughly as T over RB, and the GBW follows 1/(RB Cc) instead.

The same run gives the start-up circuit's running current as 0.21 uA to 0.36 uA over the corners, the cell's own supply current as up to 41.2 uA at ss_hot_fast_rc, and VCM within 1 mV of 1.65 V at every corner. benches/bias_dc.sp finds the start-up current without a device probe, which the extracted netlist does not allow. It repeats the operating point with VCM forced to VDD, which turns XM8 off, and subtracts the change of the upper divider half. tests/test_bias.py holds it within 5% of the drain current of XM8 on the schematic.

Start-up measurement
--------------------

The reference has two operating points, the running one and a zero-current one. benches/bias_tran.sp ramps VDD from 0 V in 10 us and divides the branch-1 current 200 us after the ramp by its operating-point value. The ramp is the deck's parameter ramp, which the crossings set to 1 us and 1 ms as well (doc/crossings.rst). That ratio proves nothing if the operating point itself is the zero-current state, because leakage over leakage is also close to 1. The bench therefore follows two rules:

- The denominator comes from an operating point with VDD at its DC value and a .nodeset on the core gates nb and pb at the sized design's values at tt (0.57 V and 2.27 V). tests/test_bias.py holds the deck's values within 50 mV of the sizing.
- The bench's post script, ``lepsizer.startup``, fails the run unless that running current lies within half to twice the branch current that build/sizing.json predicts for the corner. The zero-current state carries picoamperes, while body effect and table error move a working cell by a few percent. The 10% agreement of prediction and simulation is held by tests/test_bias.py at tt and at both 125 C corners instead.

With both rules, a start-up circuit that is too weak gives a ratio near 0 and fails the row, and a zero-current operating point fails the bench. At ff_hot junction leakage alone starts the core within 200 us, so the startup_removed fault (tests/faults/startup_removed.patch) is caught at the other four corners only. On the schematic without the start-up circuit the ratio is 1e-6 at tt, 4e-6 at ff_cold_slow_rc, 4e-4 at ss_hot_fast_rc and 1.000 at ff_hot, in a one-off bias_tran run of the schematic netlist of the clean clone of 09ad02c (Sign-off results) with XM8, XM9 and XM10 taken out.

Sign-off results
----------------

The layout (doc/layout.rst) is 446.7 um x 126.9 um, 56667 um^2, and most of it is the two core rows. It passes DRC and LVS, and sign-off simulates its extraction with 2668 fF of wiring capacitance (parasitics "c", since the cell carries only DC currents and its wiring resistance is a few ohms beside RB). The figures below are from the ``signoff run signoff/biquad.toml`` of .ci/run on a clean clone of 09ad02c with an empty HOME on 8 cores. bias_dc runs the 30 mismatch samples at tt, with each output loaded by an op-amp's own bias diode, and bias_tran runs at every corner.

.. list-table:: Branch currents over 30 mismatch samples at tt, extracted
   :header-rows: 1

   * - Output
     - Mean (uA)
     - Sigma/mean (%)
     - Range (uA)
   * - IB1
     - 5.161
     - 0.45
     - 5.101 to 5.211
   * - IB2
     - 5.158
     - 0.44
     - 5.102 to 5.199
   * - IB3
     - 5.160
     - 0.44
     - 5.100 to 5.200

.. list-table:: Start-up after a 10 us ramp, extracted
   :header-rows: 1

   * - Corner
     - Running branch-1 current (uA)
     - Running over predicted
     - Start-up ratio
   * - tt
     - 5.168
     - 1.033
     - 1.000
   * - ss_cold
     - 3.821
     - 1.021
     - 1.000
   * - ff_hot
     - 7.371
     - 1.058
     - 1.000
   * - ss_hot_fast_rc
     - 7.474
     - 1.054
     - 1.000
   * - ff_cold_slow_rc
     - 3.770
     - 1.026
     - 1.000

All four bias rows are met, with the largest sigma/mean at 0.45% against the specification's 1%. At tt the start-up circuit draws 0.27 uA once the core runs, VCM sits at 1.650 V with 0.9 mV of sigma, and the cell draws 29.4 uA, the 15.5 uA of its three outputs included. The startup_removed fault is caught at tt, ss_cold, ss_hot_fast_rc and ff_cold_slow_rc, where the ratio falls to 8e-4 or less.
