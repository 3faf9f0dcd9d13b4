Op-amp
======

The op-amp is a two-stage Miller amplifier built only from sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim. An NMOS input pair (XM1, XM2) with a PMOS mirror load (XM3, XM4) drives a PMOS common-source second stage (XM6) with an NMOS current sink (XM8). The Miller capacitor XC1 runs from the first-stage output out1 through the rppd nulling resistor XR1 to OUT, with its top plate on the resistor side and its bottom plate on OUT. One 5 uA current into IBIAS biases everything: XM7 is the diode, XM5 copies it twice into the tail and XM8 copies it five times into the second stage. INP is the non-inverting input. The schematic is xschem/opamp.sch.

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
   * - INP
     - input
     - non-inverting input
   * - INN
     - input
     - inverting input
   * - OUT
     - output
     - second-stage output
   * - IBIAS
     - input
     - 5 uA bias current, sunk by the diode XM7

Design targets
--------------

The specification asks for 60 dB of open-loop gain at every corner. The biquad's centre-gain budget needs more. Finite gain moves the centre gain by about -2Q/K, and the budget leaves 0.25% of the 1% window to it, so ``lepsizer.size.gain_target_db`` solves the biquad model (doc/model.rst) for the gain at which that term reaches -0.25%. The result is 72.0 dB, and we design for it at every corner with the 160 kOhm load that the heaviest-loaded op-amp of the biquad sees. The other targets are a GBW of 8 MHz at tt, 60 degrees of phase margin with 160 kOhm and 2 pF, a 3-sigma input offset under 4 mV (the specification allows 5 mV), and 40 uA per op-amp.

Hand calculation
----------------

``lepsizer size`` carries out the steps below from the gm/ID tables in data/gmid/ and the kit's mismatch, rppd and cap_cmim parameters, which it reads from the model files. The numbers quoted are its output at tt.

**Input pair.** The kit gives sg13_hv_nmos a threshold mismatch of 7 mV um per device. We give the pair 0.95 mV of input-referred sigma, so each device needs W L = 2 (7 / 0.95)^2 = 109 um^2. At L = 2 um this is 54 um, rounded up to 60 um in twelve 5 um fingers. At 5 uA the pair runs at ID/W = 0.083 A/m, where the table gives gm/ID = 19.6 and gm1 = 98 uS.

**Miller capacitor.** We aim the GBW 12% above the target, at 8.96 MHz, so Cc = gm1 / (2 pi 8.96 MHz) = 1.74 pF. A square cap_cmim at 1.5 fF/um^2 rounds up to 35 um x 35 um, 1.84 pF, which gives a GBW of 8.50 MHz.

**Second stage.** Before the nulling zero helps, the second pole gm6 / (2 pi (CL + C1)) is placed at 2.5 times the GBW. C1, the first-stage output node, is mostly the gate of XM6, so the width and the pole are iterated together. At L = 1 um this ends at gm6 = 351 uS for 25 uA (gm/ID = 14), W6 = 150 um in thirty 5 um fingers and C1 = 435 fF, with the second pole at 23 MHz. L is short here because the 160 kOhm load, not the device, sets the output resistance.

**Mirror load.** XM3 and XM4 are 2 um long, twice the length of XM6, and their diode takes the VGS of XM6, 0.709 V, so that out1 sits at the gate voltage XM6 needs and the systematic offset is nil. At L = 2 um the table gives that VGS at gm/ID = 14.8, and 5 uA then needs 74 um, rounded up to 80 um in sixteen 5 um fingers, which leaves the diode 5 mV under the VGS of XM6. The length comes from the Monte Carlo study.

**Nulling resistor.** Rz = (1 + (CL + C1) / Cc) / gm6 = 6.6 kOhm puts the zero in the left half-plane on the second pole. A 0.5 um rppd rounded up to 13 um gives 6.7 kOhm with its heads, which moves the zero to 22 MHz. The pole of Rz with C1 lies at 54 MHz.

**Current sinks.** XM7, XM5 and XM8 are 4 um long and run in strong inversion (gm/ID about 8) for matching and a low output conductance. XM7 is 8 um wide in four 2 um fingers, XM5 two and XM8 five times that.

**Gain.** The first stage gives gm1 / (gds2 + gds4) = 98 uS / (0.29 uS + 0.04 uS) = 298, and the second gm6 (ro6 || ro8 || 160 kOhm) = 351 uS x 144 kOhm = 50.5, so the DC gain is 83.5 dB. The same sum with each corner's table gives 81.7 dB at ss 125 C, the lowest of the five.

**Phase margin.** With the GBW at 8.50 MHz, the second pole at 23 MHz, the nulling zero at 22 MHz and the Rz C1 pole at 54 MHz, 90 - atan(8.50 / 23) + atan(8.50 / 22) - atan(8.50 / 54) gives 82 degrees.

**Offset.** The load adds its own threshold mismatch, 4.5 mV um per device for sg13_hv_pmos, scaled by gm3 / gm1 = 0.77. That is 0.39 mV beside the pair's 0.90 mV, 0.98 mV in all, so the 3-sigma offset is 2.9 mV.

**Supply current.** IBIAS, the tail and the second stage draw 5, 10 and 25 uA, 40 uA in all.

Prediction against ngspice
--------------------------

``lepsizer compare`` netlists the schematic and runs benches/opamp_ac.sp and benches/opamp_dc.sp at tt, and opamp_dc.sp over 30 mismatch draws (seeds 1 to 30). An operating point that ngspice reaches by gmin stepping, source stepping or the transient fallback counts, as in sign-off. tests/test_size.py repeats the comparison with 40 draws and fails when gain differs by more than 2 dB, GBW by more than 15%, offset sigma by more than 35% or supply current by more than 5%, or when the phase margin falls under 60 degrees. The table comes from ``lepsizer compare opamp`` run in a clean clone of 09ad02c after .ci/run (Sign-off results).

.. list-table:: Predicted and simulated at tt, from ``lepsizer compare``
   :header-rows: 1

   * - Figure
     - Predicted
     - ngspice
   * - DC gain (dB)
     - 83.5
     - 82.5
   * - GBW (MHz)
     - 8.50
     - 7.96
   * - Phase margin (degrees)
     - 82
     - 69
   * - Offset sigma (mV)
     - 0.98
     - 0.96
   * - Supply current (uA)
     - 40
     - 40.5

The gm/ID tables are taken at VDS of 0.8 V and 1.6 V only, which is the main source of the 1 dB gain error. The supply current includes the 5 uA that the bench feeds into IBIAS.

The hand calculation leaves out the pole of the mirror's gate node, gm3 over the gate capacitance of XM3 and XM4, with its zero at twice its frequency. From the tables the 2 um load puts 0.86 pF there, five times as much as the 1 um load did, which brings that pole from 64 MHz down to 14 MHz, near the GBW. With this doublet added, the pole-zero sum of the hand calculation gives a phase margin within half a degree of ngspice's and a GBW of 7.7 MHz.

Sign-off results
----------------

The layout (doc/layout.rst) is 118 um x 61 um. It passes DRC and LVS, and sign-off simulates the RC extraction of it with 464 fF of wiring capacitance. The figures below are from ``signoff run signoff/biquad.toml`` in .ci/run on a clean clone of 09ad02c with an empty HOME on 8 cores. Gain, GBW and phase margin come from benches/opamp_ac.sp (160 kOhm and 2 pF), and only the gain is a row of the specification.

.. list-table:: Extracted op-amp over the corners
   :header-rows: 1

   * - Corner
     - DC gain (dB)
     - GBW (MHz)
     - Phase margin (degrees)
   * - tt
     - 82.4
     - 7.86
     - 67.4
   * - ss_cold
     - 83.4
     - 8.99
     - 77.2
   * - ff_hot
     - 80.5
     - 6.64
     - 57.4
   * - ss_hot_fast_rc
     - 80.4
     - 6.40
     - 57.3
   * - ff_cold_slow_rc
     - 83.6
     - 9.52
     - 77.5

The lowest gain, 80.4 dB at ss_hot_fast_rc, clears both the specification's 60 dB and the 72 dB design target. The GBW misses its 8 MHz target at tt by 2%, and the phase margin misses 60 degrees at the two hot corners. Both follow from the doublet of the mirror load (Prediction against ngspice), and neither is a row of the specification. Over the 30 mismatch samples of benches/opamp_dc.sp at tt the offset has a mean of 0.01 mV and a sigma of 0.91 mV, so mean plus and minus 3 sigma spans -2.73 mV to 2.75 mV against the specification's 5 mV. The supply current at tt is 40.4 uA, the 5 uA IBIAS included.
