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

The IP is specified over the conditions below, and every result of section 5
holds at the four corners of the table.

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

RESULTS

6. Control logic
----------------

``rtl/nesqo_ctrl.sv`` passes en_in to the core's EN with no clock, so the
oscillator starts at once, and registers band_in on the rising edge of the 16 MHz
clock. EN low clears a four-stage start-up count at once. With EN high the count
fills on the clock, the first two stages synchronising EN, so ready rises on the
fourth rising edge after EN (187.5 to 250 ns), well after the 100 ns start-up.
Reset gives band 4 and ready low. band_in must come from the same clock domain,
because it has no synchroniser of its own.

CONTROLRESULTS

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
that gives the corner's phase noise at 1 MHz. Parameters are read at time zero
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
     - 10 mV sines on VDD at 8 and 32 MHz
     - the first sideband of a 20 mVpp, 16 MHz square (row ``model_ripple``)
   * - Q lead, t90, swing
     - the nominal static run at the setting
     - not checked
   * - phase walk
     - pn's estimate at 1 MHz on the extracted core (two-core clean-clone
       ``.ci/run`` of 63a03b8), not a run of the same check
     - known-answer test of the walk's level

MODELRESULTS

8. Tuning
---------

TUNING

9. Phase noise
--------------

PHASENOISE

10. Start-up and quadrature
---------------------------

STARTUP

11. Supply pushing
------------------

PUSHING

12. Layout
----------

LAYOUT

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
