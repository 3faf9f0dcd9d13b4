Biquad datasheet
================

Written by ``lepsizer datasheet`` from the sign-off run of commit 2eefa79 (signoff 1.6c, verdict PASS) and its build/signoff/biquad/report.json and spec/values.csv; not edited by hand.

A three-op-amp state-variable biquad on the IHP SG13G2 3.3 V devices, with band-pass and low-pass outputs, sized for f0 = 10000 Hz, Q = 5, a band-pass centre gain of -9 and a low-pass DC gain of 1.8. It takes 3.3 V and 260805 um^2 of layout, bias cell and VCM included. Every figure below is of the extracted layout, with IN driven from an ideal source at mid-supply and the outputs unloaded. The outputs are for the next on-chip stage, with the whole load of each, the biquad's own resistors included, no heavier than the op-amp's design load of 160 kOhm in parallel with 2 pF. At tt those resistors load HP with 161 kOhm, BP with 452 kOhm and LP with 200 kOhm.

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
     - signal input, biased at mid-supply, driven from an ideal source in every figure
   * - HP
     - output
     - high-pass output of the summer, inside the loop, for no added resistance and at most 2 pF. A0 has little phase margin, so more capacitance makes the filter ring, and 20 pF oscillates at ff_hot.
   * - BP
     - output
     - band-pass output, for the next on-chip stage within the design load
   * - LP
     - output
     - low-pass output, for the next on-chip stage within the design load
   * - T0 to T6
     - input
     - f0 trim code, T0 the least significant bit, 0 V or VDD; a higher code raises f0

Specification
-------------

Each row with its limit, the figure nearest that limit over the corners and samples, where it was taken, and its margin. A row open in sign-off is on signoff/pending.

.. list-table:: Rows of the specification
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Where
     - Margin
     - Sign-off
   * - q
     - at least 4.75 and at most 5.25
     - 4.983
     - ff_cold_slow_rc
     - 0.2331
     - pass
   * - q_mismatch
     - at least 4.75 and at most 5.25
     - 4.986
     - tt sample 5
     - 0.2363
     - pass
   * - bp_gain
     - at least -1 % and at most 1 %
     - 0.3019 %
     - ss_hot_fast_rc
     - 0.6981
     - pass
   * - bp_gain_mismatch
     - at least -1 % and at most 1 %
     - -0.1656 %
     - tt sample 27
     - 0.8344
     - pass
   * - supply_current
     - at most 300 uA
     - 199.5 uA
     - ss_hot_fast_rc
     - 100.5
     - pass
   * - opamp_dc_gain
     - at least 60 dB
     - 80.41 dB
     - ss_hot_fast_rc
     - 20.41
     - pass
   * - integrator_offset
     - at least -5 mV and at most 5 mV, 3sigma of 30 samples
     - 2.752 mV
     - tt, 3sigma of 30 samples
     - 2.248
     - pass
   * - bias_branch_1
     - at most 0.01, sigma/mean of 30 samples
     - 0.004514
     - tt, sigma/mean of 30 samples
     - 0.005486
     - pass
   * - bias_branch_2
     - at most 0.01, sigma/mean of 30 samples
     - 0.004395
     - tt, sigma/mean of 30 samples
     - 0.005605
     - pass
   * - bias_branch_3
     - at most 0.01, sigma/mean of 30 samples
     - 0.0044
     - tt, sigma/mean of 30 samples
     - 0.0056
     - pass
   * - bias_startup
     - at least 0.95 and at most 1.05
     - 1
     - ff_cold_slow_rc
     - 0.04999
     - pass
   * - f0_trimmed
     - at least -1 % and at most 1 %
     - 0.1536 %
     - ss_cold
     - 0.8464
     - pass
   * - f0_trimmed_mismatch
     - at least -1 % and at most 1 %
     - 0.1782 %
     - tt sample 28
     - 0.8218
     - pass
   * - f0_trim_held
     - at least -2.5 % and at most 2.5 %
     - 1.953 %
     - ss_cold
     - 0.5467
     - pass
   * - q_trimmed
     - at least 4.75 and at most 5.25
     - 4.975
     - ff_cold_slow_rc
     - 0.2249
     - pass
   * - q_trimmed_mismatch
     - at least 4.75 and at most 5.25
     - 4.986
     - tt sample 5
     - 0.2364
     - pass
   * - bp_gain_trimmed
     - at least -1 % and at most 1 %
     - -0.3985 %
     - ff_cold_slow_rc
     - 0.6015
     - pass
   * - bp_gain_trimmed_mismatch
     - at least -1 % and at most 1 %
     - -0.1661 %
     - tt sample 8
     - 0.8339
     - pass

.. list-table:: Stretch rows, which gate nothing
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Where
     - Margin
     - Sign-off
   * - f0_untrimmed
     - at least -5 % and at most 5 %
     - 19.99 %
     - ff_hot
     - -14.99
     - 
   * - bypass_net
     - at least -4 fF and at most 4 fF
     - -1.343 fF
     - ff_cold_slow_rc
     - 2.657
     - 
   * - noise_bp
     - at most 100 uV
     - 91.69 uV
     - ss_hot_fast_rc
     - 8.312
     - 
   * - noise_lp
     - at most 100 uV
     - 92.15 uV
     - ss_hot_fast_rc
     - 7.849
     - 
   * - bp_swing
     - at least 1.2 V
     - 1.681 V
     - ss_hot_fast_rc
     - 0.481
     - 
   * - dynamic_range
     - at least 80 dB
     - 82.25 dB
     - ss_hot_fast_rc
     - 2.255
     - 
   * - psrr_bp
     - at least 0 dB
     - -14.12 dB
     - ss_hot_fast_rc
     - -14.12
     - 
   * - psrr_lp
     - at least 6 dB
     - 7.958 dB
     - ff_cold_slow_rc
     - 1.958
     - 
   * - lp_gain
     - at least -1 % and at most 1 %
     - 0.004569 %
     - ff_cold_slow_rc
     - 0.9954
     - 

Characterisation
----------------

.. list-table:: Characterisation at the five corners
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - ss_hot_fast_rc
     - ff_cold_slow_rc
   * - noise_bp (uV)
     - 75.61
     - not run
     - not run
     - 91.69
     - not run
   * - noise_lp (uV)
     - 75.87
     - not run
     - not run
     - 92.15
     - not run
   * - bp_swing (V)
     - 1.683
     - not run
     - not run
     - 1.681
     - not run
   * - dynamic_range (dB)
     - 83.94
     - not run
     - not run
     - 82.25
     - not run
   * - psrr_bp (dB)
     - -14.09
     - -14.06
     - -14.12
     - -14.12
     - -14.06
   * - psrr_lp (dB)
     - 7.958
     - 7.958
     - 7.963
     - 7.962
     - 7.958
   * - lp_gain (%)
     - 0.004211
     - 0.004336
     - 0.004202
     - 0.00389
     - 0.004569

A row runs only at the corners that the configuration names for it, with its reason there.

Response
--------

BP and LP over IN of the extracted biquad at the five corners, from an AC sweep that ``lepsizer datasheet`` runs; the plots are written by it.

.. image:: datasheet/bp.png
.. image:: datasheet/lp.png

Monte Carlo
-----------

The histograms of the Monte Carlo study (doc/study.rst).

.. image:: study/q.png
.. image:: study/bp_gain_error_pct.png
.. image:: study/f0_error_pct.png
.. image:: study/offset_mv.png
.. image:: study/f0_process.png
