Design review
=============

This page keeps one row for each finding of the design review that preceded the project and for each case of the second review, which came as an issue. Each row gives the failing case, how the project handles it, and the test or run that covers it. Where that test or run does not exist yet, the row says so.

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
     - test_centre_gain_error_follows_q_error in tests/test_model.py checks in the model that bp_gain_error equals 100 (Q/Qd - 1) for op-amps of finite K and wt within 0.15 percentage points, because the two agree only to leading order in Q/K. test_centre_gain_error_is_minus_2q_over_k checks about -2Q/K at K = 1000 with no op-amp pole. test_uncompensated_centre_gain_in_ngspice simulates the plan without Rz and Cx, with VCVS op-amps of K = 1000 and 8 MHz, and expects a centre-gain error between +2% and +3.5% that matches the model within 0.01 percentage points. biquad_ac at the five corners, schematic and extracted, does not exist yet, because the biquad is not built.
   * - 2
     - The specification's 60 dB alone gives a centre-gain error of -2Q/K = -1%, the whole window, before R2/R1 mismatch.
     - high
     - The op-amp is designed for 72 dB at every corner with the 160 kOhm load, with L of 2 um on the input pair. The sizing takes the 72 dB from the model, as the gain at which the gain term reaches -0.25%.
     - The sign-off goal on spec.opamp_dc_gain holds the extracted op-amp to 72 dB at its worst corner (79.2 dB at ss_hot_fast_rc, doc/opamp.rst). The biquad_ac mismatch rows with VCVS op-amps at K = 1000 and 4000 do not exist yet.
   * - 3
     - R1/R2 mismatch at 0.5 um is 0.23% at 1 sigma, because the kit's width term is as large as its sheet term there.
     - medium
     - R1 and R2 are drawn 1 um wide, and the tool reads both mismatch terms from the kit.
     - None yet. The resistor sizing and the 40-sample run of the two resistors are not built.
   * - 4
     - The bias budget assumed I RB = 0.25 V, but 5 uA in 10 to 20 kOhm is 60 to 80 mV, in moderate inversion, and a 40-sample run of the plan's sizes gave a branch sigma/mean of 1.18% to 1.27%.
     - high
     - RB 4 um wide, large core devices at gm/ID of 5 or less, the sensitivity taken from a simulation of the sized core, and 0.75% budgeted.
     - None yet. The bias cell, bias_dc and the core deck with a 1 mV gate source are not built.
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
     - None yet, because the bias cell and bias_tran are not built. The bias_startup row of signoff/pending says so.
