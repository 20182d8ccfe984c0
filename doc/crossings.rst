..
   -----------------------------------------------------------------------
   crossings.rst  block benches and osc at the range crossings
   -----------------------------------------------------------------------

Nesqo range crossings
=====================

The corners of the limits file pair slow devices with high resistance and
capacitance and fast devices with low ones, each at one supply and
temperature. The specification's ranges also allow the crossings of those
pairs, so each block's shortest bench and the whole circuit's ``osc`` bench
were run once at each crossing, outside CI. Every figure here is from the
schematic: the leaf cells from xschem, and for ``osc`` the schematic core with
its estimated wire loads of 81 fF per tank node, as ``signoff/nesqo.toml``
stands on this branch. The switch of that configuration to the extracted core
was not in this tree, so no figure here is from a layout.
The runs also precede the varactor well bias (VW, design review RV1), so
the varactor and tail figures below are of the design with its wells on
VTUNE; they have not been run again since.

1. Crossings
------------

The table below gives the crossings that were run. The last two hold the
passives against the transistors, and each takes the temperature and supply of
the corner with the same devices (ss_hot and ff_cold). tt, ss_hot and ff_cold
were run as references, and ss_cold_1v71 is the ss_cold corner itself.

.. list-table::
   :header-rows: 1
   :widths: 18 10 12 10 10 40

   * - Crossing
     - Devices
     - Res and cap
     - Temp (C)
     - VDD (V)
     - Case
   * - ss_cold_1v71
     - ss
     - high
     - -20
     - 1.71
     - slow and cold, low supply (the ss_cold corner)
   * - ss_cold_1v89
     - ss
     - high
     - -20
     - 1.89
     - slow and cold, high supply
   * - ff_hot_1v71
     - ff
     - low
     - 85
     - 1.71
     - fast and hot, low supply
   * - ss_rc_low
     - ss
     - low
     - 85
     - 1.71
     - slow devices with low resistance and capacitance
   * - ff_rc_high
     - ff
     - high
     - -20
     - 1.89
     - fast devices with high resistance and capacitance
   * - tt, ss_hot, ff_cold
     - 
     - 
     - 
     - 
     - references, as in the limits file

2. How the runs are made
------------------------

``make crossings`` runs ``benches/crossings.py``, which writes the kit's model
includes for each crossing into a ``corner.spice`` in the run folder
(``build/crossings/CROSSING_BENCH``), with ``.temp`` and the supply, and runs
the block deck from ``benches/blocks`` there. The kit's ``.lib`` sections tie
ss and ff to nominal resistors and capacitors, so the header includes the
section's pieces one by one with the resistor and capacitor files of the
crossing. ``make blocks`` writes the tt header the same way, from
``$PDK_ROOT``.

``osc`` runs through ``signoff sim benches/crossings.toml osc --corner BASE
--at vdd=V --at temp=T --samples 0 -j 1``. ``--at`` moves only the supply, the
temperature and parameters, so the two passive crossings are corners of
``benches/crossings.toml``, which includes ``signoff/nesqo.toml`` and lies
outside ``signoff/``, so ``make check`` never reads it. The osc figures and the
row verdicts in the table are those that ``signoff sim`` printed. It judges
the tt-only rows (``function_tt``, ``power``) at whatever corner it is given,
and those verdicts are shown but not counted at a crossing.

Each block figure is held to that block's budget, and every device to the
1.95 V stress limit. The budgets are applied at every crossing, although two of
them name a corner: the varactor gate swing (at most 0.25 V, named for ff_cold)
and the tail's output resistance (at least 20 kOhm, named for ss_cold and
1.71 V). The pair's start condition (``gmrp_quad`` at least 1) stands in for
its gm*Rp budget of 4.5 at ss_hot, which the design does not reach (``gmrp``
3.15 at ss_hot in this run). Figures without an aim are printed only, in
``build/crossings/table.txt``. At most two ngspice processes ran at a time,
each on one thread. The last whole run took 2 min 25 s of wall time and 4.7
CPU-minutes. ``make crossings`` exits non-zero only when a run gives no figures,
because a missed aim is a result to record.

3. Results
----------

The run of this document is one ``make crossings`` on this branch. The table
gives every judged figure and the main printed ones. A figure marked with an
asterisk misses its aim.

.. list-table::
   :header-rows: 1
   :widths: 22 8 8 8 9 9 9 9 9 9

   * - Figure
     - Aim
     - tt
     - ss_hot
     - ff_cold
     - ss_cold_1v71
     - ss_cold_1v89
     - ff_hot_1v71
     - ss_rc_low
     - ff_rc_high
   * - pair coupling
     - 0.3 to 0.4
     - 0.342
     - 0.268*
     - 0.433*
     - 0.316
     - 0.317
     - 0.363
     - 0.334
     - 0.350
   * - pair gmrp_quad
     - >= 1
     - 3.86
     - 3.81
     - 3.83
     - 4.20
     - 4.20
     - 3.48
     - 3.49
     - 4.26
   * - pair gmrp
     - 
     - 3.11
     - 3.15
     - 3.02
     - 3.42
     - 3.41
     - 2.78
     - 2.83
     - 3.42
   * - tail rout_kohm
     - >= 20
     - 28.2
     - 36.8
     - 19.7*
     - 38.9
     - 40.7
     - 17.2*
     - 20.9
     - 25.4
   * - tail t_en90_ns
     - <= 20
     - 4.74
     - 5.76
     - 3.16
     - 9.66
     - 6.41
     - 3.61
     - 7.40
     - 3.23
   * - tail ib1_ma
     - 
     - 1.867
     - 1.873
     - 1.861
     - 1.873
     - 1.872
     - 1.867
     - 1.877
     - 1.859
   * - tail vbs_v
     - 
     - 0.971
     - 0.992
     - 0.966
     - 0.762
     - 0.941
     - 1.018
     - 0.990
     - 0.967
   * - buf lo_vpp (V)
     - >= 0.8
     - 1.251
     - 1.377
     - 1.115
     - 1.311
     - 1.340
     - 1.139
     - 1.079
     - 1.413
   * - buf steer_pct
     - >= 95
     - 99.95
     - 99.89
     - 99.99
     - 99.92
     - 99.93
     - 99.93
     - 99.81
     - 100.01
   * - buf vmax_v
     - <= 1.95
     - 1.819
     - 1.731
     - 1.906
     - 1.731
     - 1.911
     - 1.726
     - 1.727
     - 1.910
   * - var min_step_pf
     - >= 0
     - 0.00027
     - 0.00037
     - -0.00106*
     - -0.00310*
     - -0.00310*
     - 0.00018
     - 0.00025
     - -0.00146*
   * - var q_min
     - >= 30
     - 47.3
     - 52.1
     - 45.8
     - 43.6
     - 43.6
     - 61.7
     - 50.7
     - 46.0
   * - var gate_swing_v
     - <= 0.25
     - 0.242
     - 0.259*
     - 0.220
     - 0.267*
     - 0.267*
     - 0.205
     - 0.222
     - 0.258*
   * - var above_well_v
     - <= 0.15
     - 0.043
     - 0.065
     - 0.018
     - 0.077
     - 0.077
     - 0.012
     - 0.026
     - 0.055
   * - var vmax_v
     - <= 1.95
     - 1.745
     - 1.760
     - 1.731
     - 1.760
     - 1.760
     - 1.731
     - 1.732
     - 1.758
   * - band q_switched_min
     - >= 30
     - 47.2
     - 23.2*
     - 188
     - 22.8*
     - 56.3
     - 35.4
     - 30.4
     - 107
   * - band vmax_v
     - <= 1.95
     - 1.907
     - 1.911
     - 1.903
     - 1.908
     - 1.908
     - 1.907
     - 1.907
     - 1.906
   * - osc lo_vpp (V), row ``function``
     - >= 0.6
     - 1.287
     - 1.242
     - 1.206
     - 1.408
     - 1.434
     - 1.113
     - 1.044
     - 1.462
   * - osc f_ghz, band 4 at VTUNE 0.9 V
     - 
     - 2.332
     - 2.251
     - 2.431
     - 2.234
     - 2.234
     - 2.463
     - 2.459
     - 2.228
   * - osc q_lead_deg
     - 
     - 90.00
     - 90.00
     - 90.00
     - 90.00
     - 90.00
     - 90.00
     - 90.00
     - 90.00
   * - osc p_mw
     - 
     - 18.10
     - 17.07
     - 18.96
     - 16.94
     - 18.74
     - 17.49
     - 16.69
     - 19.36
   * - osc steer_pct
     - 
     - 100.0
     - 99.99
     - 100.0
     - 99.96
     - 99.97
     - 99.95
     - 99.76
     - 100.1

Every run finished, with no ngspice error, and ``signoff sim`` met the
``function`` row at each crossing, so no block stopped working and no row of
the limits file was missed. Q leads I by 90.00 degrees at each crossing.

4. What the misses mean
-----------------------

The varactor's C-V folds (``min_step_pf`` below zero) at ss_cold, as failure 25
and the pending ``kvco`` row record, at ff_cold, and at the new crossing
ff_rc_high, where the fold is deeper (-1.46 fF against -1.06 fF at ff_cold).
High capacitance at cold fast devices is therefore a case for the
``kvco`` row, whose ``tune`` bench has not been run there. The varactor bench
holds both tank sides at 1.89 V at every crossing, so its figures do not move
with the supply.

The varactor gate swing reads 0.258 to 0.267 V at ss_hot, ss_cold and
ff_rc_high against a budget named for ff_cold, where it is 0.220 V. What the
swing guards against, the gate rising above the well, stays at or under
0.077 V against 0.15 V at every crossing.

The tail's output resistance is 17.2 kOhm at ff_hot_1v71, the lowest of the
run, and 19.7 kOhm at ff_cold. Its budget is named for ss_cold at 1.71 V, where
it is 38.9 kOhm. The fast, hot mirror at low supply has the least cascode
headroom, so a longer cascode or mirror device in ``nesqo_tail`` would be the
fix if pushing at that crossing needs it. ``push`` was not run at the
crossings.

The pair's coupling leaves 0.3 to 0.4 at ss_hot and ff_cold, both corners of
the limits file, and stays inside at every crossing.

A closed band bit's Q is 22.8 at ss_cold and 23.2 at ss_hot against 30, the
open item ``band-q-ss``. It rises to 56.3 at ss_cold_1v89 only because the
band bench holds VBS at a fixed 0.8 V, so a higher supply gives the switch more
overdrive. In the circuit VBS follows VDD, one PMOS source-gate voltage below
it, and the tail bench reads 0.76 to 1.02 V across the crossings. A scratch
copy of the band bench (not committed) with VBS at the tail bench's figure for
each crossing gave the closed-bit Q below.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10 10

   * - Scratch run, VBS from the tail bench
     - tt
     - ss_hot
     - ff_cold
     - ss_cold_1v71
     - ss_cold_1v89
     - ff_hot_1v71
     - ss_rc_low
     - ff_rc_high
   * - VBS (V)
     - 0.971
     - 0.992
     - 0.966
     - 0.762
     - 0.941
     - 1.018
     - 0.990
     - 0.967
   * - q_switched_min
     - 16.6
     - 4.7
     - 77.8
     - 28.3
     - 27.7
     - 6.6
     - 5.7
     - 53.4

The band bench's fixed 0.8 V is therefore optimistic by a factor of 3 to 5 at
tt and at the hot corners, now that the widened VBS diode (failure 28) raised
VBS to about 0.97 V at tt. The bench should take VBS from the tail cell, and
the closed-bit Q at the hot corners and their crossings is an open design
issue of ``nesqo_band`` and ``nesqo_tail``, listed in ``signoff/pending``.

5. Tuning at the passive crossings
----------------------------------

The passives move the tuning span most, so ``tune`` was also run once at the
two passive crossings, by hand and outside ``make crossings``
(``signoff sim benches/crossings.toml tune --corner ss_rc_low --samples 0 -j 1``,
and likewise at ff_rc_high, schematic). Each took about 6 minutes of one core. The table
below gives the figures that ``signoff sim`` printed, and it met every tune row
at both.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Limit
     - ss_rc_low
     - ff_rc_high
   * - Lowest frequency f_low_ghz
     - at most 2.36
     - 2.3248
     - 2.0591
   * - Highest frequency f_high_ghz
     - at least 2.52
     - 2.7372
     - 2.6036
   * - Margin under 2.36 GHz (%)
     - aim 1.5
     - 1.51
     - 14.61
   * - Margin over 2.52 GHz (%)
     - aim 1.5
     - 8.62
     - 3.32
   * - Smallest band overlap (MHz)
     - at least 0
     - 27.31
     - 26.98
   * - Smallest Kvco (MHz/V, own row)
     - at least 5
     - 44.16
     - 9.72

At ss_rc_low the span sits 1.51 % under 2.36 GHz, on the 1.5 % aim and lower
than at any corner of the limits file (3.75 % at ff_cold). Low capacitance with
slow devices is the case that sets the low edge, and extraction, which adds
capacitance, moves it the safe way. At ff_rc_high Kvco stays positive at the
three VTUNE points that ``tune`` holds in CI (0.2, 0.4 and 1.6 V), although the
varactor bench's C-V falls from 0.8399 pF at 0.2 V to 0.8378 pF at 0.3 V. It is
back to 0.8405 pF at 0.4 V, so the fold lies between the points that ``tune``
reads.

6. Not run
----------

``startup``, ``push``, ``pn``, ``skew`` and ``stress`` were not run at the
crossings, ``tune`` was run only at the two passive crossings, and no extracted
netlist was simulated there.
