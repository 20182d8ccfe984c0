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
       ``benches/blocks/pair.sp`` prints the effective gm*Rp and coupling,
       1.96 and 0.35 at tt. The loop gain is under the plan's 4.5, but
       start-up takes at most 27.8 ns (ss_hot).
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

2. Second review of the plan
----------------------------

A second reading of the plan found the cases below. Each was run on the
schematic where a short run could show it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The drawn core is held only to power, so 8 fF more on one tank (3.1
       degrees of phase error by (Q/m) times the frequency offset) or a wrong
       parasitic estimate would ship unseen.
     - iq_phase, tune rows
     - Once drawn, the whole circuit runs ``osc``, ``tune``, ``startup``,
       ``push``, ``pn`` and ``stress`` with the extracted core at every corner
       against the same limits.
     - Not built yet. The rule stands in the pending list under the drawn
       core.
   * - R2
     - A DC supply sweep misses the 16 MHz ripple that reaches the varactor
       gates through the coupling MIMs.
     - pushing, ripple spur
     - Varactor gate resistors cut from 5 to 1 kOhm, which moves the gate's
       corner from about 7 to about 34 MHz.
     - ``ripple`` holds the project's own row ``ripple_push`` (20 MHz/V) at
       every corner. At tt it read 21.7 MHz/V before the fix, 15.2 after it
       (failure 14) and 7.6 once VBS followed VDD. ss_hot and ss_cold still
       read 21.6 and 20.6 and are listed.
   * - R3
     - The phase-noise estimate injects charge only at the tanks, so noise
       entering at S1 to S4 (tail, followers) is lost and the figure reads
       about 2 dB too good.
     - phase_noise
     - ``pn`` injects at the four source nodes as well, and weights each
       device's noise by the sensitivities of its own terminals.
     - ``pn`` at every corner. At tt the source nodes carry 41 % of the 1 MHz
       figure, and leaving them out reads 1.4 dB too good.

3. Changes to the plan
----------------------

The plan refers every bias that reaches a tank to ground. For the band switches
this made pushing worse (failure 18), because their gate drivers run from VDD.
VBS is now one PMOS source-gate voltage below VDD. The cases below were worked
for the change, and each names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Tag
     - Case
     - Severity
     - Outcome
     - Test or run
   * - C1
     - A closed switch's MIM sees VDD + A - VBS. With VBS = VDD - Vsg this
       is A + Vsg, about 0.72 + 1.07 = 1.79 V at ff_cold, against 1.81 V
       with the fixed 0.8 V.
     - stress
     - Within 1.95 V, and the same at every supply.
     - ``stress`` at bands 0, 4 and 7 at every corner.
   * - C2
     - VBS now spreads with the PMOS threshold, 0.62 V at ss_cold to 0.82 V at
       ss_hot at 1.71 V, where DR4 asked for low spread.
     - band Q, stress
     - An open switch has its body and both terminals at VBS, so its
       capacitance and loss do not depend on VBS (within 0.01 fF). A closed
       switch's overdrive is Vsg less the threshold, the same at every
       supply.
     - ``tune`` and ``push`` at every corner.
   * - C3
     - VBS follows supply ripple through its decoupling MIM to VDD.
     - ripple
     - The closed switches keep their overdrive at 16 MHz too.
     - ``ripple`` at every corner.

4. Review of the first cut
--------------------------

The first cut was reviewed from its netlists, benches and one whole run on the
schematic. The table gives each finding and the run that covers it now. Runs
named in the fixes of RV1 to RV9 are ``signoff sim`` or ``signoff run`` of
``signoff/nesqo.toml`` on the schematic with the estimated wire loads, made
before the core was simulated from its layout; every bench named in the last
column now runs with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV1
     - Kvco changes sign: at ss_cold band 0 rose from 2.5389 to 2.5414 GHz
       between VTUNE 0.2 and 0.4 V.
     - blocks lock in the radio
     - Fixed on the schematic. The fold was the depletion minimum of the
       small-signal C-V (failure 25). Every varactor's n-well now sits at VW,
       about 1.40 V at tt, from a ground-referred leg in the tail (10 uA from
       IREF through its own pfet mirror into a 151 um poly resistor, 3.6 pF of
       MIM to VSS), so the gate never nears flat band. ``kvco_min_mhz_per_v``
       reads 27.8 at tt, 51.26 at ss_hot, 6.59 at ss_cold and 13.77 at
       ff_cold (runs ``var2_tune_*`` of branch var). Static pushing rose to
       9.69 MHz/V at ss_cold (failure 37).
     - The project's own row ``kvco`` (``tune.kvco_min_mhz_per_v``, at least
       5 MHz/V) at every corner.
   * - RV2
     - Bottom plates on the tank would take f_high at ss_hot to about
       2.511 GHz once extracted.
     - blocks tune_high
     - Every varactor and band MIM turned top plate to the tank, CDEG in
       anti-parallel halves, the tank wire estimate raised from 40 to 81 fF,
       band unit 1.3 times larger, fixed tank MIMs cut. The extraction then
       showed the band switch nodes as the larger load (failure 39): the
       switches now sit level with their MIMs with their tracks grouped by
       phase, the switch is 130 um, the fixed tank MIMs are gone and the
       varactors are halved. ``tune`` on the extracted core reads f_high
       2.586 GHz at ss_cold (2.61 % over 2.52) and 2.597 at ss_hot, and
       f_low 2.241 GHz at ff_cold (5.33 % under 2.36), in the clean-clone
       run of 0d185ec.
     - ``tune`` at every corner prints ``low_margin_pct`` and
       ``high_margin_pct`` against the 1.5 % aim.
   * - RV3
     - Stress ran ss_cold only at 1.71 V, and read 1.932 V at 1.89 V.
     - erodes stress
     - ``stress`` runs the corner's supply and vdd_max in one sequence of EN
       and band changes. The buffer's EN inverter gets 65 fF on ENB (failure
       27), and the VBS diode is 512 um wide against the band-change kick
       (failure 28). The 50 mV aim is not met (listed).
     - ``stress`` at both supplies of every corner.
   * - RV4
     - Windows inside the start-up: tune at 24 ns, ripple at 29 ns, pn at a
       fixed 50 ns.
     - corrupts tune, ripple and the model fit
     - ``nesqo.measure.settle_time`` (amplitude and frequency within 0.5 %
       over 10 ns) before every window, and a run that does not settle
       fails. pn starts its injections after the settle test of its own run
       at the setting.
     - ``tests/test_measure.py`` known answers. ``tune``, ``push`` (with its
       ripple run), ``pn``, ``startup`` and the frequency helper print the
       settle time.
   * - RV5
     - Pushing at 16 MHz read 21.6 MHz/V at ss_hot and 20.6 at ss_cold, at
       band 4 rather than the 2.44 GHz setting.
     - erodes pushing, ripple stretch row
     - Measured at the 2.44 GHz setting after the settle test. The path is
       ripple on the varactor gate through the coupling MIMs: 0.138 of the
       VDD fundamental at the gate at ss_cold, which with the local Kvco of
       about 296 MHz/V accounts for the whole deviation (failure 38). The
       well bias of RV1 is not a path (VW carries 0.017). Not mended: with
       the wells on VW and the varactors halved (failure 39) the extracted
       core reads 43.8 MHz/V at ss_hot, 27.7 at tt, 17.8 at ss_cold and
       12.2 at ff_cold (clean-clone run of 0d185ec).
     - ``push`` runs the ripple and prints ``ripple_mhz_per_v`` and
       ``ripple_spur_dbc`` for the row ``ripple_push``.
   * - RV6
     - Start-up shown only at band 4; ss_hot band 7 at 1.6 V had a loop gain
       of 1.3 and took about 50 ns.
     - erodes startup
     - Pair 110 um, follower 44 um, CDEG halves 12.5 um, core current 7.5 mA.
       The loop gain at ss_hot band 7 rose from 1.29 to 2.04 (2.01 with 40 fF
       more per tank node, an AC run of the quadrature mode).
     - ``startup_edge`` at every corner, band 7 at 1.6 V and band 0 at 0.2 V,
       with the rows ``startup_edge`` and ``sequence_edge``.
   * - RV7
     - The I/Q runs left out inductor mismatch, about 8 degrees per 1 %.
     - hides phase error
     - A skew case with the Q inductors 0.1 % above the I inductors.
     - ``skew`` at every corner, row ``iq_skew``, and ``deg_per_pct``.
   * - RV8
     - A clean clone's CI took 55.6 minutes and failed at push's time-out.
     - blocks every landing
     - One ngspice per signoff slot, tune at three levels per band, start-up
       runs of 125 ns, stress in one sequenced run per supply, the ripple run
       inside ``push``, a band and VTUNE search of one run a round.
     - The whole run on a clean clone, with the CPU table in the README.
   * - RV9
     - ``make osc`` on a fresh clone failed with ``No module named nesqo``.
     - blocks a new user
     - The Makefile puts the tree on PYTHONPATH and checks numpy and pytest
       with a clear message.
     - ``make osc`` on a fresh clone.

5. Review of the plan for the drawn core
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RP1
     - Magic extracts every finger as a device, about 4,330 devices for the
       core.
     - blocks CI
     - ``layout/merge_fingers.py`` merges each device's fingers back into
       one instance, as ``extracted`` of the core. Its capacitors first came
       from Magic's flat netlist and now come from the ``.ext`` files read
       whole (RX1).
     - ``signoff/nesqo_core.toml`` matches it against the schematic (245
       devices and 935 capacitors, against 5,168 devices in Magic's flat
       netlist). ngspice alone runs the ``core`` deck at tt in 27 s on one
       core against 20.7 s for the schematic; the 53 s first timed included
       signoff's own extraction and match. Magic writes no capacitor on the
       four source nodes S1 to S4, which are isolated p-wells, though its
       .ext lists some 24 to 74 fF on each (failure 42); RX1 below gives the
       fix.
   * - RP2
     - A patch to the schematic alone misses once the core is drawn.
     - no fault caught
     - The circuit fault sits in the top level, which stays schematic: the Q
       buffer's outputs exchanged (``tests/faults/q_outputs_exchanged.patch``).
       The layout fault exchanges the drain and gate wires of one pair
       device in the script (``tests/faults/pair_wires_exchanged.patch``).
     - A trial ``signoff sim`` of ``startup`` at tt with the first patch read
       Q leading by -90.0 degrees (row ``sequence``); the ``faults`` check of
       ``signoff/nesqo_core.toml`` passed with the second (LVS). The Q core
       driven by +I, patched in the schematic and the script together, was
       tried first: the cores never settled within 105 ns at tt, so the
       start-up post failed the run without a figure, which is no catch.
       The fault that moves a figure of the model returns the varactor well
       leg RW to VDD in ``nesqo_tail`` and in the layout script together
       (``tests/faults/well_leg_to_vdd.patch``). ``signoff run`` of
       ``signoff/nesqo_core.toml`` on a patched copy passed LVS, and the model
       bench read the static pushing that the model carries at 30.71 MHz/V at
       ss_cold against 7.76 clean (row ``model_ks``, limit 20, faults check of
       the clean-clone ``.ci/run`` of 7e12b82), while ``model_freq`` (0.27 %)
       and ``model_static`` (0.001 MHz/V), fitted to the faulted transistors,
       stayed met. The varactor gates
       returned to VDD were tried first: the varactors then never invert
       between 0.2 and 1.6 V, band 3 spans 2 MHz, the search finds no 2.44 GHz
       setting and the bench fails without a figure, which is no catch
       (failure 56).
   * - RP3
     - One pushing coefficient cannot carry static and 16 MHz pushing.
     - model wrong for loop simulations
     - The model carries Ks from the end supplies and Kd with a first-order
       high-pass fitted to 12 and 32 MHz sine ripples at the 2.44 GHz setting.
     - Rows ``model_static`` (model against the transistors' slope over five
       supplies) and ``model_ripple`` (model's 16 MHz sideband against the
       transistors' on the square) of the model bench. At tt Ks is 5.01 MHz/V
       and the transistors' 16 MHz square reads 24.7 MHz/V, 4.9 times the
       static figure (clean-clone ``.ci/run`` of 7e12b82). ``model_static`` is
       met at every corner (at most 0.051 MHz/V); ``model_ripple`` reads -2.55
       dB at ss_hot and -1.70 at tt against 1 dB and is open, because the
       transistors' response is not first order (failure 52).
   * - RP4
     - No tank net mirrors its partner in the cross.
     - false imbalance
     - Judge each core's differential tank capacitance.
     - Bench ``tank`` of ``signoff/nesqo_core.toml`` (``nesqo/tank.py``, with
       a known-answer test) and row ``tank_balance``, met at 1.36 fF on the
       faithful extraction. The bench counts every other net as ground, so the
       trim, 82 um of metal5 on each I tank row, is chosen on the simulated
       phase (failure 58). ``startup``, ``startup_edge``, ``skew`` and
       ``tune`` hold the phase at every corner.
   * - RP5
     - Schematic power leaves CI once the core is simulated from its layout.
     - a bound unchecked
     - The wire loads live in ``spice/nesqo_wires.spice``, a wrapper of the
       schematic core that LVS does not read, and the command bench
       ``power_sch`` puts it in place of the drawn core beside the buffers.
     - Row ``power_schematic`` (``power_sch.p_mw``, at most 20 mW at tt):
       18.14 mW in a ``signoff sim`` at tt; ``osc`` row ``power`` holds the
       extracted figure (17.86 mW).

6. Review of the drawn core
---------------------------

The review of the drawn and extracted core found seven faults (RX1 to RX7).
RX4 to RX6 close the corners on the extracted core and are open
(``iq-skew-signs``, ``kvco-fine`` and ``crossings-mc`` on the pending list).

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Tag
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - RX1
     - The merged extraction kept 78 to 84 fF on each source node where
       Magic's ``.ext`` files hold about 250 fF, put the varactor wells'
       capacitance on VBS and then VSS, and wrote part of each tank node's
       coupling to the source nodes to VSS.
     - every extracted figure optimistic
     - The merge reads the ``.ext`` files whole, with each isolated well on
       its own net (failure 46). The trim is chosen on the faithful netlist
       (failure 58).
     - ``make layout`` fails when any net differs from the total of
       ``layout/ext_totals.py``, a separate reader of the ``.ext`` files, by
       more than 1 %, and ``tests/test_extraction.py`` holds a drawn test cell
       to hand figures. ``startup`` reads Q leading by 90.04 to 90.09 degrees
       at the four corners (clean-clone ``.ci/run`` of 7e12b82).
   * - RX2
     - Direct FM through a line that sets a tank capacitance was missing
       from the estimate. VW at 26.7 MHz/V gave -70.5 dBc/Hz at 100 kHz and
       -115.6 at 1 MHz at tt, and VBS, at 98.6 MHz/V, -112.2 at 1 MHz.
     - main figure missed at tt
     - ``pn`` adds a direct-FM term for VW, VBM, VBS and the four varactor
       gate returns, each line's sensitivity from a step at its own node in
       transient runs and its density from ``.noise``. VW and VBS are now
       filtered near 6 kHz (failures 47 and 48).
     - ``pn`` prints each line's term and the largest device shares of the
       whole estimate; ``tests/test_phase_noise.py`` holds a known-answer
       control line. ``signoff sim`` of ``pn`` at 068e45a read the direct-FM
       part at -126.9, -121.1, -128.2 and -131.7 dBc/Hz at 1 MHz at tt,
       ss_hot, ss_cold and ff_cold.
   * - RX3
     - The mirror filter let RF's own noise into the tail current.
     - erodes phase noise
     - RF is 1200 um (failure 44) and two 10 pF MOS capacitors on NG put the
       corner near 5 kHz (failure 49).
     - ``pn`` prints RF's share by device: 0.18 % per segment at 1 MHz and
       2.6 % at 100 kHz at tt (``signoff sim`` at 9840abe).
   * - RX7
     - The inductor model's series resistor carried met5's temperature
       coefficient, so Q was about 12 at -20 C and 8.3 at 85 C.
     - eased the cold corners
     - ``spice/ind_q10.spice`` has a series R of wL/10 with no temperature
       coefficient.
     - ``pn`` prints the inductor's Q at 2.44 GHz from its impedance at the
       corner's temperature: 10.00 at every corner.

7. Review of the plan after the drawn core
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Tag
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - RQ1
     - With the model and logic added, the whole run would reach about 233
       CPU-minutes.
     - CI fails on two cores
     - ``pn`` starts every injection run from one stored state and runs the
       line steps in four short runs, the 2.44 GHz search starts from each
       corner's setting (one or two runs), and ``push`` searches likewise.
     - The CPU table of the README, from clean clones on eight and on two
       cores.
   * - RQ2
     - The model's own rows would compare a fit with its own data.
     - a row that cannot fail
     - Comes with the model: Ks from the end supplies, Kd and its corner from
       sine ripples at two frequencies.
     - The model bench's rows, not built yet (``model-bench``).
   * - RQ3
     - A per-net check that shares code with the merge can pass on the
       merge's own slip.
     - a moved capacitance passes
     - ``layout/ext_totals.py`` shares no code with the merge, flattens every
       ``use`` per instance and applies every ``merge`` adjustment and negative
       coupling; the merged netlist holds no negative or self capacitor.
     - ``make layout`` and ``tests/test_extraction.py``: a wire held to its
       area plus fringe figure, a p-well junction to its area figure, and a
       hand-made ``.ext`` pair and garbled lines for the reader.
   * - RQ4
     - A fine Kvco sweep read twice cannot fail and stops at 0.6 V.
     - a fold passes unseen
     - Comes with the fine sweep: the uncertainty from two windows of one
       step, the guarded figure, the sweep to at least 0.8 V.
     - ``tune``'s fine sweep, not built yet (``kvco-fine``).
   * - RQ5
     - Q held at 10 at -20 C with met5's coefficient would simulate tt at
       8.4.
     - a row failed by the model
     - Q of 10 at 2.44 GHz at every corner, with no temperature coefficient
       (RX7).
     - ``pn`` prints the inductor's Q at each corner.

8. Faults found after the drawn core
------------------------------------

The faults below were found by runs after the core was drawn. Each row gives the
failing case, its severity, the fix and the test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - RU1
     - B1 codes led 2 degrees more at ss_cold, band 2 samples up to 93.36.
     - misses iq_phase
     - Tank rows above the switch-node rows, 82 um I-row trim (failure 58).
     - Rows ``iq_phase_band2`` and ``sequence_band2``; ``tune`` prints every
       in-range lead.
   * - RU2
     - EN low from time zero left ready unknown in reset in Icarus.
     - fails the reset test
     - The count clears on the edges of rst_n and en_in themselves (failure
       59).
     - The reset test's copy with EN low from time zero.
