Biquad model
============

lepsizer/model.py models the three-op-amp biquad of Fig. 6 of State-Variable Synthesis for Insensitive Integrated Circuit Transfer Functions (Secs. V and VI) with the single-resistor integrators, the lead elements Rz1, Rz2 and Cx of our biquad, op-amps of finite gain and bandwidth, and the rppd body capacitance of each resistor chain. It gives the transfer functions, the dominant pole pair, the centre gain and the sensitivity of each figure to every element. ``lepsizer derive`` (``derive_main``) prints them.

Circuit and element models
--------------------------

The netlist is our biquad's: R1 from IN and R2 from BP to A0+, R3 from LP and R from HP to A0-, Cx across R3, R8 from HP to A1-, C1 in series with Rz1 from A1- to BP, R9 from BP to A2-, C2 in series with Rz2 from A2- to LP. Signal ground stands for VCM. The output summer of Eq. 6a (R4 to R7, T1) is not modelled. T2, T3 and T4 are BP, LP and HP over IN.

Each op-amp has a DC gain K and one pole, A(s) = K / (1 + s K / wt), with K0, wt0 for the summer and K1, wt1 and K2, wt2 for the integrators. K or wt may be infinite. Since the op-amp rows are solved as 1/A = 1/K + s/wt, a simulated op-amp enters through its inverse gain at f0: the real part is 1/K and the imaginary part w0/wt. Every pole and zero of the real op-amp then counts at f0, and a linear 1/A is exact enough over the band.

Three capacitances that bypass the integrating resistors are optional inputs: Chn1 from HP to A1-, Cbn2 from BP to A2- and Cln1 from LP to A1-. They are zero in the schematic and come from extraction in the layout. At the plan values 10 fF of each moves the centre gain by -0.247, -0.247 and +0.249 percentage points, and test_bypass_couplings_against_ngspice holds these within 0.005 points of the VCVS bench described below.

The rest of an extracted layout's wiring enters through eight more optional inputs: Chn0 from HP to A0- across R, Chn2 from HP to A2-, Cn0n1 and Cn0n2 from A0- to A1- and A2-, and Cgp, Cg0, Cg1 and Cg2 from p0, n0, n1 and n2 to ground. A0- is no virtual ground: it follows A0+, which carries IN and BP through R1 and R2, so Cn0n1 and Cn0n2 inject signal into the integrators. test_wiring_against_ngspice holds the model's change of centre gain for 20 fF of each of the first four and 300 fF of each of the others within 0.005 points of the same bench. ``biquad.wiring`` maps the figures of ``python -m lepsizer.coupling`` onto these inputs (doc/biquad.rst).

R8 and R9 are chains of equal rppd units (16 by default, about 50 kOhm each), each unit with half of its body capacitance at either end. The kit's rppd is an r3_cmc device with its area and perimeter capacitance lumped at its two terminals. In ngspice, one 796 kOhm rppd at 1 MHz shows a transfer-admittance phase of -6.5e-5 rad, and a chain of 16 units -0.122 rad, close to the -0.123 rad of a distributed line (tests/test_devices.py), so a single device carries no R Cp / 6 delay in simulation. A chain of N units carries (N^2 - 1)/N^2 of it. ``rppd_body_capacitance`` sums the kit's own coefficients (cax, cpx, lhead of the rppd subcircuit) over the units, 150.2 fF for R8 at 0.5 um in 16 units at typ. R1, R2, R3 and R are drawn the same way, each with its own count of units, where their body capacitance Cp1, Cp2, Cp3 and CpR is given; ``biquad.model_values`` gives it for the sized biquad. test_summer_bodies_against_ngspice adds 55, 490, 38 and 38 fF in chains of four units to the plan: Q moves by -0.0488% and w0 by +0.0515% in the model and in ngspice alike.

The f0 trim (doc/trim.rst) adds optional inputs of its own. Where Rt8_0 to Rt8_6 are given, R8 is its fixed part and ends at seven segments on their way to A1-, the largest first, each with its closed gate in parallel where its bit is set. Ct8_0 to Ct8_6 put capacitance at each segment's HP end, and Rt9 and Ct9 do the same for R9. Cm1 and Cm2 load the node between Rz and C. Rz now sits on the virtual ground's side of C, as drawn, which changes nothing without Cm. lepsizer.trim fills these inputs at a code and corner, and test_model_against_ngspice_at_eight_codes in tests/test_trim.py holds the result against the trimmed biquad in ngspice. After extraction, lepsizer.coupling gives the wiring of each segment node of a trim cell, which adds to Ct8_k and Ct9_k, and the wiring of the fixed part's inner nodes, which adds to Cp8 and Cp9. doc/biquad.rst gives the gap in the centre gain that the model with this wiring leaves after extraction.

The chain length matters to the design. With Rz = 2 kOhm sized for 1/wt + R8 Cp/6, the centre-gain error at K = 4000 and wt = 2 pi 8 MHz is -1.49% with R8 and R9 as one device each, -0.35% with 4 units and -0.27% with 16 units.

Solution
--------

lcapy turns the netlist into its Laplace-domain modified nodal equations. Each op-amp row is multiplied by 1/A = 1/K + s/wt, so the matrix is G + s C and an ideal op-amp is a nullor. lcapy's own solver is not used. Its transfer function of the bare netlist with symbolic gains took 4 s, and a sympy LU solve with cancellation of the same equations did not finish in ten minutes. The short forms are solved by sympy fraction-free over the polynomial ring of the conductances instead, in under a second for ideal op-amps and about two seconds for finite DC gains. The full model is solved numerically. Its poles are the finite generalized eigenvalues of (G, -C), and the sensitivities follow from the eigenvectors and adjoint solutions, without finite differences.

Definitions
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - w0, Q
     - |p| and |p| / (2 |Re p|) of the dominant pole pair, the complex pair nearest the origin
   * - Centre frequency wc
     - the frequency nearest w0 where the phase of BP/IN is 180 degrees
   * - Centre gain H
     - T2(j wc), real at wc
   * - bp_gain_error
     - 100 (H / (-R2/R1) - 1), the specification's bp_gain row
   * - Band Q
     - wc over the width between the frequencies where \|T2\| is 3 dB below its peak, the q of benches/biquad_ac.sp
   * - S_x^y
     - (x/y) dy/dx, with wc moving with x for H, and the frequency held for ``transfer_sensitivities``

With ideal op-amps wc equals w0 and H equals -R2/R1. With finite K the phase crosses 180 degrees slightly away from the pole frequency, which is why the centre gain is defined at wc.

Closed-form Q
-------------

``q_estimate(values, K0, K1, K2, wt0, wt1, wt2, units)`` writes D(p) = alpha p^2 + beta p + gamma, scaled as in Eq. 6c. With tau1 = R8 C1, tau2 = R9 C2, rho = R/R3, a = R1 (R + R3) / (R3 (R1 + R2)), g = 1/K and E = 1 + g0 (1 + rho),

- alpha = tau1 tau2 (1 + g1)(1 + g2) E,
- beta = [tau1 (1 + g1) g2 + tau2 (1 + g2) g1] E + a tau2 (1 + g2),
- gamma = g1 g2 E + a g2 + rho.

These are exact for op-amps without a pole when Rz, Cx and Cp are zero, and they agree with the symbolic D term by term. Eq. 13a of the report is their first order in 1/K without the ideal damping term a tau2, as doc/paper.rst explains. For K0 infinite and R1 towards zero they give Eq. 17, K1 K2 / (K1 + K2).

The excess phase of wt, Rz, Cx and the body capacitance enters to first order. Each integrator gains a delay 1/wt + (R Cp / 6)(N^2 - 1)/N^2 - Rz C, the summer 2/wt0 less R Cx for R = R3, and the resulting p^3 term is reduced modulo the finite-gain D. Keeping the p^2 part of that reduction matters, since it is of order 1/Q rather than small. In a spot check of 40 random value sets, with K of 20 to 4000 or infinite, wt of 4 MHz to 16 MHz or infinite and 1 to 16 units, the estimate stayed within 4e-5 of the full model's Q. The tests check 1e-4 at four points.

Sensitivities
-------------

With ideal op-amps the symbolic sensitivities are those of Sec. VI. The centre gain has S = -1 to R1 and +1 to R2 and none to R, R3, R8, R9, C1 or C2. Q has -R2/(R1 + R2) to R1, R2/(R1 + R2) to R2, (R - R3)/(2 (R + R3)) to R3, and +1/2 or -1/2 to the integrator elements. w0 has -1/2 to R3, R8, R9, C1, C2 and +1/2 to R.

At K = 1500 with R2/R1 set for a realised Q of 500, S of |T3(j w0)| to K1 and to K2 is 0.334, Eq. 15's 1/3, with the frequency held at the realised w0. Held at the drawn w0 instead, it is 0.28, because at Q = 500 the 1/K shift of w0 already matters.

The full model at the design values of ``model.plan()`` (Fig. 6, Rz1 = Rz2 = 2 kOhm, Cx = 0.2 pF, Cp8 = Cp9 = 150.2 fF in 16 units) with K = 4000 and wt = 2 pi 8 MHz gives Q = 4.9873 against the drawn 5, f0 = 9981.2 Hz against the drawn 9997.2 Hz, the centre at 9979.7 Hz and a bp_gain_error of -0.27%. The closed form gives Q = 4.9873 too.

The couplings and the wiring are zero at these values, so their rows of the printout are zero and are left out here.

.. list-table:: Sensitivities at the design values, from ``lepsizer derive``
   :header-rows: 1

   * - x
     - S of Q
     - S of w0
     - S of centre gain
   * - R1
     - -0.8977
     - +0.0001
     - -0.9976
   * - R2
     - +0.8977
     - -0.0001
     - +0.9976
   * - R3
     - -0.0198
     - -0.5001
     - -0.0199
   * - R
     - +0.0074
     - +0.5000
     - +0.0074
   * - R8
     - +0.5043
     - -0.4994
     - +0.0050
   * - R9
     - -0.4917
     - -0.4994
     - +0.0076
   * - C1
     - +0.4860
     - -0.4998
     - -0.0138
   * - C2
     - -0.5105
     - -0.4994
     - -0.0111
   * - Rz1
     - -0.0123
     - -0.0003
     - -0.0125
   * - Rz2
     - -0.0125
     - +0.0000
     - -0.0125
   * - Cx
     - -0.0124
     - -0.0001
     - -0.0125
   * - Cp8
     - +0.0061
     - +0.0001
     - +0.0062
   * - Cp9
     - +0.0062
     - -0.0000
     - +0.0062
   * - K0
     - -0.0003
     - +0.0003
     - +0.0000
   * - K1
     - +0.0011
     - +0.0001
     - +0.0013
   * - K2
     - +0.0014
     - +0.0001
     - +0.0013
   * - wt0
     - -0.0122
     - -0.0003
     - -0.0124
   * - wt1
     - -0.0067
     - +0.0005
     - -0.0062
   * - wt2
     - -0.0056
     - +0.0006
     - -0.0062

Centre gain and Q error
-----------------------

Every non-ideal term acts on the damping of D(p), so the centre gain moves with Q (design-review finding 1). The two are equal only to leading order in Q/K. The gain terms of alpha and gamma shift w0 and Q by order 1/K as well, and these do not reach the centre gain. With the bare Fig. 6 and K = 1000 the centre gain is 0.99% low, about -2Q/K, while Q is 0.88% low. At the design values above the two differ by 0.015 points.

Agreement with ngspice
----------------------

The bench in tests/test_model.py builds the same circuit from ideal elements. An op-amp is a VCVS of gain K, or, with a pole, a VCCS of 1 S into K ohm in parallel with 1/wt farad followed by a unity VCVS. The chains of R8 and R9 are drawn unit by unit. ngspice's pole-zero analysis returned no poles for decks with an 8 MHz op-amp pole at K = 1000 and 4000, and spurious poles at 1e8 rad/s for the design-value deck with Rz, Cx and the body capacitance. The bench therefore sweeps 41 points over w0 plus and minus 10%, fits 1/T3 and 1/T2 with polynomials of degree 5, takes the upper pole as the root of 1/T3 nearest the sweep centre, and finds wc where 1/T2 is real.

The figures below come from the benches of the four ngspice tests, run once with their differences printed. The tests check the tolerances of the specification: 0.5% on Q, w0 and the centre gain, and 0.02 on each sensitivity.

.. list-table::
   :header-rows: 1

   * - Test
     - Case
     - Largest difference, model against ngspice
   * - test_model_against_ngspice_at_plan
     - design values, Q, w0, centre gain and |T2(j w0)|
     - 1e-10 relative
   * - test_model_against_ngspice_at_plan
     - S of Q, w0 and centre gain to the 13 passives and the three wt, 1% steps
     - 1.0e-4 (S of centre gain to R1)
   * - test_gain_sensitivities_against_ngspice_at_low_gain
     - K = 20, 10% steps on K0, K1, K2
     - 1.2e-3 (S of centre gain to K1)
   * - test_gain_sensitivities_against_ngspice_at_low_gain
     - K = 50, 10% steps on K0, K1, K2
     - 7.5e-4 (S of Q to K2)
   * - test_q_formula_against_ngspice_at_low_gain
     - six cases of tests/cases/model_low_gain.toml, closed form and model
     - 2e-11 relative on Q
   * - test_uncompensated_centre_gain_in_ngspice
     - K = 1000, 8 MHz, Cp, no Rz or Cx
     - 1e-7 points of bp_gain_error

The low-gain cases are Q = 3.40 at K = 20 and 4.23 at K = 50 (finding 5), three cases with unequal integrators and gains in both orders, and Eq. 15's case, Q = 499.94 at K = 1500. In the finding 1 case ngspice gives a bp_gain_error of +2.80% and a Q error of +2.86%. The sensitivity differences at low gain are the truncation of the 10% steps.

Tests and fault
---------------

tests/test_model.py also checks the ideal forms against Eqs. 6b and 6c, the finite-gain coefficients against the closed form, Eq. 17 with unequal gains in both orders, Eq. 15, the band Q and pole Q of one section against the hand formula, the analytic sensitivities against differences of the model itself, the refusal of the inputs in tests/cases/model_garbled.toml, the kit's absence (nokit), and the derive printout. The whole file runs in about 10 s.

tests/faults/q_gain_term.patch swaps the K1 and K2 weighting of the gain term of beta. Equal gains and equal integrators do not show it, so the low-gain cases include unequal ones. Applied to a copy of the repository with ``patch -p1``, it makes ``python -m pytest tests/test_model.py::test_q_formula_against_ngspice_at_low_gain``, run from the copy's root, fail with "Q formula disagrees with ngspice in case slow_first_low_second: formula 4.3846, ngspice 4.1737". The clean copy passes.

The transistor-level biquad
---------------------------

tests/test_biquad_model.py compares the model with ngspice on the netlisted schematic xschem/biquad.sch, with the kit's devices and our op-amp and bias cells. ``biquad.from_netlist`` reads the drawn units back from the netlist, and ``biquad.model_values`` turns them into model elements at a corner with the kit's own numbers: the rppd body and heads with their separate temperature coefficients, the cap_cmim area and perimeter terms, and the body capacitance of the R8 and R9 chains. Each op-amp's 1/A at 10 kHz is read in the same circuit from its own input and output nodes (``biquad.response_deck``), so the model sees the op-amps with their real loads and their bias from the bias cell.

.. list-table:: Model against biquad_ac at the corners, from test_model_against_biquad_ac_at_corners
   :header-rows: 1

   * - Corner
     - Band Q, model
     - q, ngspice
     - Gain error, model (%)
     - Gain error, ngspice (%)
     - f0 error, model (%)
     - f0 error, ngspice (%)
   * - tt
     - 4.9944
     - 4.9949
     - -0.032
     - -0.019
     - -0.086
     - -0.086
   * - ss_cold
     - 4.9885
     - 4.9891
     - -0.157
     - -0.143
     - -16.564
     - -16.564
   * - ff_hot
     - 5.0033
     - 5.0037
     - +0.155
     - +0.167
     - +20.761
     - +20.762
   * - ss_hot_fast_rc
     - 5.0070
     - 5.0073
     - +0.230
     - +0.242
     - +20.756
     - +20.757
   * - ff_cold_slow_rc
     - 4.9849
     - 4.9855
     - -0.230
     - -0.217
     - -16.560
     - -16.561

The test holds Q within 0.05% at tt and 0.1% at the other corners, f0 within 0.1% and the gain error within 0.1 points. The model's Q is 0.006% to 0.012% low, its f0 within 0.001 points and its centre gain 0.012 to 0.014 points low at every corner. Before the summer chains carried their body capacitance, the model was 0.05% high in Q and 0.05% low in f0 throughout. R2 alone is 18 units of 1 um width and carries 490 fF. test_body_capacitance_of_the_summer_resistors_makes_the_gap replaces these four chains by ideal resistors of the same value in a copy and leaves their body capacitance out of the model too: then the two agree to 0.010% in Q (4.9974 against 4.9979) and to 0.001 points of f0 error.

Sensitivities at tt come from central differences of 1% in ngspice. A resistor step lengthens every unit of its chain so that the chain moves by exactly 1%, and a capacitor step resizes every unit. The ngspice figures are taken from a 41-point sweep over w0 plus and minus 10% with ``model.sweep_figures``. Lengthening a chain adds body capacitance as well, 0.99% for a 1% step of R8, so the model's figure for each resistor is S of R plus that share of S of its Cp. The test holds each figure within 10% of its magnitude or 0.002, whichever is larger.

.. list-table:: Sensitivities at tt, model against ngspice, from test_sensitivities_against_central_differences
   :header-rows: 1

   * - x
     - S of Q
     - S of w0
     - S of centre gain
   * - R1
     - -0.9004 / -0.9005
     - +0.0007 / +0.0008
     - -0.9997 / -0.9998
   * - R2
     - +0.8993 / +0.8995
     - +0.0004 / +0.0005
     - +0.9998 / +1.0000
   * - R
     - +0.0049 / +0.0049
     - +0.5003 / +0.5003
     - +0.0053 / +0.0052
   * - R3
     - -0.0162 / -0.0161
     - -0.5005 / -0.5005
     - -0.0167 / -0.0166
   * - R8
     - +0.5128 / +0.5127
     - -0.4998 / -0.4998
     - +0.0130 / +0.0129
   * - R9
     - -0.4859 / -0.4861
     - -0.4994 / -0.4994
     - +0.0135 / +0.0133
   * - C1
     - +0.4876 / +0.4876
     - -0.5003 / -0.5003
     - -0.0127 / -0.0127
   * - C2
     - -0.5116 / -0.5118
     - -0.4994 / -0.4994
     - -0.0122 / -0.0124

The centre-gain sensitivities to R1 and R2 are equal and opposite in both, within 3e-4 in the model and 2e-4 in ngspice. A sign error in a compensation term would show in the small centre-gain figures of R, R3, R8, R9, C1 and C2, which are 0.005 to 0.017 against a tolerance of 0.002.

Without Rz1, Rz2 and Cx (test_uncompensated_centre_gain), the centre gain of the transistor-level biquad is +3.73% off in ngspice and +3.71% in the model, and Q is 5.1785 against 5.1779.

The figures of this section come from one run of tests/test_biquad_model.py with its printout, at commit 0dee78f.

Q after extraction
------------------

With the extracted wiring added, the model's Q used to be 0.13% to 0.14% above the extracted biquad at every corner, while its centre gain agreed within 0.017 points (design review, fault 2 of the sizing tool). A fit of one second-order section to the extracted response at review had given a pole Q 0.1% above the bench's, so the model might have reported the pole Q where biquad_ac measures the band Q. It does not: ``model.analyse`` gives both, and they differ by 0.02% (table below), while test_band_q_is_pole_q_of_one_section holds them equal to the hand formula of one section, Q = (R1 + R2) R3 / (R1 (R + R3)), at Q of 5 and 2.

The cause was found by removing parts of the wiring from copies of the extracted netlist and simulating biquad_ac at tt, against the model with the same parts removed. These runs were made once, outside CI, on the extracted netlist of the sign-off build before this change, and their decks are not kept. With all the wiring removed, biquad_ac gave Q = 4.99388 and the model with the summer chains' body capacitance 4.99390. Without the 13.7 fF from HP to A2- alone, the extracted Q rose by 0.035%, while the model had counted that coupling as capacitance from A2- to ground, where it moved Q by less than 0.001%. Three terms were missing, and the table adds them to the model one at a time, at tt on the extracted biquad of the CI run named in doc/biquad.rst.

.. list-table:: The model's Q at tt after extraction, as each missing term is added
   :header-rows: 1

   * - Model
     - Band Q
     - Pole Q
     - f0 error (%)
   * - with the wiring, as before
     - 5.0026
     - 5.0033
     - -0.603
   * - and the body capacitance of R1, R2, R3 and R
     - 4.9996
     - 5.0007
     - -0.558
   * - and HP to A2-, 13.7 fF, as its own element
     - 4.9978
     - 4.9989
     - -0.523
   * - and A0- to A1- and A2-, 2.5 fF and 16.7 fF, as their own elements
     - 4.9958
     - 4.9968
     - -0.523
   * - biquad_ac on the extracted netlist
     - 4.9960
     -
     - -0.527

The summer chains carry 55 fF (R1), 490 fF (R2) and 38 fF each (R3 and R) of body capacitance, which delays the summer. On the schematic the same term made the model 0.05% high in Q, which test_body_capacitance_of_the_summer_resistors_makes_the_gap had shown. HP into A2- feeds the high-pass signal into the second integrator, and A0- carries the signal of A0+, so neither coupling is a capacitance to ground. The three terms move Q by -0.060%, -0.036% and -0.041%. The same steps at the other four corners move it by -0.12% to -0.15% in all, and leave the model within 0.010% of the extracted Q at every corner (doc/biquad.rst). The figures of the table come from the model's functions on the wiring that ``python -m lepsizer.coupling`` reads, in a one-off script outside CI.
