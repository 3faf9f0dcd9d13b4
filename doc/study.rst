Monte Carlo study
=================

The specification asks for 20 to 60 fixed-seed Monte Carlo runs, and sign-off runs 30 mismatch samples at tt. This study goes further, outside CI, on the extracted netlists of a sign-off run: 60 mismatch samples at each of the five corners, and 60 samples of process and mismatch together at 27 C. For every sampled row it gives the statistics, the upper 95% bound of sigma carried to three sigma against the specification's limit, and the tool's prediction beside the measured sigma. ``make study`` runs sign-off and then ``python -m lepsizer.study``, which prints a line per batch and keeps the raw figures in build/study/. Its tests run in CI (tests/test_study.py); the study itself does not.

Method
------

**Mismatch at every corner.** For each of biquad_ac (q, bp_gain_error_pct, f0_error_pct), biquad_op (idd_ua), opamp_dc (offset_mv) and bias_dc (the three branch currents) and each corner, the study runs ``signoff sim signoff/biquad.toml BENCH --corner C --samples 60``, so that the runs take the extracted netlists and the kit set-up of sign-off. It reads each sample's figures from the run's log and its seed from the run's deck: sample k runs with ``.option seed=k``, so the seeds are 1 to 60 at every corner. A run that printed no figure, or a garbled or non-finite one, fails the study. signoff sim exits with 1 where a row is missed, and the study then judges the samples itself.

**Process and mismatch.** ``signoff sim`` loads only the corner and mismatch sections, so this part runs biquad_ac and biquad_op on the extracted biquad through lepsizer.spice, at 27 C and 3.3 V, with seeds 1 to 60. The kit has no section that holds both, and the order matters (design review, finding 14): loaded as _stat and then _mismatch, every seed simulates the typical circuit. The study loads the _mismatch sections of hv MOS, rppd and cap_cmim first and the _stat sections after. With every seed it also runs a probe deck of two alike hv NMOS, two alike rppd and two alike cap_cmim, and it fails when the alike MOS or rppd of one sample agree, when two seeds draw the same sample, or when the f0 sigma comes out under 3%.

In this order cap_cmim keeps its process spread but loses its mismatch: the two alike capacitors of the probe agree at every seed. At seed 1, the probe's capacitors are 603.359 fF and 602.802 fF with the mismatch sections alone, 668.026 fF both with mismatch and statistics, and 603.2 fF both with the statistical sections first, where the MOS pair agrees too (182.737 uA each). The kit's model gives a 20 um unit 0.05% of mismatch sigma, and C1 of 32 units 0.009%, so the loss is small against the 3.3% of the plate's process sigma. test_alike_capacitors_differ_over_process_and_mismatch keeps it as a listed miss.

Operating points that ngspice reached only by gmin stepping, source stepping or the transient fallback count, as they do in sign-off, and the study lists their seeds.

**Statistics.** For each row and corner: the mean, the sigma (n - 1), the least and greatest sample with its seed, the count outside the limit, and the upper 95% bound of sigma, sigma sqrt((n - 1) / chi2(0.05, n - 1)), which is 1.180 sigma for 60 samples. That bound is carried to mean plus and minus 3 sigma, and the window left is the narrower side's distance to the limit over the width of the window, or over the limit itself where there is one limit only. For the bias branches, whose row is sigma/mean at most 1%, the figure is the bound of sigma over the mean, and the window left is its distance to 1% over 1%. A row that leaves less than 10% of its window at any corner makes the study exit with 1, and the cell is resized. The untrimmed f0 is a stretch row and is reported, not judged.

**Predictions.** Q, the centre gain and f0 take the model's sensitivities at each corner (doc/model.rst) times the mismatch sigma of each element: every rppd chain from the kit's sheet, width and length terms over its units, every cap_cmim from the kit's area term, and each op-amp's wt taken to follow its bias branch's sigma. The offset is the op-amp sizing's Pelgrom figure for the pair and the load, and the branches the bias sizing's figure at tt, which comes from the simulated sensitivities of the core and mirror (doc/bias.rst). f0 over process takes the kit's 3.3% sigma of the rppd sheet and of the cap_cmim area, weighted by the body's share of R8 and the area's share of C1, 4.65% in all.

Resize
------

The first run of the study, on the sign-off build of 0dee78f, left under 10% of the window in two rows at the cold corners. The offset sigma was 1.13 mV at ss_cold and ff_cold_slow_rc (1.228 mV predicted), its bound 1.33 mV, and mean plus and minus three bounds ran from -3.98 mV to +4.03 mV, 9.7% of the window left. The bound of sigma/mean of branches 1 and 2 reached 0.92% to 0.96% at the same corners, 4.1% to 7.8% of the window left, against 0.72% at tt. Commit 09ad02c resized both cells, and sign-off and the study were run again.

- **Op-amp.** The mirror load XM3 and XM4 is 2 um long instead of 1 um, 80 um wide at the output stage's VGS (doc/opamp.rst). The load's share of the predicted offset sigma falls from 0.831 mV to 0.387 mV, and the total from 1.228 mV to 0.983 mV. The gate capacitance of the longer load brings the mirror's pole near the GBW, so the op-amp now misses its own GBW target at tt (7.86 MHz against 8 MHz) and its phase-margin target at the two hot corners (57 degrees against 60). Neither is a row of the specification.
- **Bias.** The five PMOS mirror devices are 16 um long instead of 8 um, 42 um wide, and the bias sizing's branch budget is 0.45% instead of 0.75%, which only that mirror meets (doc/bias.rst). The predicted branch sigma falls from 0.533% to 0.384%.

A first attempt gave the input pair four times its area, 110 um x 4 um, for a predicted 0.993 mV. It was not kept. Its gate capacitance on the virtual grounds moved the model's Q 0.044% from ngspice on the schematic with ideal summer resistors, against 0.010% before, and the centre gain of the biquad with single-pole op-amps 0.024 points from -2Q/K. With it, the higher gain of A1 at ss_cold took the real part of its 1/A below zero (-3.1e-6 against an imaginary part of 1.36e-3), which the sizing refused. The sizing now takes K as infinite down to 1% of the imaginary part (doc/biquad.rst). The resize moved the biquad from 0.251 mm^2 to 0.261 mm^2.

Results
-------

After the resize no row leaves under 10% of its window at any corner. The narrowest are the offset, 13.0% left at ff_cold_slow_rc (mean plus and minus three bounds from -3.53 mV to +3.70 mV), and the centre gain, 13.4% at ss_hot_fast_rc, where the corner's own +0.36% adds to the samples. Q keeps 43% or more, the supply current 32% or more and the bias branches 41% or more. The untrimmed f0 is a stretch row, and all 60 samples miss it at the four extreme corners, as the corners alone do. The tables below are written by ``python -m lepsizer.study report`` into build/study/tables.rst and copied here; the predicted sigma is blank where the tool gives none.

.. list-table:: Q, biquad_ac, 60 mismatch samples
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Predicted sigma
     - Least (seed)
     - Greatest (seed)
     - Outside
     - Sigma, 95% bound
     - Mean - 3 bound
     - Mean + 3 bound
     - Window left
   * - tt
     - 4.99519
     - 0.005353
     - 0.00501
     - 4.98374 (16)
     - 5.01059 (44)
     - 0
     - 0.006319
     - 4.9762
     - 5.0142
     - 45.2%
   * - ss_cold
     - 4.98933
     - 0.005352
     - 0.004997
     - 4.97772 (16)
     - 5.00491 (44)
     - 0
     - 0.006318
     - 4.9704
     - 5.0083
     - 44.1%
   * - ff_hot
     - 5.00408
     - 0.005366
     - 0.005029
     - 4.99282 (16)
     - 5.01929 (44)
     - 0
     - 0.006334
     - 4.9851
     - 5.0231
     - 45.4%
   * - ss_hot_fast_rc
     - 5.00779
     - 0.005376
     - 0.005037
     - 4.99654 (16)
     - 5.02302 (44)
     - 0
     - 0.006346
     - 4.9888
     - 5.0268
     - 44.6%
   * - ff_cold_slow_rc
     - 4.98568
     - 0.005344
     - 0.00499
     - 4.97407 (16)
     - 5.00125 (44)
     - 0
     - 0.006308
     - 4.9668
     - 5.0046
     - 43.4%

.. list-table:: Centre-gain error (%), biquad_ac, 60 mismatch samples
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Predicted sigma
     - Least (seed)
     - Greatest (seed)
     - Outside
     - Sigma, 95% bound
     - Mean - 3 bound
     - Mean + 3 bound
     - Window left
   * - tt
     - 0.0672606
     - 0.1103
     - 0.09602
     - -0.165778 (16)
     - 0.363878 (44)
     - 0
     - 0.1302
     - -0.32332
     - 0.45784
     - 27.1%
   * - ss_cold
     - -0.0647585
     - 0.1103
     - 0.09591
     - -0.301611 (16)
     - 0.236233 (44)
     - 0
     - 0.1302
     - -0.45533
     - 0.32581
     - 27.2%
   * - ff_hot
     - 0.263755
     - 0.1105
     - 0.0962
     - 0.0348889 (16)
     - 0.5568 (44)
     - 0
     - 0.1305
     - -0.12766
     - 0.65517
     - 17.2%
   * - ss_hot_fast_rc
     - 0.340063
     - 0.1107
     - 0.09627
     - 0.111222 (16)
     - 0.633267 (44)
     - 0
     - 0.1307
     - -0.051941
     - 0.73207
     - 13.4%
   * - ff_cold_slow_rc
     - -0.139664
     - 0.1101
     - 0.09584
     - -0.376589 (16)
     - 0.161244 (44)
     - 0
     - 0.13
     - -0.52973
     - 0.25041
     - 23.5%

.. list-table:: f0 error (%), biquad_ac, 60 mismatch samples
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Predicted sigma
     - Least (seed)
     - Greatest (seed)
     - Outside
     - Sigma, 95% bound
     - Mean - 3 bound
     - Mean + 3 bound
     - Window left
   * - tt
     - -0.563294
     - 0.1127
     - 0.1142
     - -0.80975 (40)
     - -0.27962 (30)
     - 0
     - 0.133
     - -0.96226
     - -0.16433
     - 40.4%
   * - ss_cold
     - -16.9296
     - 0.09408
     - 0.09538
     - -17.1352 (40)
     - -16.6928 (30)
     - 60
     - 0.1111
     - -17.263
     - -16.596
     - -122.6%
   * - ff_hot
     - 20.1268
     - 0.1362
     - 0.1381
     - 19.8286 (40)
     - 20.4699 (30)
     - 60
     - 0.1607
     - 19.645
     - 20.609
     - -156.1%
   * - ss_hot_fast_rc
     - 20.1222
     - 0.1362
     - 0.1381
     - 19.824 (40)
     - 20.4653 (30)
     - 60
     - 0.1607
     - 19.64
     - 20.604
     - -156.0%
   * - ff_cold_slow_rc
     - -16.9263
     - 0.09408
     - 0.09539
     - -17.1319 (40)
     - -16.6895 (30)
     - 60
     - 0.1111
     - -17.259
     - -16.593
     - -122.6%

.. list-table:: Supply current (uA), biquad_op, 60 mismatch samples
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Predicted sigma
     - Least (seed)
     - Greatest (seed)
     - Outside
     - Sigma, 95% bound
     - Mean - 3 bound
     - Mean + 3 bound
     - Window left
   * - tt
     - 139.15
     - 1.146
     - 
     - 137.303 (15)
     - 144.976 (48)
     - 0
     - 1.353
     - 135.09
     - 143.21
     - 52.3%
   * - ss_cold
     - 103.555
     - 0.9435
     - 
     - 101.859 (15)
     - 107.115 (9)
     - 0
     - 1.114
     - 100.21
     - 106.9
     - 64.4%
   * - ff_hot
     - 197.009
     - 0.9557
     - 
     - 195.081 (15)
     - 199.172 (48)
     - 0
     - 1.128
     - 193.62
     - 200.39
     - 33.2%
   * - ss_hot_fast_rc
     - 199.103
     - 0.935
     - 
     - 197.206 (15)
     - 201.269 (48)
     - 0
     - 1.104
     - 195.79
     - 202.41
     - 32.5%
   * - ff_cold_slow_rc
     - 102.743
     - 0.8984
     - 
     - 101.016 (15)
     - 105.256 (27)
     - 0
     - 1.061
     - 99.561
     - 105.92
     - 64.7%

.. list-table:: Integrator offset (mV), opamp_dc, 60 mismatch samples
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Predicted sigma
     - Least (seed)
     - Greatest (seed)
     - Outside
     - Sigma, 95% bound
     - Mean - 3 bound
     - Mean + 3 bound
     - Window left
   * - tt
     - 0.061251
     - 1.017
     - 0.983
     - -2.18335 (42)
     - 2.09305 (57)
     - 0
     - 1.2
     - -3.54
     - 3.6625
     - 13.4%
   * - ss_cold
     - 0.0698722
     - 1.023
     - 0.983
     - -2.18201 (23)
     - 2.11971 (57)
     - 0
     - 1.207
     - -3.552
     - 3.6918
     - 13.1%
   * - ff_hot
     - 0.0427813
     - 1.013
     - 0.983
     - -2.20692 (42)
     - 2.06793 (57)
     - 0
     - 1.196
     - -3.5449
     - 3.6305
     - 13.7%
   * - ss_hot_fast_rc
     - 0.0256336
     - 1.014
     - 0.983
     - -2.22375 (42)
     - 2.05409 (57)
     - 0
     - 1.197
     - -3.5661
     - 3.6174
     - 13.8%
   * - ff_cold_slow_rc
     - 0.0871131
     - 1.021
     - 0.983
     - -2.16212 (23)
     - 2.13349 (57)
     - 0
     - 1.206
     - -3.5304
     - 3.7046
     - 13.0%

.. list-table:: Bias branch 1 (uA), bias_dc, 60 mismatch samples
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Predicted sigma
     - Least (seed)
     - Greatest (seed)
     - Outside
     - Sigma, 95% bound
     - Sigma/mean, 95% bound
     - Window left
   * - tt
     - 5.16181
     - 0.01934
     - 0.01922
     - 5.10056 (21)
     - 5.21093 (23)
     - 
     - 0.02283
     - 0.004422
     - 55.8%
   * - ss_cold
     - 3.81606
     - 0.01843
     - 
     - 3.75875 (21)
     - 3.86239 (23)
     - 
     - 0.02176
     - 0.005701
     - 43.0%
   * - ff_hot
     - 7.36293
     - 0.02038
     - 
     - 7.29697 (21)
     - 7.41525 (23)
     - 
     - 0.02405
     - 0.003267
     - 67.3%
   * - ss_hot_fast_rc
     - 7.46536
     - 0.02027
     - 
     - 7.39933 (21)
     - 7.51712 (23)
     - 
     - 0.02393
     - 0.003206
     - 67.9%
   * - ff_cold_slow_rc
     - 3.76579
     - 0.0186
     - 
     - 3.70839 (21)
     - 3.81278 (23)
     - 
     - 0.02195
     - 0.005829
     - 41.7%

.. list-table:: Bias branch 2 (uA), bias_dc, 60 mismatch samples
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Predicted sigma
     - Least (seed)
     - Greatest (seed)
     - Outside
     - Sigma, 95% bound
     - Sigma/mean, 95% bound
     - Window left
   * - tt
     - 5.16078
     - 0.01942
     - 0.01922
     - 5.10223 (21)
     - 5.19945 (23)
     - 
     - 0.02292
     - 0.004442
     - 55.6%
   * - ss_cold
     - 3.81515
     - 0.01853
     - 
     - 3.76048 (21)
     - 3.8514 (23)
     - 
     - 0.02188
     - 0.005735
     - 42.7%
   * - ff_hot
     - 7.36174
     - 0.0204
     - 
     - 7.29846 (21)
     - 7.40342 (23)
     - 
     - 0.02408
     - 0.003271
     - 67.3%
   * - ss_hot_fast_rc
     - 7.46418
     - 0.0203
     - 
     - 7.40072 (21)
     - 7.5057 (23)
     - 
     - 0.02396
     - 0.00321
     - 67.9%
   * - ff_cold_slow_rc
     - 3.76486
     - 0.0187
     - 
     - 3.7102 (21)
     - 3.80138 (23)
     - 
     - 0.02208
     - 0.005865
     - 41.4%

.. list-table:: Bias branch 3 (uA), bias_dc, 60 mismatch samples
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Predicted sigma
     - Least (seed)
     - Greatest (seed)
     - Outside
     - Sigma, 95% bound
     - Sigma/mean, 95% bound
     - Window left
   * - tt
     - 5.162
     - 0.01942
     - 0.01922
     - 5.1002 (21)
     - 5.20018 (23)
     - 
     - 0.02293
     - 0.004442
     - 55.6%
   * - ss_cold
     - 3.81627
     - 0.01853
     - 
     - 3.75787 (21)
     - 3.85261 (48)
     - 
     - 0.02187
     - 0.005732
     - 42.7%
   * - ff_hot
     - 7.36309
     - 0.02045
     - 
     - 7.29761 (21)
     - 7.40375 (23)
     - 
     - 0.02414
     - 0.003278
     - 67.2%
   * - ss_hot_fast_rc
     - 7.46551
     - 0.02033
     - 
     - 7.40012 (21)
     - 7.50594 (23)
     - 
     - 0.024
     - 0.003215
     - 67.8%
   * - ff_cold_slow_rc
     - 3.76602
     - 0.01871
     - 
     - 3.70738 (21)
     - 3.80313 (48)
     - 
     - 0.02208
     - 0.005864
     - 41.4%

Process and mismatch
--------------------

At 27 C the extracted biquad over 60 samples of process and mismatch gives the figures below. The f0 sigma is 5.06%, with the samples from -11.95% (seed 31) to +12.25% (seed 60) and mean plus and minus three bounds from -18.4% to +17.4%. This is the spread that the trim of the next release must cover at 27 C, before the drift over temperature. Q, the centre gain and the supply current keep 26% or more of their windows. The alike MOS and rppd of the probe differed at every seed. 34 of the 60 seeds of biquad_ac and the same seeds of biquad_op reached their operating point only by gmin or source stepping or the transient fallback.

.. list-table:: Process and mismatch at 27 C, 60 samples
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least (seed)
     - Greatest (seed)
     - Outside
     - Sigma, 95% bound
     - Mean - 3 bound
     - Mean + 3 bound
     - Window left
   * - Q
     - 4.9952
     - 0.005712
     - 4.98055 (57)
     - 5.00697 (35)
     - 0
     - 0.006742
     - 4.975
     - 5.0154
     - 45.0%
   * - Centre-gain error (%)
     - 0.0541259
     - 0.1182
     - -0.203033 (57)
     - 0.287711 (7)
     - 0
     - 0.1395
     - -0.36445
     - 0.4727
     - 26.4%
   * - f0 error (%)
     - -0.52457
     - 5.06
     - -11.9512 (31)
     - 12.2484 (60)
     - 20
     - 5.973
     - -18.444
     - 17.395
     - -134.4%
   * - Supply current (uA)
     - 140.356
     - 5.52
     - 131.026 (20)
     - 154.903 (9)
     - 0
     - 6.516
     - 120.81
     - 159.9
     - 46.7%

Predicted against measured
--------------------------

.. list-table:: Sigma at tt, predicted against the 60 extracted mismatch samples
   :header-rows: 1

   * - Figure
     - Predicted
     - Measured
     - Measured over predicted
   * - Q
     - 0.00501
     - 0.00535
     - 1.07
   * - Centre-gain error (%)
     - 0.096
     - 0.110
     - 1.15
   * - f0 error (%)
     - 0.114
     - 0.113
     - 0.99
   * - Integrator offset (mV)
     - 0.983
     - 1.017
     - 1.03
   * - Bias branch 1 (uA)
     - 0.0192
     - 0.0193
     - 1.01
   * - f0 error over process and mismatch (%)
     - 4.65
     - 5.06
     - 1.09

A sigma from 60 samples has a relative sampling error of 1/sqrt(2 x 59), 9.2%. Two figures lie at or beyond it.

The centre-gain sigma is 15% above the prediction, whose main term is R2/R1 (0.096%). A second draw, 60 seeds of biquad_ac at tt on the schematic through lepsizer.spice with the kit's mismatch sections, gave 0.097%, and 0.018% with R1 and R2 replaced by ideal resistors of the same value, so the R2/R1 term holds as predicted and the rest is small. The 0.110% of the extracted samples is put down to their draw. That second draw is a one-off run, not kept.

The f0 sigma over process is 9% above the prediction. Over the same 60 seeds the probe's cap_cmim spread 3.84% and its rppd 3.41%, which together give 5.1%. The kit's 3.3% sigma of the plate drew 3.84% in these samples.

The f0 error is in points of the target's 10 kHz, so its mismatch sigma follows the corner's own f0: 0.094 points at the slow RC corners and 0.136 at the fast ones, as predicted.

Histograms
----------

The histograms in doc/study/ are written by ``python -m lepsizer.study report`` from the samples of the run below and committed as generated: Q, the centre-gain error, the f0 error and the offset over the mismatch samples at each corner (q.png, bp_gain_error_pct.png, f0_error_pct.png, offset_mv.png), and the f0 error over process and mismatch (f0_process.png).

.. image:: study/q.png
.. image:: study/bp_gain_error_pct.png
.. image:: study/f0_error_pct.png
.. image:: study/offset_mv.png
.. image:: study/f0_process.png

Run
---

The study ran on the extracted netlists of a sign-off run of the code of 09ad02c, in a copy of the work tree, on 8 cores. The mismatch part took 1438 s and the process part, with two ngspice workers, 834 s, both at once. The first run, on the sign-off build of 0dee78f with the study code of d097f21, gave the figures of the Resize section.
