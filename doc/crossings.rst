Crossings
=========

The specification binds at 3.3 V and at its five corners. Before those count as closed, each block's shortest benches ran once on the extracted netlists at the crossings of the specification's ranges, with the supply from 3.0 V to 3.6 V. ``make crossings`` runs the sign-off and then ``python -m lepsizer.crossings``, which writes build/crossings/results.csv, report.md and tables.rst. It stays out of CI. Its tests, tests/test_crossings.py, run in CI.

.. list-table:: Cases
   :header-rows: 1

   * - Case
     - MOS
     - R and C
     - Temperature (C)
     - Supply (V)
     - Run through
   * - slow_cold_low_supply
     - ss
     - wcs
     - -40
     - 3.0
     - ss_cold
   * - fast_hot_low_supply
     - ff
     - bcs
     - 125
     - 3.0
     - ff_hot
   * - fast_hot_high_supply
     - ff
     - bcs
     - 125
     - 3.6
     - ff_hot
   * - slow_mos_fast_rc_cold
     - ss
     - bcs
     - -40
     - 3.0
     - ss_hot_fast_rc
   * - fast_mos_slow_rc_hot
     - ff
     - wcs
     - 125
     - 3.3
     - ff_cold_slow_rc
   * - sf_wcs_cold, sf_wcs_hot, sf_bcs_cold, sf_bcs_hot, and the same four of fs
     - sf, fs
     - wcs, bcs
     - -40, 125
     - 3.0
     - lepsizer.spice

Method
------

A case that shares the MOS and the passives of a corner of the configuration runs through ``signoff sim signoff/biquad.toml BENCH --corner CORNER --at temp=T --at vdd=V --samples 0``, which takes sign-off's extracted netlists and kit set-up and moves only the temperature and the supply. ``signoff sim --corner`` takes only the configuration's corners, so the skewed MOS cases run through lepsizer.spice on sign-off's own decks of a typical run at 3.0 V, with the MOS, resistor and capacitor sections, the temperature and the supply swapped (design review, finding 16). The bias_tran runs of these cases pass the same check as sign-off's post script, the running current within half to twice the prediction at tt.

The benches are opamp_dc and opamp_ac for the op-amp, bias_dc and bias_tran for the bias, and biquad_op and biquad_ac for the biquad. bias_tran takes the supply ramp as its parameter ramp and reads the current 200 us after the ramp ends, and every case runs it with ramps of 1 us, 10 us (the specification's) and 1 ms. benches/opamp_headroom.sp, which is no sign-off bench, runs at every case through lepsizer.spice on sign-off's header of opamp_dc: it gives the voltage of the tail node at VCM and the input range over which the op-amp, as a unity follower with its 160 kOhm load, holds its output within 10 mV of the input with a slope near one.

Each figure is judged against the specification's row on it: Q from 4.75 to 5.25, the centre-gain error within 1%, the supply current under 300 uA, the op-amp's gain above 60 dB, the start-up ratio from 0.95 to 1.05, and, for one run, the offset within the 5 mV window of its 3-sigma row. The untrimmed f0 is a stretch row and is reported. The branch rows of the bias are sigma over mean of samples and say nothing of one run.

Results
-------

Every row holds at every case, and no block stopped working, so nothing was mended and no case was added to signoff/biquad.toml. The tables give every figure. A mark follows a figure that misses its row; the untrimmed f0 misses its stretch row at every case, as at the extreme corners.

.. list-table:: opamp
   :header-rows: 1

   * - case
     - opamp_dc.offset_mv
     - opamp_dc.idd_ua
     - opamp_ac.dc_gain_db
     - opamp_ac.gbw_mhz
     - opamp_ac.phase_margin_deg
     - opamp_headroom.tail_v
     - opamp_headroom.follower_low_v
     - opamp_headroom.follower_high_v
   * - slow_cold_low_supply
     - -0.018261
     - 40.286
     - 83.179
     - 8.8885
     - 77.19
     - 0.62971
     - 0.36
     - 2.94
   * - fast_hot_low_supply
     - -0.043404
     - 40.448
     - 80.472
     - 6.5897
     - 57.472
     - 0.8174
     - 0.07
     - 2.93
   * - fast_hot_high_supply
     - -0.042188
     - 40.616
     - 80.535
     - 6.6848
     - 57.312
     - 1.0616
     - 0.08
     - 3.53
   * - slow_mos_fast_rc_cold
     - -0.018261
     - 40.286
     - 83.179
     - 9.669
     - 64.497
     - 0.62971
     - 0.36
     - 2.94
   * - fast_mos_slow_rc_hot
     - -0.042648
     - 40.535
     - 80.534
     - 5.8738
     - 68.477
     - 0.93906
     - 0.07
     - 3.23
   * - sf_wcs_cold
     - -0.0051285
     - 40.325
     - 83.464
     - 9.0667
     - 77.729
     - 0.65016
     - 0.34
     - 2.94
   * - sf_wcs_hot
     - -0.047945
     - 40.348
     - 80.473
     - 5.6643
     - 68.717
     - 0.75572
     - 0.11
     - 2.93
   * - sf_bcs_cold
     - -0.0051285
     - 40.325
     - 83.464
     - 9.8246
     - 65.001
     - 0.65016
     - 0.34
     - 2.94
   * - sf_bcs_hot
     - -0.047945
     - 40.348
     - 80.473
     - 6.4257
     - 57.813
     - 0.75572
     - 0.11
     - 2.93
   * - fs_wcs_cold
     - -0.013739
     - 40.408
     - 83.189
     - 9.226
     - 77.033
     - 0.69166
     - 0.29
     - 2.94
   * - fs_wcs_hot
     - -0.056668
     - 40.413
     - 80.342
     - 5.7476
     - 68.037
     - 0.79624
     - 0.07
     - 2.92
   * - fs_bcs_cold
     - -0.013739
     - 40.408
     - 83.189
     - 9.971
     - 64.214
     - 0.69166
     - 0.29
     - 2.94
   * - fs_bcs_hot
     - -0.056668
     - 40.413
     - 80.342
     - 6.5116
     - 57.039
     - 0.79624
     - 0.07
     - 2.92

.. list-table:: bias
   :header-rows: 1

   * - case
     - bias_dc.i_branch1_ua
     - bias_dc.i_branch2_ua
     - bias_dc.i_branch3_ua
     - bias_dc.vcm_v
     - bias_tran.i_running_ua
     - bias_tran.startup_ratio
   * - slow_cold_low_supply
     - 3.8037
     - 3.8037
     - 3.8037
     - 1.5
     -
     -
   * - slow_cold_low_supply ramp 10u
     -
     -
     -
     -
     - 3.8037
     - 1
   * - slow_cold_low_supply ramp 1m
     -
     -
     -
     -
     - 3.8037
     - 1
   * - slow_cold_low_supply ramp 1u
     -
     -
     -
     -
     - 3.8037
     - 0.99971
   * - fast_hot_low_supply
     - 7.3493
     - 7.3493
     - 7.3493
     - 1.5
     -
     -
   * - fast_hot_low_supply ramp 10u
     -
     -
     -
     -
     - 7.3493
     - 1
   * - fast_hot_low_supply ramp 1m
     -
     -
     -
     -
     - 7.3493
     - 1
   * - fast_hot_low_supply ramp 1u
     -
     -
     -
     -
     - 7.3493
     - 0.99981
   * - fast_hot_high_supply
     - 7.4059
     - 7.4059
     - 7.4059
     - 1.8
     -
     -
   * - fast_hot_high_supply ramp 10u
     -
     -
     -
     -
     - 7.4059
     - 0.99999
   * - fast_hot_high_supply ramp 1m
     -
     -
     -
     -
     - 7.4059
     - 1
   * - fast_hot_high_supply ramp 1u
     -
     -
     -
     -
     - 7.4059
     - 1.0002
   * - slow_mos_fast_rc_cold
     - 4.8873
     - 4.8873
     - 4.8873
     - 1.5
     -
     -
   * - slow_mos_fast_rc_cold ramp 10u
     -
     -
     -
     -
     - 4.8873
     - 1
   * - slow_mos_fast_rc_cold ramp 1m
     -
     -
     -
     -
     - 4.8873
     - 1
   * - slow_mos_fast_rc_cold ramp 1u
     -
     -
     -
     -
     - 4.8873
     - 0.99983
   * - fast_mos_slow_rc_hot
     - 5.8121
     - 5.8121
     - 5.8121
     - 1.65
     -
     -
   * - fast_mos_slow_rc_hot ramp 10u
     -
     -
     -
     -
     - 5.8121
     - 1
   * - fast_mos_slow_rc_hot ramp 1m
     -
     -
     -
     -
     - 5.8121
     - 1
   * - fast_mos_slow_rc_hot ramp 1u
     -
     -
     -
     -
     - 5.8121
     - 1.0002
   * - sf_wcs_cold
     - 3.7942
     - 3.7942
     - 3.7942
     - 1.5
     -
     -
   * - sf_wcs_hot
     - 5.8489
     - 5.8489
     - 5.8489
     - 1.5
     -
     -
   * - sf_bcs_cold
     - 4.872
     - 4.872
     - 4.872
     - 1.5
     -
     -
   * - sf_bcs_hot
     - 7.4325
     - 7.4325
     - 7.4325
     - 1.5
     -
     -
   * - fs_wcs_cold
     - 3.7614
     - 3.7614
     - 3.7614
     - 1.5
     -
     -
   * - fs_wcs_hot
     - 5.8073
     - 5.8073
     - 5.8073
     - 1.5
     -
     -
   * - fs_bcs_cold
     - 4.8233
     - 4.8233
     - 4.8233
     - 1.5
     -
     -
   * - fs_bcs_hot
     - 7.3707
     - 7.3707
     - 7.3707
     - 1.5
     -
     -
   * - sf_wcs_cold ramp 10u
     -
     -
     -
     -
     - 3.7942
     - 1
   * - sf_wcs_hot ramp 10u
     -
     -
     -
     -
     - 5.8489
     - 0.99999
   * - sf_bcs_cold ramp 10u
     -
     -
     -
     -
     - 4.872
     - 1
   * - sf_bcs_hot ramp 10u
     -
     -
     -
     -
     - 7.4325
     - 0.99999
   * - fs_wcs_cold ramp 10u
     -
     -
     -
     -
     - 3.7614
     - 1
   * - fs_wcs_hot ramp 10u
     -
     -
     -
     -
     - 5.8073
     - 1
   * - fs_bcs_cold ramp 10u
     -
     -
     -
     -
     - 4.8233
     - 1
   * - fs_bcs_hot ramp 10u
     -
     -
     -
     -
     - 7.3707
     - 0.99999
   * - sf_wcs_cold ramp 1m
     -
     -
     -
     -
     - 3.7942
     - 1
   * - sf_wcs_hot ramp 1m
     -
     -
     -
     -
     - 5.8489
     - 1
   * - sf_bcs_cold ramp 1m
     -
     -
     -
     -
     - 4.872
     - 1
   * - sf_bcs_hot ramp 1m
     -
     -
     -
     -
     - 7.4325
     - 1
   * - fs_wcs_cold ramp 1m
     -
     -
     -
     -
     - 3.7614
     - 1
   * - fs_wcs_hot ramp 1m
     -
     -
     -
     -
     - 5.8073
     - 1
   * - fs_bcs_cold ramp 1m
     -
     -
     -
     -
     - 4.8233
     - 1
   * - fs_bcs_hot ramp 1m
     -
     -
     -
     -
     - 7.3707
     - 1
   * - sf_wcs_cold ramp 1u
     -
     -
     -
     -
     - 3.7942
     - 1.0001
   * - sf_wcs_hot ramp 1u
     -
     -
     -
     -
     - 5.8489
     - 0.99984
   * - sf_bcs_cold ramp 1u
     -
     -
     -
     -
     - 4.872
     - 1.0001
   * - sf_bcs_hot ramp 1u
     -
     -
     -
     -
     - 7.4325
     - 0.99978
   * - fs_wcs_cold ramp 1u
     -
     -
     -
     -
     - 3.7614
     - 0.99967
   * - fs_wcs_hot ramp 1u
     -
     -
     -
     -
     - 5.8073
     - 1.0001
   * - fs_bcs_cold ramp 1u
     -
     -
     -
     -
     - 4.8233
     - 0.9997
   * - fs_bcs_hot ramp 1u
     -
     -
     -
     -
     - 7.3707
     - 1.0002

.. list-table:: biquad
   :header-rows: 1

   * - case
     - biquad_op.idd_ua
     - biquad_ac.q
     - biquad_ac.bp_gain_error_pct
     - biquad_ac.f0_error_pct
   * - slow_cold_low_supply
     - 102.61
     - 4.9919
     - -0.0159
     - -16.903 (stretch missed)
   * - fast_hot_low_supply
     - 196.06
     - 5.0065
     - 0.30726
     - 20.166 (stretch missed)
   * - fast_hot_high_supply
     - 199
     - 5.004
     - 0.25779
     - 20.169 (stretch missed)
   * - slow_mos_fast_rc_cold
     - 131.44
     - 5.0076
     - 0.3333
     - 23.822 (stretch missed)
   * - fast_mos_slow_rc_hot
     - 156.01
     - 4.9895
     - -0.068422
     - -19.364 (stretch missed)
   * - sf_wcs_cold
     - 102.51
     - 4.9909
     - -0.037622
     - -16.902 (stretch missed)
   * - sf_wcs_hot
     - 156
     - 4.9933
     - 0.0097444
     - -19.367 (stretch missed)
   * - sf_bcs_cold
     - 131.21
     - 5.0066
     - 0.31108
     - 23.824 (stretch missed)
   * - sf_bcs_hot
     - 197.81
     - 5.0091
     - 0.36286
     - 20.162 (stretch missed)
   * - fs_wcs_cold
     - 101.82
     - 4.9893
     - -0.0694
     - -16.901 (stretch missed)
   * - fs_wcs_hot
     - 155.11
     - 4.9917
     - -0.022878
     - -19.366 (stretch missed)
   * - fs_bcs_cold
     - 130.15
     - 5.005
     - 0.27832
     - 23.825 (stretch missed)
   * - fs_bcs_hot
     - 196.44
     - 5.0075
     - 0.32883
     - 20.164 (stretch missed)

**Op-amp.** The gain stays at 80.3 dB or more and the single-run offset within 0.06 mV. The phase margin falls to 57.0 to 57.8 degrees at the four fast-passive hot cases, under the op-amp's own 60-degree target, as at the ff_hot and ss_hot_fast_rc corners (doc/opamp.rst); it is no row of the specification. The input pair and tail lose headroom at ss, -40 C and 3.0 V: the tail sits at 0.63 V at VCM, its lowest, against 1.06 V at ff, 125 C and 3.6 V, and the follower's range starts at 0.36 V there against 0.07 V to 0.11 V at the hot cases. At the top the follower holds to within 60 mV to 80 mV of VDD in every case, which bounds the output stage's swing there.

**Bias.** The branch currents run from 3.76 uA (fs_wcs_cold) to 7.43 uA (sf_bcs_hot). With RB at bcs and 125 C the core carries the most current, and the supply from 3.0 V to 3.6 V moves it by under 1%. VCM follows VDD/2. The start-up ratio stays from 0.9997 to 1.0002 for every ramp at every case, so the core starts with ramps from 1 us to 1 ms.

**Biquad.** Q runs from 4.989 to 5.009, the centre-gain error from -0.069% to +0.363% and the supply current from 101.8 uA to 199.0 uA. Passives against transistors widen the untrimmed f0 beyond the corners' -16.9% to +20.2%: -19.4% with wcs at 125 C and +23.8% with bcs at -40 C, because the rppd's own temperature drift adds to its corner. The trim of the next release must cover that range.

Run
---

The figures come from ``python -m lepsizer.crossings --workers 4`` on the sign-off build of the clean clone of 09ad02c named in doc/biquad.rst, with benches/bias_tran.sp and benches/opamp_headroom.sp of this page's commit, on 8 cores, in 328 s. The tables were written from its results.csv by the function that ``make crossings`` uses for build/crossings/tables.rst.
