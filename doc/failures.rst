..
   -----------------------------------------------------------------------
   failures.rst  design failures met while building Nesqo
   -----------------------------------------------------------------------

Nesqo design failures
=====================

Each entry gives what failed, its cause and the fix. Figures are from block
benches of the schematic unless a whole-circuit run is named.

1. Varactor Q of 11
-------------------

One wide pfet_01v8 varactor per tank side gave a Q of 11 at VTUNE 0.2 V, and
widths above about 1000 um failed with "could not find a valid modelname". The
kit's model carries a fixed 50 Ohm body network per instance whatever its
width, and ngspice picks the model's size bin from the total width, not the
finger width. Each side now uses 16 repeated instances (W 216 um, nf 54), which
gives a Q of 73 or more at tt (``benches/blocks/var_cv.sp``).

2. Varactor C-V folds back at cold corners (open)
--------------------------------------------------

At ss_cold the varactor's effective capacitance falls by 8.2 fF between VTUNE
0.2 and 0.4 V before it rises, and by 1.5 fF at ff_cold. The pfet threshold
rises in the cold, so the C-V minimum moves to about -0.4 V gate to well, past
the -0.2 V that a grounded gate sees at VTUNE 0.2 V. A low-threshold pfet dips
as well. The dip is about 0.15 % of f and is not fixed yet. The remedies are a
raised lower end of VTUNE at cold corners or a negative gate bias, which the
chip does not have.

3. Open band bits load the tank
-------------------------------

With 19 kOhm bias resistors from the switch nodes to VBS, an open unit's Q was 1
to 10, because the resistor was close to the reactance of the switch node. The
resistors are now 100 kOhm, about a hundred times that reactance, and an open
unit's Q is about 70.

4. Closed band bits have a Q of 17.5 at ss (open)
-------------------------------------------------

At the ss corners a closed bit's switch sees only 0.91 V of gate drive over the
slow threshold, and part of the loss flows through the common-mode path of the
gate driver and the VBS source. Widening the driver's pfet from 6 to 12 um
recovered about 1.4 of Q. A 144 um switch would give about 32 at ss_hot for
about 0.09 pF more off capacitance per side, which is not applied yet.
