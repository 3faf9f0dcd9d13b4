f0 trim
=======

Untrimmed, f0 follows 1/(R C) of rppd and cap_cmim, and in the model it lies from -16.56% to +20.76% of 10 kHz over the five corners. The trim of the second release takes out the process part at one temperature, through a 7-bit code T0 to T6 on R8 and R9. It is in xschem/biquad.sch as two trim cells, one an integrator, is laid out as Layout describes, and is signed off after extraction, with its figures in Biquad, Results after extraction. This page holds its design and its proof on the schematic. Every figure on it comes from ``lepsizer size`` and ``lepsizer trim --codes --sweep --search`` on the schematic of the commit that put the trim into the biquad, unless the text names another run.

Circuit
-------

R8 and R9 are each a fixed chain of 13 rppd units and seven segments towards the virtual ground, the largest next to the fixed part. Segment k holds 2^(k-4) units of the fixed part's unit for k of 4 and up, and one shorter unit below. A transmission gate lies across each segment, an sg13_hv_nmos driven by Tk and an sg13_hv_pmos driven by its complement, both 0.45 um long with the PMOS twice as wide. Each transistor of a gate is split into fingers of at most 5 um, ng = ceil(W / 5 um), in the schematic and in the gate bench alike. One inverter a bit, a 0.5 um NMOS and a 1 um PMOS, makes the complement inside each trim cell. Tk at VDD closes the gate and shorts segment k, so f0 rises with the code, and the same code drives both integrators.

Every gate is sized for an on-resistance at tt of 3% of its own segment. A closed segment then leaves the same share behind at every bit, so R8 falls by equal steps from code to code, and the steps stay equal at any corner, since every gate's resistance moves by nearly the same factor there. The gates follow the segments' binary weights, the widest on T0 and the narrowest on T6. The widest gates therefore sit next to the virtual ground, where a capacitance along R8 moves the centre gain least, and the narrowest 0.65 of the way along R8, where it would move it most (finding 13 of the design review).

The body-capacitance term of R8 grows with the square of its active length, so trimming R8 alone would move the centre gain by about half a point at the extreme corners (finding 12). Each closed gate's capacitance moves it too. The lead therefore follows the code. Rz1 and Rz2 keep their place between the virtual ground and C's top plate, and beside each stands one branch a bit, a 0.5 um rppd in series with a transmission gate on the virtual-ground side. A closed branch lowers the lead. The gates sit at the virtual ground, where the signal is a few millivolts, and each is 2% of its branch, so the spread of their resistance over the corners moves the lead by a few ohms. A gate in series with a segment of Rz would add its own resistance to Rz instead, whose spread over the corners alone would take most of the 0.1 point allowed.

.. list-table:: Segments of R8 and R9 and their gates, from ``lepsizer size``, with the gates' figures at tt
   :header-rows: 1

   * - Bit
     - Units
     - Unit length (um)
     - R at tt (kOhm)
     - Gate Wn (um)
     - Fingers, N and P
     - Ron (Ohm)
     - Con (fF)
     - Coff (fF)
   * - fixed
     - 13
     - 97.26
     - 643.9
     -
     -
     -
     -
     -
   * - 0
     - 1
     - 5.82
     - 3.10
     - 29.75
     - 6, 12
     - 94
     - 249.9
     - 28.9
   * - 1
     - 1
     - 11.92
     - 6.19
     - 14.87
     - 3, 6
     - 189
     - 126.7
     - 15.3
   * - 2
     - 1
     - 24.11
     - 12.38
     - 7.44
     - 2, 3
     - 370
     - 64.5
     - 8.1
   * - 3
     - 1
     - 48.49
     - 24.76
     - 3.72
     - 1, 2
     - 738
     - 33.5
     - 4.4
   * - 4
     - 1
     - 97.26
     - 49.53
     - 1.86
     - 1, 1
     - 1467
     - 17.2
     - 2.7
   * - 5
     - 2
     - 97.26
     - 99.06
     - 0.93
     - 1, 1
     - 3015
     - 8.6
     - 1.4
   * - 6
     - 4
     - 97.26
     - 198.12
     - 0.46
     - 1, 1
     - 6204
     - 4.3
     - 0.7

Every rppd of R8, R9 and the branches is 0.5 um wide. Con is the capacitance of both terminals of a closed gate to AC ground, and Coff that of one terminal of an open gate. Rz1 and Rz2 are 2 um x 23.08 um, 3.018 kOhm.

.. list-table:: Lead branches beside Rz1 and Rz2
   :header-rows: 1

   * - Bit
     - Length (um)
     - R at tt (kOhm)
     - Gate Wn (um)
     - Fingers, N and P
     - Ron (Ohm)
   * - 0
     - 259.42
     - 131.88
     - 1.03
     - 1, 1
     - 2712
   * - 1
     - 215.63
     - 109.64
     - 1.23
     - 1, 1
     - 2255
   * - 2
     - 182.59
     - 92.86
     - 1.46
     - 1, 1
     - 1886
   * - 3
     - 99.37
     - 50.60
     - 2.67
     - 1, 2
     - 1002
   * - 4
     - 53.70
     - 27.41
     - 4.94
     - 1, 2
     - 568
   * - 5
     - 34.16
     - 17.49
     - 7.74
     - 2, 4
     - 356
   * - 6
     - 28.73
     - 14.73
     - 9.19
     - 2, 4
     - 304

The lower bits' branches are far from binary, because the capacitance of their wide segment gates moves the centre gain more than their share of R8 does.

The trim cell
~~~~~~~~~~~~~

The trim of one integrator is the cell trim, xschem/trim.sch. ``python -m lepsizer.schematic build/sizing.json xschem`` draws it from the sizing together with xschem/biquad.sch. The biquad holds it twice, as xT1 for R8 and Rz1 and as xT2 for R9 and Rz2, and carries the code pins T0 to T6 after its own ports.

.. list-table:: Ports of the trim cell
   :header-rows: 1

   * - Port
     - Direction
     - xT1
     - xT2
     - Function
   * - VDD
     - supply
     - VDD
     - VDD
     - 3.3 V
   * - VSS
     - supply
     - VSS
     - VSS
     - ground and substrate
   * - IN
     - input
     - HP
     - BP
     - driven end of R8 or R9
   * - VG
     - inout
     - n1
     - n2
     - the integrator's virtual ground
   * - CAP
     - inout
     - m1
     - m2
     - top plate of C1 or C2, beyond Rz
   * - T0 to T6
     - input
     - T0 to T6
     - T0 to T6
     - trim code, static, 0 V or VDD

Inside the cell, the fixed chain R[1:13] runs from IN to F, and the segments S6 to S0 run from F through tap5 to tap0 to VG, with the gates MN<bit> and MP<bit> across each. RZ runs from VG to CAP. Each branch is a gate, MZN<bit> and MZP<bit>, from VG to z<bit>, and RB<bit> from there to CAP. MIN<bit> and MIP<bit> are the inverters. RD[1:2] are two dummies of the fixed unit at the ends of the cell's resistor row, in place of the biquad's own dummies of R8 and Rz1. The segment nodes are called tap5 to tap0 because ngspice reads node names without case, so nodes named t0 to t5 would join the pins T0 to T5. The cell's first draft did exactly that, and test_cell_nets_differ_from_the_code_pins_in_any_case now guards against it.

The untrimmed benches biquad_ac, biquad_op, biquad_swing and biquad_psrr hold code 71, with T6, T2, T1 and T0 high. At this nominal code, NOMINAL_CODE in lepsizer/trim.py, R8 and R9 take their untrimmed value at tt.

Gates over the corners
~~~~~~~~~~~~~~~~~~~~~~

benches/trim_switch.sp measures one gate at VCM, its transistors in fingers as drawn. Ron comes from a 1 mV difference, and Con and Coff from the admittance at 10 kHz. ``python -m lepsizer.switch`` runs it for given widths at the five corners at 3.3 V, at tt and 3.0 V, and at ss and ff at 27 C, where the code is searched.

.. list-table:: Ron of the segment gates (Ohm)
   :header-rows: 1

   * - Bit
     - tt
     - ss_cold
     - ff_hot
     - ss_hot_fast_rc
     - ff_cold_slow_rc
     - tt, 3.0 V
     - ss, 27 C
     - ff, 27 C
   * - 0
     - 94
     - 89
     - 108
     - 147
     - 64
     - 115
     - 112
     - 81
   * - 1
     - 189
     - 178
     - 216
     - 294
     - 127
     - 230
     - 223
     - 161
   * - 2
     - 370
     - 336
     - 430
     - 584
     - 245
     - 448
     - 435
     - 317
   * - 3
     - 738
     - 672
     - 856
     - 1165
     - 489
     - 894
     - 869
     - 633
   * - 4
     - 1467
     - 1285
     - 1729
     - 2345
     - 956
     - 1766
     - 1719
     - 1264
   * - 5
     - 3015
     - 2676
     - 3510
     - 4789
     - 1969
     - 3641
     - 3550
     - 2588
   * - 6
     - 6204
     - 5639
     - 7076
     - 9736
     - 4079
     - 7524
     - 7360
     - 5295

Ron is largest at ss and 125 C, 1.56 to 1.60 times tt, and smallest at ff and -40 C, 0.65 to 0.68 times. Per um of Wn at tt, Con runs from 9.35 fF on the narrowest gate to 8.40 fF on the widest, and Coff from 1.50 fF to 0.97 fF, as the fingers of the wider gates share their drains and sources. Con and Coff move by 4.5% at most over the cases. The branch gates follow the same law as the segment gates, and Ron times Wn lies from 2.68 to 2.85 kOhm um at tt over every gate of the trim. In the run of commit 3cff0ee, with gates of one finger, Ron within 0.3 V of VCM, which the top segments see of the HP swing, lay from 8% below to 17% above its value at VCM at tt, and from 11% below to 27% above at 3.0 V.

Sizing
------

``lepsizer size`` sizes the trim after the passives (lepsizer/trim.py) and keeps it under "trim" in the biquad's entry of build/sizing.json.

1. **Fixed part.** The largest count of units for which the codes still span R8 from 0.80 to 1.25 of its tt value, 13 here. The unit is set so that R8 at tt lies at the geometric middle of the span, 49.53 kOhm.
2. **Segments and gates.** The segments as above, lengths on a 10 nm step, each gate's width from Ron times width of a 4 um gate at tt, so that Ron is 3% of the segment, and its fingers from its width. The sizing refuses a trim whose span falls short or whose step at tt exceeds 0.5%.
3. **Lead branches.** The Rz1 = Rz2 that holds the centre gain at the untrimmed tt figure is solved in the model at 47 codes from 4 to 123. The conductance of Rz with its closed branches is fitted to it by least squares, as Rz's own plus one branch conductance for every bit. build/sizing.json keeps the fit's codes with the Rz wanted and the Rz fitted at each.

The model (Biquad model, Circuit and element models) takes each segment with its closed gate in parallel, the capacitance at each segment's HP end (half of each neighbouring segment's body, half of Con of a closed gate and Coff of an open one), the branches' conductance in parallel with Rz, and their bodies and open gates on C's top plate.

``lepsizer trim`` reads the trim from build/netlist/biquad.spice, the netlist of xschem/biquad.sch. It checks that the biquad places the two trim cells on HP, n1 and m1 and on BP, n2 and m2, and holds the netlist's trim cell device by device, in nets, model, width and length, against the cell of the trim that ``lepsizer size`` sized. The op-amps' responses and the gates' figures come from build/sizing.json. It prints the tables above and the predictions below. ``--codes`` adds the model at every code at tt and the span and steps at every corner. ``--sweep`` runs benches/biquad_code.sp at every code and corner in ngspice and sets the model against it at eight codes at tt. ``--search`` runs benches/biquad_trim.sp at the five corners. All three run on that netlist directly.

Results
-------

.. list-table:: Every code at each corner, schematic, ngspice
   :header-rows: 1

   * - Corner
     - f0 at code 0 (%)
     - f0 at code 127 (%)
     - Steps (%)
     - Q
     - Centre gain (%)
   * - tt
     - -20.54
     - +25.64
     - 0.290 to 0.458
     - 4.9828 to 5.0001
     - -0.254 to +0.082
   * - ss_cold
     - -33.65
     - +5.24
     - 0.291 to 0.460
     - 4.9766 to 4.9929
     - -0.414 to -0.070
   * - ff_hot
     - -3.96
     - +51.20
     - 0.288 to 0.452
     - 4.9922 to 5.0108
     - -0.043 to +0.318
   * - ss_hot_fast_rc
     - -3.97
     - +50.03
     - 0.284 to 0.443
     - 4.9981 to 5.0148
     - +0.034 to +0.398
   * - ff_cold_slow_rc
     - -33.64
     - +5.66
     - 0.293 to 0.466
     - 4.9719 to 4.9896
     - -0.476 to -0.138

f0 rises with the code at every step of every corner, and every corner reaches 10 kHz with at least 3.96% of f0 to spare at the end of the code range. The model's span and steps agree with these at every corner to the digits shown.

.. list-table:: Model against ngspice at tt, schematic
   :header-rows: 1

   * - Code
     - f0 model (%)
     - f0 ngspice (%)
     - Q model
     - Q ngspice
     - Gain model (%)
     - Gain ngspice (%)
   * - 0
     - -20.543
     - -20.543
     - 4.9832
     - 4.9842
     - -0.277
     - -0.254
   * - 18
     - -16.171
     - -16.171
     - 4.9935
     - 4.9946
     - -0.063
     - -0.039
   * - 36
     - -11.297
     - -11.297
     - 4.9955
     - 4.9967
     - -0.017
     - +0.008
   * - 54
     - -5.813
     - -5.813
     - 4.9981
     - 4.9994
     - +0.039
     - +0.067
   * - 72
     - +0.365
     - +0.365
     - 4.9960
     - 4.9968
     - +0.003
     - +0.020
   * - 90
     - +7.443
     - +7.443
     - 4.9976
     - 4.9985
     - +0.042
     - +0.061
   * - 108
     - +15.583
     - +15.583
     - 4.9934
     - 4.9943
     - -0.037
     - -0.018
   * - 127
     - +25.645
     - +25.644
     - 4.9818
     - 4.9828
     - -0.265
     - -0.244

At these eight codes the model's f0 lies within 0.001 point, its Q within 0.03% and its centre gain within 0.03 point of ngspice.

.. list-table:: Predicted trim at each corner, model
   :header-rows: 1

   * - Corner
     - Code
     - f0 (%)
     - Q
     - Gain (%)
     - Code at 27 C
     - f0 at 27 C (%)
     - f0 held at the corner (%)
   * - tt
     - 71
     - -0.002
     - 4.9969
     - +0.021
     - 72
     - +0.365
     - +0.365
   * - ss_cold
     - 116
     - +0.157
     - 4.9840
     - -0.230
     - 120
     - +0.571
     - +1.948
   * - ff_hot
     - 14
     - +0.063
     - 5.0020
     - +0.114
     - 9
     - +0.629
     - -1.413
   * - ss_hot_fast_rc
     - 14
     - +0.006
     - 5.0051
     - +0.177
     - 9
     - +0.599
     - -1.450
   * - ff_cold_slow_rc
     - 115
     - +0.061
     - 4.9809
     - -0.295
     - 119
     - +0.597
     - +1.861

The code at 27 C is searched at the corner's process, resistor and capacitor corners, aimed at 0.5% above 10 kHz (finding 15), and held at the corner's temperature. The model takes the op-amps at the corner's own temperature for both, since their share of f0 is small. The held figure carries the rppd's drift over temperature and the closed gates' drift. In the model of commit 3cff0ee, with gates of one finger, the gates added 0.42 point at ss_cold and 0.30 point at ff_cold_slow_rc, where most of them are closed, and 0.03 point at the hot corners. A share of 1.5% would have taken about half of that off, at twice the gates' capacitance.

Finding 12
~~~~~~~~~~

Both remedies were simulated at the four extreme corners. The figures below come from ``lepsizer trim --emulate`` at commit 3cff0ee, on that commit's design-time netlist, the biquad with the trim put in place of R8, R9, Rz1 and Rz2, and stay as that run's record. The option was removed when the trim moved into the biquad. With the lead branches, the trimmed biquad ran at the corner's predicted code, beside a copy with no branch and Rz held at its value at the tt code, so that R8 and R9 were trimmed alone. The other remedy halves R8 and R9 and doubles C1 and C2 (64 units each) in the untrimmed netlist, sets Rz for the same lead at tt, and lengthens R8 and R9 until f0 returns to 10 kHz, with no gate at all. That one ran once from a script outside the project, for the page of commit 3cff0ee. Each figure is the centre gain's move from the untrimmed biquad at the same corner, in points.

.. list-table:: Centre gain moved by the trim, ngspice, as recorded at commit 3cff0ee
   :header-rows: 1

   * - Corner
     - Lead branches
     - R8 and R9 alone
     - Half R8, twice C
   * - ss_cold
     - -0.066
     - -0.579
     - -0.103
   * - ff_hot
     - -0.030
     - +0.328
     - +0.115
   * - ss_hot_fast_rc
     - -0.040
     - +0.320
     - +0.102
   * - ff_cold_slow_rc
     - -0.061
     - -0.619
     - -0.118

Only the lead branches keep the move within 0.1 point, so the design takes them. Halving R8 leaves a little more than a quarter of the move, past 0.1 point at every corner before any gate is added, and would double the capacitor array.

The search
~~~~~~~~~~

benches/biquad_trim.sp searches the code within one ngspice run, as sign-off runs it at each corner and mismatch sample. From T6 down it sets each bit in turn by altering the DC value of that bit's source, and runs a logarithmic AC sweep of 1.2% steps from 6.3 kHz to 16 kHz. f0 is where the imaginary part of BP crosses zero, interpolated between the points. The bench keeps the bit while f0 stays at or below the aim. It then takes the nearer of the code found and the one above it, a tie keeping the lower, as lepsizer.trim.search does. At that code a linear sweep of 10 Hz steps from 8 kHz to 12.5 kHz, where every trimmed and held centre lies, gives code, q, bp_gain_error_pct and f0_error_pct, measured as in biquad_ac. A second search at 27 C, aimed at 0.5% above 10 kHz, gives the code that is then held at the corner's temperature for f0_held_error_pct. The header's .temp line also sets the variable temp, which the bench reads first, and ``option temp`` moves every later analysis to another temperature. ``set temp`` would change nothing. The bench's first version set the bits through alterparam and a reset for every trial, with logarithmic steps of 0.23% for the trials and 5 Hz steps from 6 kHz to 16 kHz at the code. A reset reloads the netlist. With the sweeps above, alterparam and a reset for every trial took 31 s for mismatch sample 1 at tt and 54 s for the ss_cold corner on the extracted biquad of 2eefa79, on one core, against 20 s and 36 s with the sources altered in place, and both gave the same code and figures to the last digit printed, so the sample's mismatch holds through either.

.. list-table:: The search on the schematic with the bench's first sweeps, one run a corner, ngspice
   :header-rows: 1

   * - Corner
     - Code
     - f0 (%)
     - Q
     - Gain (%)
     - Held f0 (%)
   * - tt
     - 71
     - -0.002
     - 4.9976
     - +0.037
     - +0.365
   * - ss_cold
     - 116
     - +0.156
     - 4.9850
     - -0.210
     - +1.948
   * - ff_hot
     - 14
     - +0.064
     - 5.0030
     - +0.137
     - -1.413
   * - ss_hot_fast_rc
     - 14
     - +0.006
     - 5.0060
     - +0.200
     - -1.450
   * - ff_cold_slow_rc
     - 115
     - +0.061
     - 4.9818
     - -0.276
     - +1.861

This run came before the bench's sweeps were cut, and its five runs took 16 s with three at a time. The codes equal the model's predictions above, and the held f0 equals the model's at every corner to the digits shown.

Earlier checks ran on design-time netlists. In a one-off cross-check at commit 3cff0ee, the code and the held code at each corner equalled those that lepsizer.trim.search picks from separate single-code runs around them, at the corner's temperature and at 27 C, and the figures at the code equalled those runs'. With mismatch seed 7 at tt the search of that commit found code 71 at +0.178%, the figures of separate seed-7 runs, so the sample's mismatch held through every reset. Over mismatch seeds 1 to 30 at tt, one run at commit 51c2063 from a script outside the project, on that commit's design-time copy of the schematic, found codes 70 to 72, f0 from -0.184% to +0.178%, Q from 4.9888 to 5.0098 and the centre gain from -0.159% to +0.284%, within the trimmed rows of the specification, with f0 held from +0.349% to +0.684%.

Trimming a part
---------------

To trim a part, apply VDD and an input biased at mid-supply, and measure f0 at 27 C as the frequency at which BP is in antiphase with IN. Search the code as the bench does. Set the bits one at a time from T6 down, and keep each bit while f0 stays at or below the aim. Then take whichever of the code found and the one above it puts f0 nearer the aim. When the part is trimmed once at 27 C for use over temperature, aim 0.5% above 10 kHz, which centres the drift over temperature (finding 15). When it is trimmed at its operating temperature, aim at 10 kHz. The code is static, 0 V or VDD on T0 to T6, and each step up the code raises f0 by 0.28% to 0.47%.

Tests
-----

tests/test_trim.py holds the codes at both ends and just past them, the bits a code closes, the segments' span just inside and just past the target, a step limit just under the design's largest step, the gates' equal share, a span the segments cannot reach, the search's choice between unequal neighbouring steps in both orders with ties, the search at both ends of the range, and a missing, garbled or out-of-range figure in the search or in the bench's output, each of which fails. It holds the cell's nets apart from the code pins in any case, the nominal code as the one at which R8 takes its untrimmed value at tt, and that code on the four untrimmed benches. It fails a netlist without the trim cell, trim cells on swapped integrators, a trim entry missing a case and a sizing that cannot be read. On the committed schematic, netlisted by xschem, it reads the trim back from the netlist, holds the netlist's cell device by device against the one generated from that trim, and names a gate moved to another bit as the one device that differs. It runs the model against ngspice at the eight codes above, within 0.02 point in f0, 0.1% in Q and 0.1 point in centre gain, and the search bench at tt, which must find the predicted code within one. tests/test_schematic.py draws xschem/biquad.sch and xschem/trim.sch again from the sizing and the trim read back from the committed netlist, and holds the new netlist device by device against the committed one. tests/test_switch.py runs the gate bench against a hand estimate of Ron, holds Ron falling with the width in both orders, and fails garbled figures and widths.
