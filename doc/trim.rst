f0 trim
=======

Untrimmed, f0 follows 1/(R C) of rppd and cap_cmim and lies from -16.9% to +20.2% of 10 kHz after extraction. The trim of the second release takes out the process part at one temperature, through a 7-bit code T0 to T6 on R8 and R9. This page holds its first part: the trim designed, sized and modelled, and proven on a design-time copy of the schematic at every code and corner. The trim is not in xschem/biquad.sch, the layout or the sign-off yet, and the seven trimmed rows stay on signoff/pending until the second part puts it there.

Circuit
-------

R8 and R9 are each a fixed chain of 13 rppd units and seven segments towards the virtual ground, the largest next to the fixed part. Segment k holds 2^(k-4) units of the fixed part's unit for k of 4 and up, and one shorter unit below. A transmission gate lies across each segment, an sg13_hv_nmos driven by Tk and an sg13_hv_pmos driven by its complement, both 0.45 um long with the PMOS twice as wide. One inverter a bit makes the complement inside the cell. Tk at VDD closes the gate and shorts segment k, so f0 rises with the code, and the same code drives both integrators.

Every gate's on-resistance at tt is 3% of its own segment. A closed segment then leaves the same share behind at every bit, so R8 falls by equal steps from code to code, and the steps stay equal at any corner, since every gate's resistance moves by the same factor there. The gates follow the segments' binary weights, from 29.9 um for T0 down to 0.47 um for T6. The widest gates therefore sit next to the virtual ground, where a capacitance along R8 moves the centre gain least, and the narrowest 0.65 of the way along R8, where it would move it most (finding 13 of the design review).

The body-capacitance term of R8 grows with the square of its active length, so trimming R8 alone would move the centre gain by about half a point at the extreme corners (finding 12). Each closed gate's capacitance moves it too. The lead therefore follows the code: Rz1 and Rz2 keep their place between the virtual ground and C's top plate, and beside each stands one branch a bit, a 0.5 um rppd in series with a transmission gate on the virtual-ground side. A closed branch lowers the lead. The gates sit at the virtual ground, where the signal is a few millivolts, and each is 2% of its branch, so the spread of their resistance over the corners moves the lead by a few ohms. A gate in series with a segment of Rz would add its own resistance to Rz instead, whose spread over the corners alone would take most of the 0.1 point allowed.

.. list-table:: Segments of R8 and R9 and their gates, from ``lepsizer size``, with the gates' figures at tt
   :header-rows: 1

   * - Bit
     - Units
     - Unit length (um)
     - R at tt (kOhm)
     - Gate Wn (um)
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
   * - 0
     - 1
     - 5.82
     - 3.10
     - 29.90
     - 99
     - 274.7
     - 42.2
   * - 1
     - 1
     - 11.92
     - 6.19
     - 14.95
     - 195
     - 137.4
     - 21.1
   * - 2
     - 1
     - 24.11
     - 12.38
     - 7.47
     - 385
     - 68.7
     - 10.6
   * - 3
     - 1
     - 48.49
     - 24.76
     - 3.74
     - 738
     - 34.4
     - 5.3
   * - 4
     - 1
     - 97.26
     - 49.53
     - 1.87
     - 1459
     - 17.3
     - 2.7
   * - 5
     - 2
     - 97.26
     - 99.06
     - 0.93
     - 3015
     - 8.6
     - 1.4
   * - 6
     - 4
     - 97.26
     - 198.12
     - 0.47
     - 6074
     - 4.4
     - 0.7

Every rppd is 0.5 um wide. Con is the capacitance of both terminals of a closed gate to AC ground, and Coff that of one terminal of an open gate. Rz1 and Rz2 are 2 um x 23.23 um, 3.037 kOhm.

.. list-table:: Lead branches beside Rz1 and Rz2
   :header-rows: 1

   * - Bit
     - Length (um)
     - R at tt (kOhm)
     - Gate Wn (um)
     - Ron (Ohm)
   * - 0
     - 233.59
     - 118.76
     - 1.15
     - 2418
   * - 1
     - 201.42
     - 102.42
     - 1.33
     - 2079
   * - 2
     - 176.19
     - 89.61
     - 1.52
     - 1809
   * - 3
     - 98.39
     - 50.10
     - 2.72
     - 990
   * - 4
     - 54.06
     - 27.59
     - 4.93
     - 572
   * - 5
     - 34.36
     - 17.59
     - 7.74
     - 372
   * - 6
     - 28.93
     - 14.83
     - 9.18
     - 315

The lower bits' branches are far from binary, because the capacitance of their wide segment gates moves the centre gain more than their share of R8 does.

Gates over the corners
~~~~~~~~~~~~~~~~~~~~~~

benches/trim_switch.sp measures one gate at VCM: Ron from a 1 mV difference, and Con and Coff from the admittance at 10 kHz. ``python -m lepsizer.switch`` runs it for given widths at the five corners at 3.3 V, at tt and 3.0 V, and at ss and ff at 27 C, where the code is searched.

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
     - 99
     - 100
     - 109
     - 150
     - 69
     - 123
     - 119
     - 84
   * - 1
     - 195
     - 194
     - 217
     - 298
     - 135
     - 241
     - 233
     - 166
   * - 2
     - 385
     - 372
     - 434
     - 593
     - 263
     - 472
     - 457
     - 328
   * - 3
     - 738
     - 672
     - 858
     - 1165
     - 490
     - 894
     - 869
     - 634
   * - 4
     - 1459
     - 1278
     - 1720
     - 2332
     - 951
     - 1756
     - 1710
     - 1257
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
     - 6074
     - 5515
     - 6934
     - 9537
     - 3992
     - 7365
     - 7203
     - 5185

Ron is largest at ss and 125 C, 1.55 times tt, and smallest at ff and -40 C, 0.66 times. Con and Coff scale with the width, 9.2 fF and 1.41 fF per um of Wn at tt, and move by 4% at most over the cases. Ron within 0.3 V of VCM, which the top segments see of the HP swing, lies from 8% below to 17% above its value at VCM at tt, and from 11% below to 27% above at 3.0 V. The branch gates follow the same Ron times width, 2.78 kOhm um at tt.

Sizing
------

``lepsizer size`` sizes the trim after the passives (lepsizer/trim.py) and keeps it under "trim" in the biquad's entry of build/sizing.json.

1. **Fixed part.** The largest count of units for which the codes still span R8 from 0.80 to 1.25 of its tt value, 13 here. The unit is set so that R8 at tt lies at the geometric middle of the span, 49.53 kOhm.
2. **Segments and gates.** The segments as above, lengths on a 10 nm step, each gate's width from Ron times width of a 4 um gate at tt, so that Ron is 3% of the segment. The sizing refuses a trim whose span falls short or whose step at tt exceeds 0.5%.
3. **Lead branches.** The Rz1 = Rz2 that holds the centre gain at the untrimmed tt figure is solved in the model at 47 codes from 4 to 123. The conductance of Rz with its closed branches is fitted to it by least squares, as Rz's own plus one branch conductance for every bit. The fit's worst error is 179 Ohm, at the ends of that range, where the square law bends most.

The model (doc/model.rst) takes each segment with its closed gate in parallel, the capacitance at each segment's HP end (half of each neighbouring segment's body, half of Con of a closed gate and Coff of an open one), the branches' conductance in parallel with Rz, and their bodies and open gates on C's top plate. ``lepsizer trim`` draws a copy of the biquad schematic with the trim, build/trim/biquad_trim.sch, through lepsizer.schematic, and netlists it with xschem into build/trim/biquad_trim.spice, the subcircuit biquad_trim with the ports T0 to T6 after the biquad's own. It checks the copy device by device against a netlist that it generates from build/netlist/biquad.spice with the trim in place of R8, R9, Rz1 and Rz2. It prints the tables above and the predictions below. ``--codes`` adds the model at every code at tt and the span and steps at every corner, ``--sweep`` runs benches/biquad_code.sp at every code and corner in ngspice, and ``--emulate`` runs finding 12's emulation.

Results
-------

Every figure here comes from ``lepsizer trim --codes --sweep --emulate --search`` on the sizing of the commit that added this page, unless the text names another run.

.. list-table:: Every code at each corner, design-time schematic, ngspice
   :header-rows: 1

   * - Corner
     - f0 at code 0 (%)
     - f0 at code 127 (%)
     - Steps (%)
     - Q
     - Centre gain (%)
   * - tt
     - -20.54
     - +25.66
     - 0.290 to 0.457
     - 4.9827 to 5.0001
     - -0.260 to +0.082
   * - ss_cold
     - -33.65
     - +5.25
     - 0.290 to 0.459
     - 4.9763 to 4.9929
     - -0.420 to -0.070
   * - ff_hot
     - -3.96
     - +51.23
     - 0.288 to 0.452
     - 4.9921 to 5.0108
     - -0.044 to +0.318
   * - ss_hot_fast_rc
     - -3.97
     - +50.07
     - 0.284 to 0.443
     - 4.9980 to 5.0148
     - +0.031 to +0.400
   * - ff_cold_slow_rc
     - -33.64
     - +5.67
     - 0.293 to 0.465
     - 4.9718 to 4.9895
     - -0.484 to -0.140

f0 rises with the code at every step of every corner, and every corner reaches 10 kHz with at least 3.96% of f0 to spare at the end of the code range. The model's span agrees with these to the digits shown, and its steps within 0.001 point.

.. list-table:: Model against ngspice at tt, design-time schematic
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
     - 4.9830
     - 4.9840
     - -0.281
     - -0.260
   * - 18
     - -16.171
     - -16.171
     - 4.9934
     - 4.9945
     - -0.065
     - -0.041
   * - 36
     - -11.298
     - -11.298
     - 4.9955
     - 4.9966
     - -0.018
     - +0.007
   * - 54
     - -5.814
     - -5.815
     - 4.9981
     - 4.9994
     - +0.039
     - +0.067
   * - 72
     - +0.380
     - +0.380
     - 4.9960
     - 4.9967
     - +0.003
     - +0.019
   * - 90
     - +7.460
     - +7.460
     - 4.9976
     - 4.9985
     - +0.042
     - +0.061
   * - 108
     - +15.601
     - +15.601
     - 4.9935
     - 4.9943
     - -0.036
     - -0.017
   * - 127
     - +25.665
     - +25.664
     - 4.9817
     - 4.9827
     - -0.267
     - -0.246

The model's Q lies within 0.03% and its centre gain within 0.03 point of ngspice at every code.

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
     - +0.010
     - 4.9969
     - +0.021
     - 72
     - +0.380
     - +0.380
   * - ss_cold
     - 116
     - +0.169
     - 4.9840
     - -0.230
     - 120
     - +0.592
     - +1.966
   * - ff_hot
     - 14
     - +0.063
     - 5.0021
     - +0.115
     - 9
     - +0.629
     - -1.414
   * - ss_hot_fast_rc
     - 14
     - +0.005
     - 5.0052
     - +0.179
     - 9
     - +0.598
     - -1.450
   * - ff_cold_slow_rc
     - 115
     - +0.071
     - 4.9808
     - -0.297
     - 119
     - +0.609
     - +1.869

The code at 27 C is searched at the corner's process, resistor and capacitor corners, aimed at 0.5% above 10 kHz (finding 15), and held at the corner's temperature. The model takes the op-amps at the corner's own temperature for both, since their share of f0 is small. The held figure carries the rppd's drift over temperature and the closed gates' drift. In the model the gates add 0.42 point at ss_cold and 0.30 point at ff_cold_slow_rc, where most of them are closed, and 0.03 point at the hot corners. A share of 1.5% would take about half of that off, at twice the gates' capacitance.

Finding 12
~~~~~~~~~~

Both remedies were simulated at the four extreme corners. With the lead branches, the trimmed biquad runs at the corner's predicted code, beside a copy with no branch and Rz held at its value at the tt code, so that R8 and R9 are trimmed alone. The other remedy halves R8 and R9 and doubles C1 and C2 (64 units each) in the untrimmed netlist, sets Rz for the same lead at tt, and lengthens R8 and R9 until f0 returns to 10 kHz, with no gate at all. That one ran once from a script outside the project. Each figure is the centre gain's move from the untrimmed biquad at the same corner, in points.

.. list-table:: Centre gain moved by the trim, ngspice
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

benches/biquad_trim.sp searches the code within one ngspice run, as sign-off will run it at each corner and sample. From T6 down it sets each bit in turn through alterparam, which keeps the sample's mismatch, runs a logarithmic AC sweep of 0.23% steps from 6.3 kHz to 16 kHz, and keeps the bit while f0 stays at or below the aim. It then takes the nearer of the code found and the one above it, a tie keeping the lower, as lepsizer.trim.search does. At that code it prints code, q, bp_gain_error_pct and f0_error_pct from the sweep of biquad_ac. A second search at 27 C, aimed at 0.5% above 10 kHz, gives the code that is then held at the corner's temperature for f0_held_error_pct. The header's .temp line also sets the variable temp, which the bench reads first. ``option temp`` moves every later analysis to 27 C until the next reset, and the bench sets it after every reset. ``set temp`` would change nothing.

.. list-table:: The search on the design-time schematic, one run a corner, ngspice
   :header-rows: 1

   * - Corner
     - Code
     - f0 (%)
     - Q
     - Gain (%)
     - Held f0 (%)
   * - tt
     - 71
     - +0.010
     - 4.9976
     - +0.037
     - +0.380
   * - ss_cold
     - 116
     - +0.168
     - 4.9850
     - -0.211
     - +1.965
   * - ff_hot
     - 14
     - +0.063
     - 5.0031
     - +0.139
     - -1.414
   * - ss_hot_fast_rc
     - 14
     - +0.005
     - 5.0062
     - +0.203
     - -1.450
   * - ff_cold_slow_rc
     - 115
     - +0.071
     - 4.9817
     - -0.278
     - +1.869

The five runs took 17 s with six at a time. An earlier run of the same decks took 4.9 s at tt, 6.1 s to 7.0 s at the other corners and 15.3 s at ss_cold, where every operating point needs gmin stepping. In a one-off cross-check of that earlier run, the code and the held code at each corner equalled those that lepsizer.trim.search picks from separate single-code runs around them, at the corner's temperature and at 27 C, and the figures at the code equalled those runs'. The codes also equal the model's predictions above. With mismatch seed 7 at tt the search took 15.0 s and found code 71 at +0.178%, the figures of separate seed-7 runs, so the sample's mismatch held through every reset. Over mismatch seeds 1 to 30 at tt, one run from a script outside the project on the same design-time schematic took 127 s with three at a time. The search found codes 70 to 72, f0 from -0.184% to +0.178%, Q from 4.9888 to 5.0098 and the centre gain from -0.159% to +0.284%, within the trimmed rows of the specification on the schematic, with f0 held from +0.349% to +0.684%. Before the bench can run in sign-off, the biquad must carry the trim's ports, which the second part adds.

Tests
-----

tests/test_trim.py holds the codes at both ends and just past them, the segments' span just inside and just past the target, a step limit just under the design's largest step, the gates' equal share, a span the segments cannot reach, the search's choice between unequal neighbouring steps in both orders with ties, the search at both ends of the range, and a missing, garbled or out-of-range figure in the search or in the bench's output, each of which fails. On the committed schematic, it sizes the trim, holds the drawn copy device by device against the generated netlist and a gate moved to another bit against both, and runs the model against ngspice at the eight codes above, finding 12's emulation at the four extreme corners and the search bench at tt. tests/test_switch.py runs the gate bench against a hand estimate of Ron, holds Ron falling with the width in both orders, and fails garbled figures and widths.
