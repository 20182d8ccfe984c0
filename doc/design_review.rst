..
   -----------------------------------------------------------------------
   design_review.rst  review findings and the runs that cover them
   -----------------------------------------------------------------------

Nesqo design review
===================

1. Plan review
--------------

The plan was read against the requirements before design work, and the faults
below were shown with model-card numbers and hand arithmetic. Each was fixed in
the plan. The table gives the failing case, its severity, the fix and the test
or run that covers it in this project.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - With the varactor gate at 0.5 V the well accumulates at VTUNE 0.2 V and
       inverts at 1.6 V, so Kvco changes sign mid-range.
     - blocks tune rows
     - Gates returned to VSS, two series MIMs with a biased midpoint, tune
       swept in eight steps.
     - ``tune`` prints ``monotonic`` at every corner. The cold corners still
       dip by up to 8 fF near VTUNE 0.2 V (failure 2).
   * - DR2
     - A small CDEG starves start-up (loop gain 0.95 at ss_hot), a large one
       starves the coupling (3.1 degrees).
     - blocks startup or iq_phase
     - CDEG sized for x of about 2.5.
     - ``startup`` at every corner and over 20 mismatch samples.
       ``benches/blocks/pair.sp`` prints x and the effective coupling.
   * - DR3
     - A 2.28 to 2.62 GHz span misses 2.36 GHz at ff_cold and 2.52 GHz at
       ss_hot once the MIM spread is counted.
     - blocks tune_low
     - Span 2.24 to 2.66 GHz at tt, 2.1 % steps.
     - ``tune`` at every corner.
   * - DR4
     - A closed band switch holds its MIM at a low VBS, 2.03 V at ff_cold, and
       the stress bench at band 0 never closes a switch.
     - blocks stress
     - Switches in isolated p-wells with body at VBS, VBS about 0.8 V with low
       spread.
     - ``stress`` at bands 0, 4 and 7 at every corner. ``push`` at every
       corner.
   * - DR5
     - Bias rails that start with the tank let the MIM see 2.04 V at tt while
       VBS settles.
     - blocks stress
     - IREF diode and the VBS and VBM legs stay on while EN is low.
     - ``stress`` runs EN on, off and on at band 7.
   * - DR6
     - A clocked EN adds up to 62.5 ns and misses the 100 ns start-up.
     - blocks startup
     - EN reaches the tails without a clock.
     - ``startup`` measures from the EN pin edge. The ready check waits for
       the control logic, which is not built yet.
   * - DR7
     - CML outputs near VDD never turn the mixer switches off while lo_vpp
       still passes.
     - main function wrong
     - The mixer-input model is a Gilbert LO port with common-source pairs on
       tails.
     - ``osc`` prints ``lo_low_v`` and ``steer_pct``.
   * - DR8
     - A 0.02 % step rule allows 10.8 MHz/V of error, and a slope from the
       corner's own supply has zero width at ss and ff_cold.
     - erodes pushing
     - Five supplies from vdd_min to vdd_max, one step and start time, 200
       settled cycles.
     - ``push`` at every corner. ``tests/test_push_lc.py`` measures an LC with
       a known supply slope at two step sizes.
   * - DR9
     - Phase-noise margin of 3 dB at ss_hot against the Leeson estimate.
     - erodes phase_noise
     - Current-limited amplitude, RC filter on the mirror gate, core current
       up to 7.5 mA.
     - ``pn`` at every corner. ``benches/blocks/tail.sp`` prints the tail's
       noise.
