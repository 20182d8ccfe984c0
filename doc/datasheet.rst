..
   -----------------------------------------------------------------------
   datasheet.rst  Nesqo 2.44 GHz quadrature LC oscillator datasheet
   -----------------------------------------------------------------------

Nesqo 2.44 GHz quadrature LC oscillator
=======================================

1. Design
---------

Nesqo is a quadrature LC oscillator IP on SKY130 for the 2.4 GHz radio of a
wearable health-monitoring chip. It is a source-injection parallel-coupled QVCO
(SIPC-QVCO, after Choi, Shin and Lee, "A Low-Phase Noise LC-QVCO in CMOS
Technology", Section II). Two NMOS cross-coupled LC cores (I and Q) are locked in
quadrature by four source followers. Each follower is driven from the other
core's tank and injects into one switching transistor's own source node, with
its drain at VDD, so that its flicker noise never flows through a tank. A MIM
degeneration capacitor (CDEG) joins the two source nodes of each core. The I core
is driven by +Q and the Q core by -I, and the lag of each follower into its
capacitive source node selects Q leading I by +90 degrees.

Tuning is a 3-bit MIM band bank, switched by nfet_01v8, and inversion-mode
pfet_01v8 varactors AC-coupled to each tank, whose gates are biased from ground.
The tail is a four-branch cascoded nfet mirror from a 100 uA reference, gated
by EN. Two CML buffers drive the LO into the mixer. The control logic registers
the band code on the 16 MHz chip clock and raises ready once the oscillator has
started. A real-number SystemVerilog model, fitted per corner to runs of the
extracted core, serves the chip's own simulations.

The oscillator sits beside the chip's baseband logic, so supply pushing sets
most sizes. The varactor gates, the coupling midpoints (VBM) and the buffer
inputs are biased from ground, so that a supply step never reaches a tank
through them. The band switches' bias VBS is the exception. It sits one PMOS
source-gate voltage below VDD, because the switch gates are driven from VDD and
a closed switch then keeps its on-resistance at any supply.

2. Block diagram
----------------

The figure shows one tank side per inductor half and the follower wiring.

.. code-block:: text

    VDD ─────┬────────┬──────────── centre taps ─────────────┬────────┬──────
           L_IP     L_IN        (ind_q10, outside the core)  L_QP     L_QN
             │IPT     │INT                                    │QPT     │QNT
      var_I, band_I                                  var_Q, band_Q
      M1 d=IPT g=INT s=S1    M2 d=INT g=IPT s=S2    M3 d=QPT g=QNT s=S3    M4 d=QNT g=QPT s=S4
             S1 ──CDEG── S2                                 S3 ──CDEG── S4
      F1 g=QPT s=S1  F2 g=QNT s=S2                   F3 g=INT s=S3  F4 g=IPT s=S4  (drains at VDD)
             T1           T2   ◄── nesqo_tail: 4 cascoded 1.9 mA branches, EN ──►   T3           T4
      IPT, INT ─► nesqo_buf ─► IP, IN ─► mixer_lo     QPT, QNT ─► nesqo_buf ─► QP, QN ─► mixer_lo

      clk, rst_n, en_in, band_in[2:0] ─► nesqo_ctrl ─► EN, B[2:0] (pins), ready

The blocks are listed below with the sizes that set them.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Block
     - View
     - Content
   * - ``nesqo_pair``
     - xschem
     - M1 and M2 nfet_01v8 (W 110 um, L 0.15 um), bodies at their own sources,
       CDEG as two anti-parallel cap_mim_m3_1 halves of 0.32 pF
   * - ``nesqo_follower``
     - xschem
     - one nfet_01v8 (W 44 um), drain at VDD, body at source
   * - ``nesqo_var``
     - xschem
     - eight inversion-mode pfet_01v8 varactors per side (W 216 um each, S = D
       = VTUNE, wells at VW), gates at VSS through poly, two series MIMs with
       the midpoint at VBM
   * - ``nesqo_band``
     - xschem
     - three binary bits of 9.77 um MIM units, differential nfet_01v8 switches
       (W 130 um) with body at VBS, gate drivers on VDD
   * - ``nesqo_tail``
     - xschem
     - cascoded mirror into four 1.875 mA branches, RC filters on the mirror
       gate (near 5 kHz), the cascode bias (near 45 kHz), VW and VBS (near
       6 kHz), EN gating, VBM, VW and buffer bias legs
   * - ``nesqo_buf``
     - xschem
     - CML pair, MIM-coupled inputs biased from VBM, poly loads, 1.2 mA tail
       gated by EN
   * - ``nesqo_core``
     - SPICE, drawn
     - both pairs, four followers, tail, varactors and band banks, drawn in
       Magic and simulated from its extraction
   * - ``nesqo_ctrl``
     - SystemVerilog
     - EN pass-through, band register, start-up count and ready
   * - ``nesqo_model``
     - SystemVerilog
     - real-number model of the LO for the chip's simulations

3. Pins
-------

The IP and its control logic have the pins below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 20 52

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V
     - one supply, inductor centre taps at VDD
   * - IREF
     - input
     - 100 uA into the pin
     - reference current
   * - EN
     - input
     - CMOS 1.8 V
     - 1 oscillates, 0 turns the tails and buffers off while the bias legs stay on
   * - B[2:0]
     - input
     - CMOS 1.8 V
     - band code, a higher code adds capacitance and lowers f
   * - VTUNE
     - input
     - 0.2 to 1.6 V
     - fine tuning, ground-referred, f falls as VTUNE rises
   * - IP, IN, QP, QN
     - output
     - CML
     - LO into the mixer, Q leads I by +90 degrees
   * - clk
     - logic input
     - 16 MHz
     - chip clock of ``nesqo_ctrl``
   * - rst_n
     - logic input
     - active low
     - asynchronous reset, released on clk by the chip's reset synchroniser
   * - en_in, band_in[2:0]
     - logic inputs
     -
     - enable (asynchronous) and band code (on clk) from the chip
   * - ready
     - logic output
     -
     - high from the fourth rising clk edge after en_in, low at once with en_in

4. Operating conditions
-----------------------

The IP is specified over the conditions below. Every result of section 5 holds
at the four corners of the table, but for the mismatch samples, which ran at tt
with band 4 at VTUNE 0.9 V and at ss_cold with band 2 at VTUNE 0.2 V.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 12 38

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - R and C
     - Use
   * - tt
     - tt
     - 1.80
     - 27
     - typical
     - typical part
   * - ss_hot
     - ss
     - 1.71
     - 85
     - high
     - slow devices, low supply, hot
   * - ss_cold
     - ss
     - 1.71
     - -20
     - high
     - slow devices, low supply, cold
   * - ff_cold
     - ff
     - 1.89
     - -20
     - low
     - fast devices, high supply, cold

The supply runs from 1.71 to 1.89 V and the temperature from -20 to 85 C. The
pushing benches sweep the whole supply range at every corner. No device terminal
pair may exceed 1.95 V. The inductors are the specification's lumped models, a
2.0 nH half with a series resistance for a Q of 10 at 2.44 GHz at every corner,
kept outside the drawn core.

5. Results
----------

Every figure below comes from one clean-clone ``.ci/run`` of 7e12b82 with an empty HOME: ``signoff run`` of
``signoff/nesqo.toml``, with the core simulated from its extraction (Magic's
netlist with fingers merged and every net's capacitance as the ``.ext`` files
hold it) and the buffers from their schematic, at the four corners of section 4.
Each row says whether it is extracted, schematic or model. Phase noise is an
estimate: the ISF part from charge injected at twelve phases per tank node from
one stored steady state, with ``.noise`` densities at the operating point, plus
direct FM through the lines that set a tank capacitance. Rows marked open are on
the project's pending list. The curves of sections 8 to 11 are drawn from the
benches of the same run by ``make datasheet-plots`` (``doc/plots.py``).

The table below holds every row of the specification and the project's own rows at the four corners.

.. list-table::
   :header-rows: 1
   :widths: 30 12 9 9 9 9 22

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - From
   * - LO swing at the mixer input, differential peak to peak, the smaller of I and Q (V)
     - at least 0.6
     - 1.224
     - 1.219
     - 1.301
     - 1.121
     - extracted
   * - Supply power (mW)
     - at most 20, tt
     - 18.04
     -
     -
     -
     - extracted
   * - Supply power, wired schematic core (mW)
     - at most 20, tt
     - 18.30
     -
     -
     -
     - schematic
   * - Lowest frequency, any band (GHz)
     - at most 2.36
     - 2.155
     - 2.106
     - 2.062
     - 2.238
     - extracted
   * - Highest frequency, any band (GHz)
     - at least 2.52
     - 2.619
     - 2.561
     - 2.573
     - 2.681
     - extracted
   * - Smallest band overlap in 2.36 to 2.52 GHz (MHz)
     - at least 0
     - 65.5
     - 88.8
     - 72.4
     - 47.7
     - extracted
   * - Smallest Kvco, VTUNE 0.2, 0.4 and 1.6 V (MHz/V)
     - at least 5
     - 24.20
     - 42.85
     - 5.36
     - 12.78
     - extracted
   * - EN to 90 % amplitude, band 4 (ns)
     - at most 100
     - 11.4
     - 15.6
     - 16.5
     - 8.9
     - extracted
   * - EN to 90 % amplitude, band 7 at 1.6 V and band 0 at 0.2 V (ns)
     - at most 100
     - 12.7
     - 20.1
     - 18.5
     - 9.5
     - extracted
   * - Q lead 100 ns after EN, band 4 (degrees)
     - 87.5 to 92.5
     - 90.07
     - 90.04
     - 90.09
     - 90.09
     - extracted
   * - Q lead 100 ns after EN, edge settings (degrees)
     - 87.5 to 92.5
     - 90.15
     - 89.95
     - 90.21
     - 90.20
     - extracted
   * - Phase error, Q inductors 0.1 % larger (degrees)
     - at most 2.5
     - 1.15
     - 1.01
     - 1.06
     - 0.95
     - extracted
   * - Phase noise at 1 MHz (dBc/Hz)
     - at most -110
     - -114.6
     - -114.9
     - -113.6
     - -112.9
     - extracted, estimate
   * - Phase noise at 100 kHz (dBc/Hz)
     - at most -85, stretch
     - -85.8
     - -87.7
     - -84.3
     - -83.3
     - extracted, estimate
   * - Static supply pushing (MHz/V)
     - at most 20
     - 5.34
     - 9.46
     - 8.34
     - 3.35
     - extracted
   * - Pushing at a 16 MHz square ripple (MHz/V), open
     - at most 20
     - 24.7
     - 35.7
     - 31.4
     - 9.9
     - extracted
   * - Largest terminal-pair voltage (V)
     - at most 1.95
     - 1.935
     - 1.935
     - 1.939
     - 1.934
     - extracted
   * - Band change 4 to 3 settled after the clock edge (ns)
     - at most 100
     - 40.1
     - 73.9
     - 32.4
     - 18.9
     - extracted, with logic
   * - Model frequency error across VTUNE (%)
     - at most 1
     - 0.182
     - 0.171
     - 0.193
     - 0.176
     - model against extracted
   * - Model static pushing error (MHz/V)
     - at most 1
     - 0.006
     - 0.051
     - 0.011
     - 0.001
     - model against extracted
   * - Model 16 MHz sideband error (dB), open
     - -1 to 1
     - -1.70
     - -2.55
     - -0.20
     - -1.44
     - model against extracted
   * - 16 MHz ripple spur (dBc)
     - at most -45, stretch
     - -41.8
     - -39.5
     - -38.3
     - -49.6
     - model

The mismatch samples ran on the extracted core, 20 with fixed seeds at tt with band
4 at VTUNE 0.9 V, and 20 at ss_cold with band 2 at VTUNE 0.2 V, the B1 code with the
least margin there (rows ``iq_phase_band2`` and ``sequence_band2``). At tt the
quadrature error stayed at or under 1.46 degrees (limit 2.5), Q led I by 89.17 to
91.46 degrees 100 ns after EN, and start-up took at most 11.72 ns. At ss_cold,
band 2, the error stayed at or under 1.22 degrees, with Q leading by 89.16 to
91.22 degrees. In the same run ``signoff/nesqo_core.toml`` passed DRC, LVS, the
extraction and its per-net check, ``core_power`` (13.76 mW at tt, extracted),
``tank_balance`` (1.36 fF against 2) and its planted layout fault. The logic rows
read 0 failures, 0 violations, 4.114 ns of setup slack and 0.103 ns of hold slack.

6. Control logic
----------------

``rtl/nesqo_ctrl.sv`` passes en_in to the core's EN with no clock, so the
oscillator starts at once, and registers band_in on the rising edge of the 16 MHz
clock. Reset or EN low clears a four-stage start-up count at once. With EN high the count
fills on the clock, the first two stages synchronising EN, so ready rises on the
fourth rising edge after EN (187.5 to 250 ns), well after the 100 ns start-up.
Reset gives band 4 and ready low. band_in must come from the same clock domain,
because it has no synchroniser of its own.

The control logic's bench, reset test and flow read as below (clean-clone ``.ci/run`` of 7e12b82).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Check
     - Result
   * - self-checking bench around the model and reset test
     - 0 failed checks
   * - routed with the stock flow on sky130hd
     - 0 DRC, antenna, slew and capacitance violations
   * - worst setup slack, slow and fast Liberty, 5 % derate
     - 4.114 ns (the 5 ns bound on the EN pass-through)
   * - worst hold slack, slow and fast Liberty, 5 % derate
     - 0.103 ns

In the whole circuit at each corner, ``cosim`` runs the logic in Icarus through
ngspice's d_cosim, drives B[2:0] through bridges with 200 ps edges and 1 kOhm into
the pins, and moves band 4 to 3 on a clock edge (clean-clone ``.ci/run`` of 7e12b82,
extracted core). That change opens band switches. It counts as settled once the
frequency and amplitude of each LO cycle stay within 0.5 % for 10 ns, which is not
the same as reaching the new band's static frequency.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - f at band 4, VTUNE 0.9 V (GHz)
     - 2.30366
     - 2.24994
     - 2.24546
     - 2.38312
   * - f at band 3 (GHz)
     - 2.34984
     - 2.28991
     - 2.29893
     - 2.42855
   * - clock edge to settled, band 4 to 3 (ns)
     - 40.07
     - 73.87
     - 32.43
     - 18.93
   * - EN to ready (ns)
     - 188.73
     - 188.73
     - 188.73
     - 188.73

A band change that closes band switches (0 to 4, for example) is not settled within
100 ns. It steps VBS, the switches' well bias, and the LO then drifts with the VBS
filter for tens to a hundred microseconds, so the band should be set well before EN,
or the PLL should wait that long after such a change.

7. Real-number model
--------------------

``model/nesqo_model.sv`` gives the LO of I and Q as real signals, with its
frequency and phase. The band bank adds capacitance to the tank, so the model
writes the tuning curve as

    1/f^2 = u(VTUNE) + sum of b_k d_k

with u(VTUNE) a monotone cubic through a table of the fitted band and d_k the
step of each closed bit, and adds the supply terms

    f = f_band(VTUNE) + Ks (VDD - VDD0) + Kd HP(VDD)

where HP is a first-order high-pass with corner fc. Q leads I by the corner's
measured lead, the amplitude rises from EN as a first-order step that reaches
90 % at the corner's t90, and the phase walks at random with a variance per step
that gives the corner's phase noise at 1 MHz. A band step takes effect at once,
with none of the transistors' settling after a band change. Parameters are read at time zero
from a file of name, index and value lines (``+nesqo_params=FILE`` or the
parameter ``PARAMS``).

The model bench (``benches/model.py``) searches the 2.44 GHz setting, simulates
the extracted core at its corner, fits the model and runs it in Icarus. The table
below says where each model figure comes from.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Model figure
     - Fitted from (transistors, same corner)
     - Checked against
   * - u(VTUNE)
     - the setting's band at VTUNE 0.2, 0.4, 0.7, 1.1 and 1.6 V
     - that band at 0.3, 0.9 and 1.35 V and at the setting, a neighbour band
       at 0.55 V (row ``model_freq``)
   * - d_k
     - the setting with each band bit inverted
     - the neighbour band's point
   * - Ks
     - the two end supplies at the setting
     - the slope over five supplies (row ``model_static``)
   * - Kd and fc
     - 10 mV sines on VDD at 12 and 32 MHz
     - the first sideband of a 20 mVpp, 16 MHz square (row ``model_ripple``)
   * - Q lead, t90, swing
     - the nominal static run at the setting
     - not checked
   * - phase walk
     - pn's estimate at 1 MHz on the extracted core (two-core clean-clone
       ``.ci/run`` of 63a03b8), not a run of the same check
     - known-answer test of the walk's level

The model bench's fit and checks at each corner read as below (clean-clone ``.ci/run`` of 7e12b82). Ks, Kd and fc are the model's terms; the rows compare the model with transistor runs that the fit did not use.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 2.44 GHz setting, static run (GHz)
     - 2.43972
     - 2.44052
     - 2.43934
     - 2.43845
   * - frequency error at unfitted points (%)
     - 0.182
     - 0.171
     - 0.193
     - 0.176
   * - Ks, end supplies (MHz/V)
     - 5.012
     - 7.591
     - 7.759
     - 3.286
   * - slope over five supplies, transistors (MHz/V)
     - 5.006
     - 7.540
     - 7.748
     - 3.285
   * - Kd (MHz/V)
     - 208.495
     - 925.568
     - 133.602
     - 4859.781
   * - fc (MHz)
     - 171.79
     - 582.10
     - 74.13
     - 10000.00
   * - 16 MHz sideband, transistors (dBc)
     - -40.14
     - -36.94
     - -38.07
     - -48.13
   * - 16 MHz sideband, model (dBc)
     - -41.84
     - -39.49
     - -38.27
     - -49.57
   * - Q lead (degrees)
     - 90.129
     - 89.872
     - 89.977
     - 89.987
   * - t90 (ns)
     - 10.60
     - 12.82
     - 14.95
     - 8.78

The frequency and the static pushing come from the model within the rows'
limits at every corner. The model's 16 MHz sideband is optimistic by up to
2.55 dB, because the transistors' ripple response is not first order
(section 11), so a loop simulation that needs the ripple spur should take the
transistors' figure of this table. At ff_cold the fitted corner lies at the
10 GHz end of the fit's search, so Kd and fc there only set the slope of the
high-pass below it.

8. Tuning
---------

.. image:: tuning.png

The figure shows every band's frequency at VTUNE 0.2, 0.4 and 1.6 V at each corner
(``tune``, clean-clone ``.ci/run`` of 7e12b82, extracted core); the grey band is 2.36 to 2.52 GHz. f falls as
VTUNE or the band code rises. Each band steps by about 2.1 % and every pair of
neighbouring bands overlaps inside the range at every corner. The 2.44 GHz
setting is band 2 at 0.70 V at tt, band 1 at ss_hot and ss_cold and band 4 at
ff_cold. At every point of the figure inside the range, Q leads I by 89.71 to
90.29 degrees over the four corners.

9. Phase noise
--------------

.. image:: phase_noise.png

The left plot draws the estimate at each corner through its two offsets with its
1/f^2 and 1/f^3 parts; the right plot splits the ISF part at 1 MHz at tt by block
(``pn``, clean-clone ``.ci/run`` of 7e12b82, extracted core). The switching pairs hold most of it, chiefly their
flicker noise entering through the source nodes' mean ISF, so the 1/f^3 corner
lies above 1 MHz.

The estimate and Leeson's formula, from the loaded Q of the I tank with the tail off, the tank amplitude and the noise factor that the bench measures, compare as below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Part
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - whole estimate at 1 MHz (dBc/Hz)
     - -114.59
     - -114.92
     - -113.58
     - -112.90
   * - ISF part at 1 MHz (dBc/Hz)
     - -114.83
     - -115.98
     - -113.72
     - -112.93
   * - direct-FM part at 1 MHz (dBc/Hz)
     - -127.28
     - -121.55
     - -128.56
     - -134.90
   * - whole estimate at 100 kHz (dBc/Hz)
     - -85.83
     - -87.68
     - -84.34
     - -83.34
   * - 1/f^3 corner (kHz)
     - 1639
     - 1111
     - 3167
     - 2820
   * - Leeson at 1 MHz (dBc/Hz)
     - -121.41
     - -120.43
     - -122.42
     - -122.13
   * - Leeson at 100 kHz (dBc/Hz)
     - -101.41
     - -100.43
     - -102.42
     - -102.13

Leeson's formula has no flicker term, so it reads the white floor: the estimate
lies above it by the up-converted low-frequency noise, most at 100 kHz.

10. Start-up and quadrature
---------------------------

.. image:: startup.png

The figure shows the differential LO of I and Q at the mixer input after EN at tt,
band 4 and VTUNE 0.9 V, and the last two nanoseconds of the run, with Q leading
(``startup``, clean-clone ``.ci/run`` of 7e12b82, extracted core). The amplitude reaches 90 % within
16.5 ns at every corner.

11. Supply pushing
------------------

.. image:: pushing.png

The left plot shows the frequency at the 2.44 GHz setting over the supply range at
each corner (``push``, five supplies, clean-clone ``.ci/run`` of 7e12b82). The right plot shows the size of
df/dVDD against the ripple's frequency at tt: the transistors' sine and square
points and the model's first-order fit (``model``). Static pushing stays under
9.5 MHz/V, but a ripple reaches the varactor gates through the
coupling MIMs and the gate bias network, so at 16 MHz the pushing reads
24.7 MHz/V at tt and up to 35.7 at the slow corners. At 8 MHz
the transistors lead the ripple by more than 90 degrees, which no first-order
high-pass gives.

12. Layout
----------

.. image:: layout.png

The core is drawn by one Magic script (``layout/nesqo_core.tcl``) from the kit's
device generators. Each source node has its own deep n-well holding its switching
device and follower, in a cross of S1 S3 over S4 S2, with the tail split in two
halves under the cross and dummies at both ends. The Q bank and the right half of
the cross are drawn as mirror images of the I bank and the left half. Every MIM has
its top plate on the tank. The tank rows run above the band switch nodes' rows, and
82 um of metal5 past each I tank row balances the two cores. The extraction keeps each net's capacitance as Magic's
``.ext`` files hold it, and the build fails on a per-net difference over 1 %.

13. Changes from the 0.25 um original
-------------------------------------

The SIPC-QVCO was first built in a 0.25 um CMOS process at 1.5 GHz, with 16 mA
from a 1.8 V supply, and measured 0 dBm on each quadrature output (Choi, Shin
and Lee, Section III). The changes below bring it to a 2.4 GHz radio on SKY130.

.. list-table::
   :header-rows: 1
   :widths: 18 36 46

   * - Item
     - Change
     - Reason
   * - Process
     - SKY130 1.8 V devices (nfet_01v8, pfet_01v8, cap_mim_m3_1, poly
       resistors)
     - the chip's process; the core devices are the kit's own
   * - Frequency
     - 2.36 to 2.52 GHz over the corners, 2.44 GHz at the middle setting
     - the 2.4 GHz band with the carrier's own margin, against 1.5 GHz
   * - Supply
     - 1.71 to 1.89 V, 1.95 V on any terminal pair
     - the chip's supply range, with pushing held over all of it
   * - Inductors
     - lumped 2.0 nH halves with Q 10 at 2.44 GHz, outside the drawn core
     - the specification's inductor model; Magic extracts no inductance
   * - Band bank
     - 3-bit binary MIM bank with nfet switches, VBS one PMOS VSG below VDD
     - the corners move the 2.44 GHz setting from band 1 (ss_hot, ss_cold) to
       band 4 (ff_cold), more than the varactors cover from 0.2 to 1.6 V
   * - CDEG sizing
     - 0.32 pF between each core's source nodes, each switching device with
       its own source node and tail branch
     - each follower injects into one source node; CDEG sets the loop gain at
       2.44 GHz and the source nodes' share of phase noise
   * - Buffers and load
     - CML buffers with MIM-coupled inputs, loaded by a model of a Gilbert
       mixer's LO port (two nfet pairs on 0.25 mA tails, 30 fF per pin)
     - the original drove measurement pads at 0 dBm; here each block drives
       its next stage
   * - Varactor bias
     - gates returned to ground through poly and AC-coupled, wells at VW
     - the chip's baseband logic ripples VDD, and a ground-referred gate keeps
       a supply step off the tank
   * - Control
     - band register, EN synchroniser and ready on the 16 MHz clock
     - the radio's PLL selects the band and waits for the LO
