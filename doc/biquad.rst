Biquad
======

The biquad is the three-op-amp state-variable circuit of Fig. 6 of State-Variable Synthesis for Insensitive Integrated Circuit Transfer Functions, with the single-resistor integrators of its Fig. 3a. The summer A0 drives the integrators A1 and A2 in a loop. The band-pass output BP is A1's output and the low-pass output LP is A2's. Three instances of our op-amp (doc/opamp.rst) and one bias cell (doc/bias.rst) are used, and the bias cell also provides VCM, the signal ground at mid-supply. The schematic is xschem/biquad.sch. It is drawn from the sizing by ``python -m lepsizer.schematic`` and carries the sized values through ``lepsizer annotate``, like the other cells.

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
   * - IN
     - input
     - signal input, biased at mid-supply, driven from an ideal source in every bench
   * - HP
     - output
     - summer output inside the loop, for no added resistance and at most 2 pF. R and R8 already make up the op-amp's design load, and A0 has little phase margin, so more capacitance makes the filter ring, and 20 pF oscillates at ff_hot.
   * - BP
     - output
     - band-pass output, centre gain -R2/R1, for a load that with R1 + R2 and R9 stays within the op-amp's design load
   * - LP
     - output
     - low-pass output, for a load that with R3 stays within the op-amp's design load
   * - T0 to T6
     - input
     - f0 trim code, 0 V or VDD, T0 the least significant bit; a higher code raises f0

Every figure on this page is taken with the outputs unloaded. The outputs are for the next on-chip stage. The op-amp is designed for a load of 160 kOhm in parallel with 2 pF (doc/opamp.rst), and at tt the biquad's own resistors load HP with 161 kOhm, BP with 452 kOhm and LP with 200 kOhm. A0's feedback runs from HP through R into n0, which R3 and Cx tie to LP, an AC ground near A0's crossover of about 3 MHz. R and R3 in parallel, 100 kOhm, with A0's input capacitance and Cx put a pole near that crossover, so a capacitance on HP soon takes the rest of A0's phase margin. The oscillation in HP's row is that of a 10 mV input step on the extracted biquad at ff_hot and code 71, with 5 pF on BP and on LP. No bench loads an output or measures a loop inside the biquad, and the Q and centre gain of an AC sweep can look normal while the loaded biquad oscillates.

Circuit
-------

R1 from IN and R2 from BP feed A0's non-inverting input p0. R3 from LP and R from HP meet at its inverting input n0, and Cx lies across R3. Each integrator has R8 (or R9) into its inverting input n1 (n2), and Rz1 (Rz2) in series with C1 (C2) back to its output. The capacitors' bottom plates sit on the op-amp outputs BP and LP and their top plates on the nodes m1 and m2 between the capacitor and Rz, so that the large bottom-plate parasitic only loads an output. The integrators' non-inverting inputs sit on VCM. IB1, IB2 and IB3 of the bias cell bias A0, A1 and A2.

With R = R3 and equal integrators, w0 = 1/(R8 C1) and Q = (1 + R2/R1)/2, so R2/R1 = 2Q - 1 = 9. The band-pass centre gain is -R2/R1 and the low-pass DC gain (1 + R/R3) R2/(R1 + R2) = 1.8, which are the target's gains.

Every resistor is a series chain of one rppd unit per kind, and every capacitor a set of parallel cap_cmim units, so that the layout can draw matched arrays and LVS merges the units. The schematic shows each as an xschem instance array. It also holds the dummy units of the layout with both terminals on VSS: two for each resistor row (RD1 and RD3, copies of R1 and R3) and 36 capacitor units (CD) for the ring around the 8 x 8 grid of C1 and C2.

R8 with Rz1 and R9 with Rz2 sit in two instances of the trim cell (xschem/trim.sch), xT1 on HP, n1 and m1 and xT2 on BP, n2 and m2, both on the code pins T0 to T6. Each cell holds a fixed part of 13 units, seven binary segments with a transmission gate across each, Rz with one branch a bit beside it, the seven code inverters and the two dummy units of its row. doc/trim.rst describes the trim. The table below gives the sizing's untrimmed R8, R9, Rz1 and Rz2, which the trim is sized from. Every bench of the untrimmed biquad (biquad_ac, biquad_op, biquad_swing and biquad_psrr) ties the code pins to code 71, T6, T2, T1 and T0 high, at which R8 and R9 take their untrimmed value at tt.

.. list-table:: Elements, from ``lepsizer size``
   :header-rows: 1

   * - Element
     - Units
     - Unit (um)
     - Value at tt
   * - R1
     - 2
     - 1 x 194.34
     - 100 kOhm
   * - R2
     - 18
     - 1 x 194.34
     - 900 kOhm
   * - R, R3
     - 4 each
     - 0.5 x 98.19
     - 200 kOhm
   * - R8, R9
     - 16 each
     - 0.5 x 101.21
     - 824.6 kOhm
   * - Rz1, Rz2
     - 1 each
     - 2 x 15.56
     - 2.046 kOhm
   * - C1, C2
     - 32 each
     - 20 x 20
     - 19.302 pF
   * - Cx
     - 1
     - 10.95 x 10.95
     - 0.1816 pF

Sizing
------

``lepsizer size TARGET`` sizes the op-amp and the bias first, then the passives (lepsizer/biquad.py). The target is refused before any of this if the topology cannot realise it: a Q that needs R2/R1 below zero, gains other than -(2Q - 1) and (2Q - 1)/Q, an f0 within a hundred times of the op-amp's 8 MHz design GBW, or a kit other than ihp-sg13g2. A target whose MIM plates do not fit the budget below is refused once the op-amp and the bias are sized, since their plates count, and before the biquad is simulated.

1. **Capacitors.** A 20 um x 20 um cap_cmim is 603.2 fF at tt (area and perimeter terms of the kit's model). For R8 near 800 kOhm, tau = 1/w0 = 15.92 us needs 32.98 units, rounded to an even 32, so C1 = C2 = 19.302 pF. One unit is 3.1% of C1. Where that count would take the MIM plates past their budget, the sizing takes a smaller count and a larger R8 (below).
2. **Integrator resistors.** R8 = tau/C1 = 824.6 kOhm in 16 units of 0.5 um width, longer units where the count of C1 was lowered. A unit is 101.21 um long, with the kit's heads of 70 Ohm at either end.
3. **Input resistors.** R1 is 100 kOhm in 2 units of 1 um width, and R2 is 18 of the same units, so the drawn R2/R1 is exactly 9 by count. The kit's sheet, width and length mismatch terms give R2/R1 a sigma of 0.096%.
4. **Summer resistors.** R and R3 are 200 kOhm each, 4 units of 0.5 um.
5. **Op-amps in the circuit.** The op-amp and bias schematics are annotated with the sizes just found and netlisted, and the biquad is simulated at each corner with a first guess of Rz and Cx. Each op-amp's inverse gain 1/A at f0 is read from its own input and output nodes, so that its real load, its bias from the bias cell and every pole and zero of the op-amp count. Its real part stands for 1/K and its imaginary part for w0/wt in the model. Where K is so large that the op-amp's higher poles take the real part a little below zero, down to 1% of the imaginary part, K is taken as infinite, and a real part further below zero is refused.
6. **Cx.** Cx = 2/(wt0 R3) with A0's wt at tt, 0.1816 pF.
7. **Rz.** Rz1 = Rz2 is solved in the model (doc/model.rst) so that the centre gain at tt takes a set error. That error centres the corners' predicted residue and may not exceed 0.3%. Here it is -0.032%, and Rz = 2.046 kOhm. A 2 um width keeps the heads, whose temperature coefficient differs from the body's, under 2% of Rz.

.. list-table:: 1/A of each op-amp at 10 kHz in the biquad, as K and wt
   :header-rows: 1

   * - Corner
     - K0
     - K1
     - K2
     - wt0 (MHz)
     - wt1 (MHz)
     - wt2 (MHz)
   * - tt
     - 13600
     - 45500
     - 17700
     - 8.78
     - 8.79
     - 8.67
   * - ss_cold
     - 16200
     - 58800
     - 15900
     - 7.36
     - 7.35
     - 7.23
   * - ff_hot
     - 10500
     - 35200
     - 18000
     - 10.38
     - 10.47
     - 10.32
   * - ss_hot_fast_rc
     - 10500
     - 35000
     - 17900
     - 10.06
     - 10.15
     - 10.01
   * - ff_cold_slow_rc
     - 16700
     - 59900
     - 16300
     - 7.61
     - 7.59
     - 7.47

A0 drives R, R8 and R2, the heaviest load, and has the lowest gain. wt follows 1/(RB Cc) of the bias cell, so it falls at the hot corners while Rz C falls with it through the bcs resistors and capacitors.

MIM area and noise
------------------

The kit's full DRC deck holds MIM.gR, at most 174,800 um^2 of MIM in a design (Sec. 6.11 of the kit's layout rules). The sizing counts every plate that the layout draws and keeps the total within half of that, 87,400 um^2, so that most of it is left to the rest of a chip. ``lepsizer size`` prints the count beside the limit.

.. list-table:: MIM plates, from ``lepsizer size``
   :header-rows: 1

   * - Plates
     - Design point (um^2)
     - 1 kHz, Q 8 (um^2)
   * - C1 and C2
     - 25,600
     - 57,600
   * - dummy ring
     - 14,400
     - 20,800
   * - Cx
     - 120
     - 119
   * - Cc of the three op-amps
     - 3,675
     - 3,675
   * - bias decoupling
     - 1,600
     - 1,600
   * - total
     - 45,395
     - 83,794

Where the count of step 1 does not fit, the sizing lowers it in steps of two, keeping grids no more than twice as long as wide, and raises R8 and R9 to tau/C1. Their body capacitance grows with their length, so its share of Q before Rz grows as R8^2 f0 Q. With ideal op-amps it passes 2% of Q near R8 = 1.01 MOhm at 10 kHz and Q 5, and near 2.5 MOhm at 1 kHz and Q 8. Rz takes the term up at tt, but the body term follows R8 Cp, which does not move with cap_cmim, while Rz C does, so the corners spread wider as R8 grows. The sizing raises R8 up to a share of 5% and refuses a target that needs more. tests/cases/target_bandpass_800_q8.toml is such a target: at 800 Hz and Q 8 it needs R8 of 4.58 MOhm and a share of +5.50%.

The sizing also reports the resistor noise that its choice of C implies. With R = R3 and equal integrators, R8, R, R3 and the input pair reach BP through w0 s / D(s) and R9 through w0^2 / D(s). Either integrates to Q w0 / 4 over frequency, so R8 gives kT Q / C1 and R9 kT Q / C2 at the outputs. The op-amps' own noise is left out. test_noise_against_ngspice in tests/test_biquad_sizing.py holds the formula within 0.5% of ngspice's ``.noise`` with ideal op-amps, at the design point and in the 1 kHz case.

.. list-table:: Two targets, from ``lepsizer size``
   :header-rows: 1

   * - Figure
     - Design point, 10 kHz, Q 5
     - 1 kHz, Q 8
   * - C1, C2
     - 32 units each, 19.302 pF
     - 72 units each, 43.43 pF
   * - R8, R9
     - 16 units of 0.5 um x 101.21 um, 824.6 kOhm
     - 16 units of 0.5 um x 450.75 um, 3665 kOhm
   * - Rz1, Rz2
     - 2.046 kOhm
     - 9.99 kOhm
   * - Body-capacitance share of Q before Rz
     - 1.33%
     - 4.35%
   * - Resistor noise at BP, of which R8 and R9 (uV rms)
     - 56.0, 46.3
     - 41.1, 39.1
   * - Resistor noise at LP (uV rms)
     - 56.4
     - 41.2
   * - Predicted Q over the corners
     - 4.9849 to 5.0069
     - 7.9646 to 8.0342
   * - Predicted centre-gain error over the corners
     - -0.230% to +0.230%
     - -0.437% to +0.436%

The 1 kHz target is tests/cases/target_bandpass_1k_q8.toml, and its column comes from ``lepsizer size`` at commit 0dee78f, outside CI. The same target, sized at commit 326d34f with Rz of 9.989 kOhm, was drawn, 920.61 um x 463.94 um, and passed ``signoff run --only drc,lvs`` in a one-off run outside CI: LVS 6 of 6 and DRC 3 of 3, MIM.gR included. The lower noise of the 1 kHz case comes with its larger C1, and its corners take twice the centre-gain spread of the design point, because of the larger body term.

Error budget
------------

Every non-ideal term acts on the damping of D(p), so each moves Q and the centre gain alike (design-review finding 1). The sizing's budget at tt adds the terms to the model one at a time. The uncompensated sum is simulated as well: test_uncompensated_centre_gain in tests/test_biquad_model.py removes Rz1, Rz2 and Cx from a copy of the schematic and gives +3.73% in ngspice against +3.71% predicted.

.. list-table:: Terms of the error at tt, from ``lepsizer size``
   :header-rows: 1

   * - Term
     - Q (%)
     - Centre gain (%)
   * - op-amp DC gain
     - -0.034
     - -0.039
   * - op-amp excess phase
     - +2.263
     - +2.331
   * - body capacitance of R8 and R9
     - +1.395
     - +1.421
   * - body capacitance of R1, R2, R3 and R
     - -0.060
     - +0.004
   * - Rz1 and Rz2
     - -2.548
     - -2.597
   * - Cx
     - -1.130
     - -1.153
   * - total
     - -0.113
     - -0.032

With single-pole op-amps of 8.77 MHz in place of ours, the mean error over 30 mismatch samples is -0.997% at K = 1000 and -0.254% at K = 4000, which is -2Q/K in both cases, so the lead elements leave exactly the gain term (test_centre_gain_over_mismatch_with_60_and_72_db). At K = 1000 single samples leave the 1% window, which is why the op-amp is designed for 72 dB.

Over the corners the cancellation leaves a residue that follows the spread of wt RB Cc (doc/bias.rst), from -0.23% to +0.23% of centre gain. Mismatch adds the R2/R1 ratio (0.096% sigma) and the mismatch of the op-amps and the bias cell, which together give 0.112% of sigma in the sign-off samples below. The samples run at tt only. Added to the worst corner, the largest sample would reach about 0.48%, half of the 1% window.

Results on the schematic
------------------------

The figures below come from ``signoff sim signoff/biquad.toml biquad_ac biquad_op --schematic`` on the commit that put the trim into the biquad, which runs the sign-off benches on the schematic netlist at code 71. The predicted columns are the model's at code 71 (doc/trim.rst), with each op-amp's 1/A as simulated in the sized circuit.

.. list-table:: Corners, code 71
   :header-rows: 1

   * - Corner
     - Q predicted
     - Q
     - Centre gain error predicted (%)
     - Centre gain error (%)
     - f0 error (%)
     - Supply (uA)
   * - tt
     - 4.9969
     - 4.9976
     - +0.021
     - +0.037
     - -0.00
     - 139.4
   * - ss_cold
     - 4.9890
     - 4.9897
     - -0.144
     - -0.129
     - -16.39
     - 103.7
   * - ff_hot
     - 5.0084
     - 5.0090
     - +0.260
     - +0.275
     - +20.64
     - 197.4
   * - ss_hot_fast_rc
     - 5.0122
     - 5.0128
     - +0.338
     - +0.353
     - +20.21
     - 199.5
   * - ff_cold_slow_rc
     - 4.9853
     - 4.9861
     - -0.220
     - -0.205
     - -16.23
     - 102.9

Over 30 mismatch samples at tt, Q runs from 4.9852 (sample 7) to 5.0120 with a sigma of 0.0059, and the centre-gain error from -0.159% to +0.291% (sample 18) with a sigma of 0.113%. All five biquad rows of the specification are met on the schematic.

At a fixed code the f0 misses its stretch row at four corners, by -16.4% at the slow RC corners and +20.6% at the fast ones. Both rppd and cap_cmim move 10% at their wcs and bcs corners, and the rppd body moves with temperature as well, so f0 follows 1/(R C) across about -17% to +21%. The trim takes this out (doc/trim.rst), and its rows are met after extraction below.

The highest supply current is 199.5 uA at ss_hot_fast_rc, under the 300 uA limit. test_biquad_supply_with_each_bias_branch_counted_once in tests/test_biquad_benches.py holds the tt figure within 5% of the bias cell's own current from bias_dc plus seven times each branch current, the op-amps' tail and output stage (137.9 uA against 139.4 uA).

Results after extraction
------------------------

The layout is described in doc/layout.rst. The biquad is 778.36 um x 335.07 um (0.261 mm^2) with 10621 fF of extracted wiring capacitance. Sign-off simulates every biquad row on the extracted netlist, the untrimmed rows at code 71 and the trimmed rows through benches/biquad_trim.sp, and all twelve are met. The figures on this section come from the sign-off run of .ci/run on a clean clone of 2eefa79 (named at the end of this page). The model columns come from ``lepsizer compare biquad`` on that run, which simulates each op-amp's 1/A at f0 in the extracted biquad and predicts with the model, once with the drawn elements alone and once with the extracted wiring added.

.. list-table:: Corners at code 71, extracted
   :header-rows: 1

   * - Corner
     - Q model
     - Q
     - Gain error model (%)
     - Gain error (%)
     - f0 error model with wiring (%)
     - f0 error (%)
     - Supply (uA)
   * - tt
     - 4.9962
     - 4.9944
     - +0.006
     - -0.011
     - -0.488
     - -0.487
     - 139.4
   * - ss_cold
     - 4.9890
     - 4.9869
     - -0.146
     - -0.169
     - -16.755
     - -16.755
     - 103.7
   * - ff_hot
     - 5.0071
     - 5.0052
     - +0.232
     - +0.220
     - +19.985
     - +19.987
     - 197.4
   * - ss_hot_fast_rc
     - 5.0110
     - 5.0092
     - +0.312
     - +0.302
     - +19.558
     - +19.560
     - 199.5
   * - ff_cold_slow_rc
     - 4.9852
     - 4.9831
     - -0.222
     - -0.248
     - -16.599
     - -16.598
     - 102.9

Over the 30 mismatch samples at tt, Q runs from 4.9863 (sample 5) to 5.0028 (sample 19), and the centre-gain error from -0.166% (sample 27) to +0.157% (sample 16) with a sigma of 0.085%. The untrimmed f0 stretch row stays missed at four corners, as it must at a fixed code.

Trimmed
^^^^^^^

benches/biquad_trim.sp searches the code at each corner and sample within one run, as doc/trim.rst describes, measures Q, the centre gain and f0 there as biquad_ac does, and then holds the code that the same search finds at 27 C (aimed at +0.5%) at the corner's temperature. The model column gives the code and figures that the model with the extracted wiring predicts for the same search.

.. list-table:: The trim after extraction at the five corners
   :header-rows: 1

   * - Corner
     - Code (model)
     - f0 error (%)
     - Q
     - Gain error (%)
     - Gain error model with wiring (%)
     - Code found at 27 C (model)
     - f0 error at that code (%)
   * - tt
     - 72 (72)
     - -0.122
     - 4.9939
     - -0.021
     - +0.359
     - 74 (74)
     - +0.614
   * - ss_cold
     - 117 (117)
     - +0.154
     - 4.9793
     - -0.308
     - +0.034
     - 121 (121)
     - +1.953
   * - ff_hot
     - 16 (16)
     - +0.123
     - 4.9979
     - +0.054
     - +0.477
     - 10 (10)
     - -1.654
   * - ss_hot_fast_rc
     - 16 (16)
     - +0.058
     - 5.0013
     - +0.121
     - +0.543
     - 10 (11)
     - -1.695
   * - ff_cold_slow_rc
     - 116 (116)
     - +0.063
     - 4.9749
     - -0.398
     - -0.046
     - 120 (120)
     - +1.872

Over the 30 mismatch samples at tt the search finds codes 72 and 73, f0 from -0.173% (sample 12) to +0.178% (sample 28), Q from 4.9865 (sample 5) to 5.0022 (sample 19) and the centre gain from -0.166% (sample 8) to +0.146% (sample 16). The widest figures against their rows are f0 at +0.178% of the 1% window, the held f0 at +1.953% of 2.5% (ss_cold), Q at 4.9749 and the centre gain at -0.398% (ff_cold_slow_rc). The held f0 is the thinnest margin, 0.55 points, as the design predicted.

Against the schematic at code 71 (Results on the schematic), extraction lowers f0 by 0.37 points at ss_cold to 0.65 points at ff_hot (0.49 at tt), which the search takes up with one or two more codes than on the schematic (doc/trim.rst): 72 against 71 at tt, 16 against 14 at the hot corners and one more at the cold ones. The model with the wiring predicts every trimmed code and the f0 there within 0.002 points, and four of the five held codes; at ss_hot_fast_rc it takes code 11 where the bench finds 10, one step apart. It does not follow the centre gain: with the wiring it lies 0.34 to 0.42 points above the extracted figure at every trimmed code, while without the wiring it lies 0.03 to 0.10 points above. The wiring of the trim cells' segment nodes (the segment table below) is what the model adds, and the extracted biquad does not show that rise. We take it that the extracted gates carry less junction capacitance than the schematic's gates that lepsizer.switch characterises, since their fingers share drain and source areas, which offsets the wiring; this is not yet verified. The model's code and f0 are what the trim needs, so the trim rests on them, and the centre gain after extraction is held by sign-off's own rows, which have 0.60 points of margin.

.. list-table:: Wiring read by ``python -m lepsizer.coupling`` from the extracted netlist
   :header-rows: 1

   * - Figure
     - fF
   * - HP to A1- (n1 and m1)
     - 0.716
   * - BP to A2- (n2 and m2)
     - 1.590
   * - LP to A1-
     - 0.963
   * - net, C(LP, A1-) - C(HP, A1-) - C(BP, A2-)
     - -1.343
   * - BP to A1-, in parallel with C1
     - 93.1
   * - LP to A2-, in parallel with C2
     - 96.5
   * - HP to n0, across R
     - 20.0
   * - HP to A2- (n2 and m2)
     - 0.10
   * - n0 to A1-, n0 to A2-
     - 0.50, 2.09
   * - LP to n0, in parallel with Cx
     - 4.6
   * - n0, p0, A1- and A2- to everything
     - 143.4, 149.3, 420.8, 440.2
   * - inner nodes of the fixed part of R8 and of R9
     - 7.7, 7.7
   * - segment nodes F, tap5, tap4, tap3, tap2, tap1, tap0 of each trim cell
     - 6.5, 7.2, 10.8, 21.1, 13.3, 14.5, 27.0

The coupling tool counts a capacitance between two nodes of the same chain nowhere, since it lies across part of the chain, and gives each segment node of a trim cell on its own, which the model adds to that node's capacitance. The net coupling moves the centre gain by about -0.03 points, within the sign-off goal of 4 fF. HP to A2- fell from 13.6 fF to 0.10 fF and n0 to A2- from 16.6 fF to 2.1 fF with the new floorplan, while the virtual grounds' wiring rose to 421 fF and 440 fF with the trim cells' straps and trunks (doc/layout.rst).

Characterisation
----------------

Two benches of our own give the datasheet's figures beyond the specification's rows, as stretch rows of signoff/biquad.toml that gate nothing. benches/biquad_swing.sp integrates the output noise of BP and LP from 10 Hz to 100 kHz with the input at mid-supply, finds the centre as biquad_ac does, and drives the centre with two input amplitudes, 0.19 V and 0.205 V, which bracket the 1% point at every corner of the five-corner run below. Its post script, ``lepsizer.swing``, takes the THD of BP over four periods after 1.2 ms of settling, interpolates the BP amplitude at which it reaches 1%, and gives the dynamic range as that amplitude's rms over the BP noise. benches/biquad_psrr.sp gives the rejection from VDD to BP at the centre and to LP at 10 Hz, with the input held at a fixed mid-supply, and the low-pass gain at 10 Hz against the drawn 1.8. All of them run at code 71.

The transient of the trimmed, extracted biquad takes about ten minutes a corner on one core, so sign-off runs the swing bench at tt and ss_hot_fast_rc only, the corner of the most noise and the least dynamic range. A five-corner run of the same bench on the same layout (``signoff sim signoff/biquad.toml biquad_swing`` on the commit that put the trim into the biquad) gave BP noise from 63.9 uV (ff_cold_slow_rc) to 91.7 uV (ss_hot_fast_rc), the 1% amplitude from 1.681 V to 1.683 V and the dynamic range from 82.3 dB to 85.4 dB.

.. list-table:: Characterisation on the extracted biquad, from the sign-off run
   :header-rows: 1

   * - Corner
     - BP noise (uV rms)
     - LP noise (uV rms)
     - BP at 1% THD (V peak)
     - Dynamic range (dB)
     - VDD to BP at f0 (dB)
     - VDD to LP at 10 Hz (dB)
     - LP gain error (%)
   * - tt
     - 75.6
     - 75.9
     - 1.683
     - 83.9
     - -14.09
     - 7.96
     - +0.004
   * - ss_cold
     - not run
     - not run
     - not run
     - not run
     - -14.06
     - 7.96
     - +0.004
   * - ff_hot
     - not run
     - not run
     - not run
     - not run
     - -14.12
     - 7.96
     - +0.004
   * - ss_hot_fast_rc
     - 91.7
     - 92.2
     - 1.681
     - 82.3
     - -14.12
     - 7.96
     - +0.004
   * - ff_cold_slow_rc
     - not run
     - not run
     - not run
     - not run
     - -14.06
     - 7.96
     - +0.005

The supply reaches BP amplified and LP barely attenuated, and this is the circuit, not a fault. VCM comes from the bias cell's divider, half of VDD, while the bench holds the input at a fixed mid-supply. Each output then moves by (1 - H)/2 of VDD, with H the transfer from IN: -9 at the centre gives 5 times, -14.0 dB, and 1.8 at DC gives 0.4 times, 8.0 dB. An input taken from the block's own VCM, or a VCM from a reference, would remove it. The noise rises with the absolute temperature and with f0, which widens the band over which the resistors and the divider reach the outputs.

doc/datasheet.rst gathers these figures with every row of the specification, its worst corner and margin, and Bode plots of BP and LP at the five corners. ``lepsizer datasheet`` wrote it from the sign-off run of the two-core clean-clone CI of 2eefa79, and its characterisation matches the table above to the digits shown.

Three checks of these figures run in tests/test_characterisation.py on the schematic at tt. The noise lies 8% above a hand calculation of 69.3 uV at BP and 11% above 67.9 uV at LP, within the 25% asked: the kT/C of the integrators and the 4kTR of the summer and input resistors of the sizing (56.0 uV at BP), and the VCM divider's 250 kOhm, filtered by its decoupling capacitor, through 1 - H (40.8 uV at BP). The op-amps' own noise, left out of the hand calculation, makes up the rest. The 1% THD amplitude with four times as many points a period agrees within 0.01%, against the 10% asked. The PSRR of both outputs agrees with the divider's (1 - H)/2 within 0.1 dB.

Checks of the sizing
--------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Simulated
     - Test
   * - Sigma of R2/R1 over 40 mismatch samples
     - 0.096%
     - 0.082%
     - test_ratio_sigma_as_predicted, tests/test_biquad_benches.py, within 35%
   * - R8 chain at bcs and 125 C
     - 757.30 kOhm
     - 757.30 kOhm
     - test_rppd_chain_agrees_with_ngspice
   * - 20 um cap_cmim at wcs and -40 C
     - 663.05 fF
     - 663.05 fF
     - test_cmim_capacitance_agrees_with_ngspice
   * - biquad_ac against a sweep ten times finer, tt
     - q 4.99489, gain error -0.0192%
     - q 4.99492, gain error -0.0187%
     - test_biquad_ac_agrees_with_a_finer_sweep, within 0.005 on q and 0.02 points

The model's own agreement with the transistor-level biquad, at the corners, in its sensitivities and without the lead elements, is in doc/model.rst.

The sizing tables, the noise and MIM tables and the budget on this page come from .ci/run on a clean clone of 09ad02c with an empty HOME on 8 cores and its ``lepsizer size``; the sizing of the passives has not changed since. The results after extraction and the characterisation come from .ci/run on a clean clone of 2eefa79 with an empty HOME on two cores (``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run``), which passed in 3028 s for tests, build and sign-off, 670 tests passed with three listed misses, and ended SIGNOFF PASS with only the third-order cascade on signoff/pending. The same run on a clean clone of dcec337, whose trim bench sets its bits by altering the code sources, passed in 3055 s with the same spec/values.csv to the last digit; the model columns come from ``lepsizer compare biquad`` and the wiring from ``python -m lepsizer.coupling``, both run in that clone after .ci/run. The results on the schematic come from ``signoff sim`` in the work tree of 2eefa79. The checks of the sizing come from the tests they name, the finer sweep and the supply check from runs of their decks at 09ad02c. The 1 kHz column of the MIM table comes from the run named beside it, and doc/opamp.rst, doc/bias.rst and doc/layout.rst name the runs of their figures.
