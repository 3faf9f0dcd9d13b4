Design review
=============

The table of the first review's findings is not written yet. This page holds the cases of the second review of the plan, which were found by reading the plan and the specification.

.. list-table:: Second review
   :header-rows: 1

   * - Case
     - Held for the plan
     - Handling
     - Test or run that covers it
   * - 1, a reference that never starts can score a start-up ratio of 1
     - yes, the plan does not say which operating point the ratio divides by, and the reference has a zero-current one
     - the rule is in the bias description (doc/bias.rst): the denominator comes from an operating point forced into the running state, and the bench fails unless that current agrees with the predicted branch current
     - none yet, because the bias cell and bias_tran are not built; the bias_startup rows of signoff/pending say so
