Design review
=============

This page keeps one row for each finding of the design review that preceded the project and for each case of the second review, which came as an issue, and one for each defect found later. Each row gives the failing case, how the project handles it, and the test or run that covers it. Where that test or run does not exist yet, the row says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - With op-amps of K = 1000 and 8 MHz and the rppd parasitics of R8 and R9, Q is 2.8% high at tt and the band-pass centre gain 2.8% off the drawn -R2/R1. Trimming Q with R2/R1 or tau1/tau2 leaves the centre gain 2.7% off, because every non-ideal term enters the damping term of D(p) and so moves the centre gain by the fractional Q error. The report's statement at the end of Sec. VI that the gains do not affect T2(j w0) holds only for infinite K.
     - high
     - Cancel the excess phase in the circuit with Rz1 and Rz2 in series with C1 and C2 and Cx across R3, and pre-distort only a residue below 0.3%.
     - test_centre_gain_error_follows_q_error in tests/test_model.py checks in the model that bp_gain_error equals 100 (Q/Qd - 1) for op-amps of finite K and wt within 0.15 percentage points, because the two agree only to leading order in Q/K. test_centre_gain_error_is_minus_2q_over_k checks about -2Q/K at K = 1000 with no op-amp pole. test_uncompensated_centre_gain_in_ngspice simulates the plan without Rz and Cx, with VCVS op-amps of K = 1000 and 8 MHz, and expects a centre-gain error between +2% and +3.5% that matches the model within 0.01 percentage points. On the transistor-level biquad, test_uncompensated_centre_gain in tests/test_biquad_model.py removes Rz and Cx from a copy of the schematic and gives +3.73% in ngspice against +3.71% in the model. With them, biquad_ac gives -0.22% to +0.24% over the five corners on the schematic and -0.12% to +0.36% on the extracted biquad in sign-off (doc/biquad.rst).
   * - 2
     - The specification's 60 dB alone gives a centre-gain error of -2Q/K = -1%, the whole window, before R2/R1 mismatch.
     - high
     - The op-amp is designed for 72 dB at every corner with the 160 kOhm load, with L of 2 um on the input pair. The sizing takes the 72 dB from the model, as the gain at which the gain term reaches -0.25%.
     - The sign-off goal on spec.opamp_dc_gain holds the extracted op-amp to 72 dB at its worst corner (80.4 dB at ss_hot_fast_rc, doc/opamp.rst). In the biquad the op-amps' DC gain moves the centre gain by -0.045% at tt (the budget of doc/biquad.rst). test_centre_gain_over_mismatch_with_60_and_72_db in tests/test_biquad_model.py runs biquad_ac over 30 mismatch samples on the drawn biquad with single-pole op-amps of 8.77 MHz: at K = 1000 the error runs from -1.140% to -0.803% (mean -0.997%, so samples leave the window), at K = 4000 from -0.398% to -0.057% (mean -0.254%). The sign-off row bp_gain_mismatch runs the extracted transistor-level biquad, with a largest error of 0.295% over 30 samples (0.228% on the schematic).
   * - 3
     - R1/R2 mismatch at 0.5 um is 0.23% at 1 sigma, because the kit's width term is as large as its sheet term there.
     - medium
     - R1 and R2 are drawn 1 um wide, and the tool reads both mismatch terms from the kit.
     - ``lepsizer size`` predicts a sigma of R2/R1 of 0.096% for the drawn 2 and 18 units of 1 um by 194 um. test_ratio_sigma_as_predicted in tests/test_biquad_benches.py runs the two drawn chains over 40 mismatch samples and gets 0.082%, within its 35% tolerance.
   * - 4
     - The bias budget assumed I RB = 0.25 V, but 5 uA in 10 to 20 kOhm is 60 to 80 mV, in moderate inversion, and a 40-sample run of the plan's sizes gave a branch sigma/mean of 1.18% to 1.27%.
     - high
     - RB 4 um wide, large core devices at gm/ID of 5 or less, the sensitivity taken from a simulation of the sized core, and 0.75% budgeted.
     - ``lepsizer size`` simulates the sized core with a 1 mV source in series with each gate and a 1% step of RB, and sums the branch sigma from these sensitivities (0.53% for the chosen core, doc/bias.rst). test_branch_sigma_as_predicted in tests/test_bias.py holds that prediction within 35% of a 30-sample bias_dc run at tt (0.54%). The sign-off rows bias_branch_1 to 3 run bias_dc over 30 mismatch samples on the extracted cell. The core runs at the input pair's gm/ID with L = 8 um, so its unit device is 2370 um^2, not the plan's 1000 um^2, and the PMOS devices are 176 um^2 at gm/ID = 5.
   * - 5
     - The fault in the gain term of the Q formula is below what the q row or a transistor-level comparison resolves at K = 1000 to 3000.
     - medium
     - The fault's test is a VCVS biquad at K = 20 and 50 and the report's Eq. 15 case, with 10% steps on K and 0.5% on Q.
     - test_q_formula_against_ngspice_at_low_gain in tests/test_model.py compares the closed-form Q and the model with ngspice at K = 20 and 50, the Eq. 15 case and three cases of unequal gains. The [[fault]] q_gain_term of the sign-off configuration applies tests/faults/q_gain_term.patch to a copy and sign-off checks that this test then fails. test_gain_sensitivities_against_ngspice_at_low_gain takes 10% steps on K.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Held for the plan
     - Handling
     - Test or run that covers it
   * - 1
     - A reference that never starts can score a start-up ratio of 1, because bias_tran divides by an operating point that may itself be the zero-current state.
     - yes, the plan does not say which operating point
     - The rule is in the bias description (doc/bias.rst): the denominator comes from an operating point forced into the running state, and the bench fails unless that current agrees with the predicted branch current.
     - benches/bias_tran.sp divides by an operating point with a .nodeset at the sized design's core gate voltages, and its post script ``lepsizer.startup`` fails the run unless that current lies within half to twice the predicted branch current (the review of the bias and biquad step loosened the plan's 10% to this, finding 7 below). tests/test_startup.py covers the limits and bad inputs of the post script. The startup_removed [[fault]] removes the start-up circuit and sign-off checks that bias_startup then fails.

Review of the bias and biquad step
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 6
     - A few femtofarads that bypass R8 or R9 move the centre gain by about 0.025% per fF, and an interleaved capacitor array can put 28 fF of such coupling in place.
     - medium
     - The model takes the three couplings as inputs (Chn1, Cbn2 and Cln1, doc/model.rst). The capacitor array puts C1 and C2 in whole columns, ABBA, so the two couplings of neighbouring columns, of opposite effect, balance, and the channel keeps the output trunks two empty pitches from the virtual grounds (doc/layout.rst). ``python -m lepsizer.coupling`` reads the couplings from the extracted netlist, and ``lepsizer compare biquad`` adds them with the rest of the extracted wiring to the model. Rz1 and Rz2 were not re-sized, since the extracted residue leaves 0.641 points of the window (doc/biquad.rst).
     - The sign-off bench biquad_coupling prints the couplings of the extracted biquad, and the goal on spec.bypass_net holds their net within 4 fF: -2.697 fF, with 0.873 fF from BP to m2 and 0.871 fF from LP to m1 in the array. test_bypass_couplings_against_ngspice in tests/test_model.py holds the model's -0.247, -0.247 and +0.249 points per 10 fF within 0.005 points of a VCVS bench, and tests/test_coupling.py holds the script's signs to the model's. The model with the extracted wiring follows the extracted biquad's centre gain within 0.014 points at every corner (doc/biquad.rst).
   * - 7
     - bias_tran failing a running current more than 10% off the prediction would fail a working cell on body effect or table error.
     - medium
     - The post script of bias_tran only rejects a running current outside half to twice the prediction, which still rejects the zero-current state by orders of magnitude. The 10% agreement is a pytest check.
     - test_branch_current_as_predicted in tests/test_bias.py at tt, ff_hot and ss_hot_fast_rc (largest difference 5.9%, at ff_hot); bias_tran at every corner in sign-off; the startup_removed fault, which on the schematic gives ratios of 9e-5 at tt and ss_cold and 6e-5 at ff_cold_slow_rc, while leakage starts the core at 125 C.
   * - 8
     - A rebuilt check of schematics that CI annotates itself cannot fail, and a fault build that annotates a schematic with a missing instance crashes.
     - medium
     - ``lepsizer annotate`` writes only to build/xschem/, the build netlists from there, and ``make schematics`` updates the committed schematics at design time. The startup_removed fault netlists the patched xschem/bias.sch directly.
     - The [[rebuilt]] entry of signoff/biquad.toml compares xschem/*.sch with build/xschem/*.sch on every run; tests/test_annotate.py shows a changed value reaching the copy and a missing instance refused with nothing written.
   * - 9
     - A capacitor unit drawn a little small passes LVS and every row.
     - medium
     - The integrator_capacitor fault leaves one unit of C1 out, about 3%, which LVS catches. The blind spot stays: one unit of 19 um x 19 um is -0.30% of C1, within LVS's 1% on merged units, and the model gives -0.15% of Q, +0.004 points of centre gain and +0.15% of f0 for it, so no row catches it either.
     - The [[fault]] integrator_capacitor of the sign-off configuration: LVS fails the patched biquad on C1's area (12400 um^2 against 12800 um^2). For the blind spot a copy of the generator drew the first unit of C1 at 19 um x 19 um, joined to its column on Metal5, and LVS and DRC of the biquad passed. That copy is not kept as a test, since a fault that passes every check cannot be one.
   * - 10
     - The model-against-ngspice tolerances of the plan cannot see a sign error in the compensation terms.
     - medium
     - The model takes each op-amp as its inverse gain at f0, simulated in the biquad. Q is compared within 0.05% at tt and 0.1% at the other corners, the centre-gain error within 0.1 points and each sensitivity within 10% of its magnitude or 0.002. biquad_ac resolves q and the gain error by sweeping 2001 points from 6 kHz to 16 kHz.
     - tests/test_biquad_model.py: the five corners (largest differences 0.012% of Q and 0.013 points of gain error), central differences of 1% on R1, R2, R, R3, R8, R9, C1 and C2 at tt, and the uncompensated biquad. test_biquad_ac_agrees_with_a_finer_sweep in tests/test_biquad_benches.py compares the bench with a sweep ten times finer (1e-5 on q, 0.0005 points on the gain error). On the extracted biquad, ``lepsizer compare biquad`` gives Q within 0.014%, the centre-gain error within 0.014 points and f0 within 0.005 points with the extracted wiring added, and with the drawn elements alone Q 0.03% to 0.06% low and the centre gain up to 0.15 points off (doc/biquad.rst).
   * - 11
     - With a fixed bias current the compensated biquad's centre gain moves from +0.03% at tt to +0.66% at ss and 125 C and -0.34% at ff and -40 C, because wt falls when hot.
     - high
     - The op-amps take their bias from the constant-gm cell, whose unit device runs at the input pair's gm/ID, so wt RB Cc holds within the 10% design target.
     - ``lepsizer compare bias`` and test_tracking_spread_as_predicted in tests/test_bias.py: wt RB Cc spreads 8.3% over the five corners on the schematic (10.3% predicted), with wt from the op-amp's gain at 100 kHz when biased from the cell (doc/bias.rst). biquad_ac at the five corners gives centre-gain errors from -0.22% at ff_cold_slow_rc to +0.24% at ss_hot_fast_rc on the schematic, and from -0.12% to +0.36% at the same corners on the extracted biquad (doc/biquad.rst).

Review of the sizing tool
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - A band-pass target at a few kilohertz with a Q above 5 was sized with over 160 units in each integrator and R8 near 800 kOhm, and DRC failed MIM.gR with 180,220 um^2, although LVS and extraction passed.
     - high
     - The sizing counts every MIM plate that the layout draws and keeps the total within 87,400 um^2, half of MIM.gR. Where C1 and C2 do not fit, it lowers their count and raises R8 and R9, up to a body-capacitance share of 5% of Q, and refuses a target past that with the figure. It prints the total and the resistor noise that C implies (doc/biquad.rst).
     - tests/test_biquad_sizing.py: the 1 kHz, Q 8 target sized within the budget with its total printed, the budget just met and just missed, the 800 Hz target refused past the 5% share, the cells alone past the budget, refusal before the bias is sized, and the noise against ngspice. test_mim_area_as_sized in tests/test_layout_biquad.py holds the count against the MIM area of the drawn biquad. The 1 kHz target passed DRC, MIM.gR included, and LVS in a one-off sign-off run outside CI.
   * - 2
     - With the extracted wiring the model's Q was 0.13% to 0.14% above the extracted biquad at every corner, with no cause known.
     - medium
     - The model's band Q and pole Q differ by only 0.02%, so the reading was not the cause. The model lacked the body capacitance of R1, R2, R3 and R (-0.06% of Q), and counted HP to A2- (13.7 fF) and A0- to A1- and A2- (2.5 fF and 16.7 fF) as capacitance to ground, where each carries signal (-0.04% of Q each). All three are in the model now, and ``lepsizer compare biquad`` prints the pole Q beside the band Q (doc/model.rst).
     - test_model_against_biquad_ac_at_corners in tests/test_biquad_model.py holds the model's Q within 0.05% of biquad_ac on the schematic at tt. test_band_q_is_pole_q_of_one_section in tests/test_model.py holds both figures against the hand formula of one section, test_summer_bodies_against_ngspice and test_wiring_against_ngspice hold the new elements against a VCVS bench, and tests/test_coupling.py reads HP to A2- and A0- to A1- and A2- from a stand-in netlist. After extraction the model's Q is within 0.014% at every corner (doc/biquad.rst).

Review of the studies and the f0 trim
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 12
     - Trimming R8 and R9 alone leaves the body-capacitance term uncompensated, since R8 Cp/6 grows with the square of the active length. R8 and R9 lengthened until f0 returned to 10 kHz moved the extracted biquad's centre gain from +0.355% to +0.838% at ss_hot_fast_rc and from -0.124% to -0.588% at ff_cold_slow_rc.
     - high
     - A branch of a rppd and a transmission gate beside Rz1 and Rz2 for every bit of the code, closed with it, so that the lead falls as R8 shortens. The branches' conductances, one for every bit, are fitted in the model over the codes at tt, and each gate is 2% of its branch (doc/trim.rst). Halving R8 and R9 and doubling C1 and C2 was simulated too and left more than 0.1 point.
     - ``lepsizer trim --emulate`` at commit 3cff0ee ran the trimmed biquad at the four extreme corners with and without the branches in ngspice, on the design-time netlist of that commit (doc/trim.rst); the option left with the design-time copy. The sign-off rows bp_gain_trimmed and bp_gain_trimmed_mismatch hold the trimmed centre gain after extraction at every corner and sample (doc/biquad.rst).
   * - 13
     - Switches sized to keep their resistance under 0.2% of R8, 15 um or more, sit 0.65 to 1.0 of the way along R8, where a capacitance counts with x(1 - x). Over the codes they would move Q and the centre gain by 0.13% to 0.99%, not monotonic in the code.
     - high
     - Each gate's resistance is 3% of its own segment, so the gates follow the binary weights, from 0.47 um at T6 next to the fixed part to 29.9 um at T0 next to the virtual ground, where a capacitance counts least. The gates' capacitance, on and off, is in the model, and the lead branches take the centre gain's move with each bit.
     - The sweep of every code at every corner on the biquad's schematic, ``lepsizer trim --sweep`` (doc/trim.rst), and test_model_against_ngspice_at_eight_codes in tests/test_trim.py, which holds the model's Q within 0.1% and its centre gain within 0.1 point of ngspice.
   * - 14
     - With the kit's _stat sections loaded before its _mismatch sections, every seed simulates the typical circuit, and the only sign is a "redefinition of .subckt ... ignored" warning. The study would report an f0 sigma of zero and full yield.
     - medium
     - lepsizer/study.py loads the _mismatch sections of hv MOS, rppd and cap_cmim first and the _stat sections after. A probe deck with two alike hv NMOS, rppd and cap_cmim runs with every seed of the process study, and the study fails when the alike MOS or rppd of one sample agree, when two seeds draw the same sample, or when the f0 sigma comes out under 3%. In this order cap_cmim keeps its process spread but loses its mismatch, 0.05% for a 20 um unit, which the study leaves out (doc/study.rst).
     - tests/test_study.py: test_two_seeds_differ on the probe deck, test_statistical_sections_first_draw_nothing with the other order, which the check refuses, and test_f0_spread_just_under_three_percent_fails. test_alike_capacitors_differ_over_process_and_mismatch is a listed miss. The probe of every seed of the study run passed (doc/study.rst).
   * - 15
     - The drift budget of the row with the code found at 27 C took 170 ppm/K alone, while the extracted f0 falls 2.02% to 125 C and rises 0.97% to -40 C. With half of a 6-bit step this gave -2.46% at ff, wcs, 125 C against the 2.5% limit, before the switches' drift.
     - medium
     - 7 bits with every step under 0.5% at every corner, and the search at 27 C aimed at 0.5% above 10 kHz. The gates' share of 3% keeps their drift small where most are closed, at the cold corners.
     - benches/biquad_trim.sp, a sign-off bench, holds the search and the held figure, and test_search_bench_finds_the_predicted_code_at_tt in tests/test_trim.py runs it on the schematic. The row f0_trim_held is met after extraction at the five corners (doc/biquad.rst).
   * - 16
     - Two crossing cases cannot run as written. ``signoff sim --corner`` takes only the configuration's corners and ``--at`` cannot change the process, so sf and fs need another route. bias_tran hard-coded a 10 us ramp and read the current at 200 us, where a 1 ms ramp has VDD at 0.66 V, a false start-up failure.
     - low
     - benches/bias_tran.sp takes the ramp as the parameter ramp, 10 us unless sign-off's ``--at ramp=`` sets it, and reads the current 200 us after the ramp ends. lepsizer/crossings.py runs the sf and fs cases through lepsizer.spice on sign-off's own decks of a typical run, with the MOS and passive sections, the temperature and the supply swapped.
     - tests/test_crossings.py holds the cases, the swapped decks and the verdicts. The crossings run of doc/crossings.rst ran bias_tran with ramps of 1 us, 10 us and 1 ms at every case.

Defects found later
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Defect
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - HP load
     - 20 pF on HP oscillates at ff_hot, since A0 has little phase margin.
     - medium
     - None in the circuit. The port tables name the load the outputs are for.
     - None, since no bench loads an output.
