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

5. Tail input cascode on the switched gate line
-----------------------------------------------

With EN low, IREF had no path and every bias rose, because the input cascode
took its gate from the line that EN switches. It is now fed from the unswitched
cascode bias VBC.

6. Tail mirror in triode
------------------------

The cascode's gate-source voltage with body effect is about 0.88 V, which left
the mirror devices at 0.09 V drain-source. VBC is raised with a poly resistor,
so the mirror sits at about 0.27 V.

7. Model bins chosen by total width
-----------------------------------

Without ``wnflag=1`` ngspice picks the kit's model bin from the total width. At
L 0.15 um a W 6 um, nf 2 device carried a tenth of the current of a W 3 um, nf 1
device, and W 6 um, nf 4 stopped with a fatal model error. Every deck and the
sign-off configuration set ``wnflag=1``, and ratioed tail devices use 4 um
fingers.

8. Charge kick on the filtered mirror gate at enable
----------------------------------------------------

When the cascodes turn on, the branch mirrors release channel charge onto the
filtered gate line. The branch current overshot by 27 % and would have decayed
only with the 3 us filter. A dummy nfet on that node, driven by the inverted EN,
takes the charge back, and the error 400 ns after enable is now -2.5 % to +1.5 %
over five corners.

9. Cascode bias dip at enable
-----------------------------

The cascode gates pulled VBC down by 0.18 V at enable. A 0.24 pF MIM from the
buffered EN and a larger decoupling capacitor on VBC hold it.

10. Buffer enable switch over stress
------------------------------------

A series switch above the buffer's tail coupled the tail node's ripple into its
gate and reached 1.96 V at ff_cold. The switch is now under the tail device,
with a matching switch under the NBUF diode, without which the buffer current
fell by about 25 %.

11. Steering read across the whole LO cycle
-------------------------------------------

Gate-drain feedthrough in the mixer model gave steering shares of -1.8 % and
101.8 % near the LO edges. Shares are now read within 10 % of each LO extreme,
where the slope is zero.

12. First tank 12 % high, then 8 % low
--------------------------------------

The first whole circuit ran at 2.73 GHz at band 4 and VTUNE 0.9 V, because the
device and wiring parasitics came to well under the 0.6 pF planned. A fixed MIM
across the tank was added, first sized as if it loaded one side, which gave
2.25 GHz, because a capacitance across the tank counts twice on each side. Two
anti-parallel 7.5 um MIMs per core give 0.44 pF per side and 2.434 GHz at tt
(``osc``).

13. VTUNE staircase too fast for the varactor bias
--------------------------------------------------

The first ``tune`` bench stepped VTUNE every 6 ns, and VTUNE never settled
within 5 mV. The varactor gates settle through their bias resistors with a
time constant of several nanoseconds, and VTUNE carries about 8 mV of ripple at
twice the carrier. Each point is now its own run with VTUNE held from the start.

14. Supply ripple reaches the varactor gates
--------------------------------------------

A 20 mVpp, 16 MHz square on VDD gave 21.7 MHz/V of pushing at tt, against
about 14 MHz/V for a DC supply step near 1.8 V, and a first sideband of
-41.3 dBc (``ripple``). The tank nodes follow VDD, and the 5 kOhm gate
resistors put the gate's corner near 7 MHz, so the ripple crossed both coupling
MIMs. The gate resistors are now 1 kOhm, which moves that corner near 34 MHz
and gives 15.2 MHz/V and -44.4 dBc. The varactor's Q at VTUNE 0.2 V falls from
73 to 48.

15. Tuning span centred too high for the corner spread
------------------------------------------------------

The first full sign-off run covered 2.303 to 2.727 GHz at tt, and ff_cold
reached down only to 2.426 GHz against the 2.36 GHz limit, because the span sat
about 65 MHz above the planned 2.24 to 2.66 GHz and the MIMs run 12 % low at
that corner. The band bank's unit MIM was raised from 7.84 to 8.55 um, with its
switch from 96 to 114 um to keep the closed Q, which lowers mainly the bottom of
the span. The fixed tank MIMs were first raised to 8.15 um, which left ss_hot at
2.515 GHz against the 2.52 GHz limit, and are now 7.9 um (0.5 pF per side).

16. Phase-noise runs lost their last window at the cold corners
---------------------------------------------------------------

At ss_cold and ff_cold the ``pn`` bench stopped with "perturbed run does not
cover the late reference crossings". A run whose injections delay it can lose
its last crossing past the end of the data, and the last reference window then
has no partner. Every window now stops one period before the perturbed run's
last crossing.

17. Band and VTUNE search stalled on a flat varactor
----------------------------------------------------

The search for the 2.44 GHz setting used secant steps in VTUNE, and at ff_cold
it failed on the flat top and bottom of the varactor's C-V curve, where the
slope is close to zero. It now finds the band from the two ends of its VTUNE
range and then trisects VTUNE, which needs no slope.

18. Band switch drive followed VDD
----------------------------------

Pushing read 21.0 MHz/V at tt and 20.9 MHz/V at ff_cold (``push``), steepest at
the low end of the supply. A closed band switch had its gate driven to VDD but
its source and body at the ground-referred VBS, so its overdrive rose from 0.91
to 1.09 V between 1.71 and 1.89 V at tt. Its on-resistance, and with it the
tank's loss, followed the supply, and the QVCO's frequency follows the tank loss.
The bank's capacitance moved by only 0.26 fF over the same range. Holding the
band drivers at 1.8 V alone took pushing at tt to 0.04 MHz/V, while holding the
buffers or the tail cell did nothing. VBS is now one PMOS source-gate voltage
below VDD (``nesqo_tail``, MPV and MNV, with its decoupling MIM returned to
VDD), so a closed switch keeps its overdrive at any supply. Pushing at tt fell
from 8.9 to 0.3 MHz/V, and from 19.2 to 0.2 MHz/V at ss_cold (five-supply runs
on copies of the cells). The whole-circuit ``push`` bench then gave 0.13 to
0.51 MHz/V over the four corners.

19. Measurement windows inside the start-up
-------------------------------------------

The first tune bench measured 24 to 34 ns after EN, while band 7 at ss_hot was
still growing, and the first ripple fit started 29 ns after EN. A fit of the
ripple-free ss_hot start-up read 10.6 MHz/V of false pushing. Every window now
starts after a settle test (``nesqo.measure.settle_time``: amplitude and
frequency within 0.5 % over 10 ns), and a run that does not settle fails.

20. A VTUNE staircase does not settle in time
----------------------------------------------

A tune bench that stepped VTUNE and the band in one run failed its own settle
test at every hold length that fitted the CPU budget (14 to 32 ns). After a
step the frequency creeps with about 4.5 ns from the varactor gate resistor,
and the amplitude for 30 ns or more at ss_hot while the coupling midpoint
re-biases through 20 kOhm. Each point is now its own run from the DC state at
its VTUNE, at three levels per band (0.2, 0.4 and 1.6 V), with the settle test
of the frequency helper.

21. A longer run step is not a faster run
------------------------------------------

A maximum step of 8 ps made the osc bench slower (37 s) than 4 ps (21 s), and
5 ps took 46 s. With the seeded noise sources stepping every 10 ps the
truncation-error control takes about 2 ps steps unless the maximum step is 4 ps,
which it then holds. Benches keep 4 ps.

22. A wider pair lowered the frequency more than AC showed
-----------------------------------------------------------

Widening the switching pair from 50 to 110 um for start-up (RV6) moved the
small-signal resonance very little, but in oscillation the pair's gate charge in
triode lowered ss_hot band 0 from 2.533 to 2.438 GHz, out of the tuning range.
Width steps are judged by transients, and the fixed tank MIMs were cut to give
the span back.

23. CDEG scaled with the pair starved the coupling
---------------------------------------------------

Scaling CDEG with the pair width (11.7 um halves at a 70 um pair) took the
effective coupling at tt to 0.295. The coupling follows the follower's gm, not
the pair's, so CDEG was sized by bisection for a coupling of 0.34 (12.5 um
halves at a 110 um pair with a 44 um follower).

24. Tail current alone did not raise the loop gain
--------------------------------------------------

Raising the core current from 6.0 to 7.5 mA with the first-cut devices took the
ss_hot band 7 loop gain only from 1.29 to 1.45, because the band 0 swing rose by
7.6 % for 25 % more current. Width had to go with it (pair 110 um, follower
44 um), which gave 2.04.

25. A smaller varactor gate swing does not cure the fold
---------------------------------------------------------

The C-V fold near VTUNE 0.2 V at ss_cold is the depletion minimum of the
small-signal C-V, at VTUNE 0.40 V at ss_cold with the gate at 0 V, not
accumulation under the swing. A larger swing through the coupling ratio (6 of
16 devices) fixed band 0 but not band 7, whose swing is lower, and low- and
high-threshold or longer pfets put the minimum at 0.30 to 0.60 V. A well bias
above VTUNE (about 1.45 V, ground-referred) gives a monotonic C-V at every
corner on the block bench, and needs a new bias leg.

26. A wider band switch alone cost span
---------------------------------------

Widening the band switches from 114 to 144 um raised a closed bit's Q from 17.8
to 22.3 at ss_hot, but added 62 fF of off capacitance, and with the doubled wire
load f_high at ss_hot fell to 2.472 GHz. The unit MIM is now 1.3 times larger
with a 187 um switch (Q 23.2 at ss_hot), and the fixed tank MIMs were cut.

27. The buffer EN inverter overshot VDD
---------------------------------------

The stress bench read 1.924 V at tt and 1.89 V across the buffer's EN inverter
NMOS. The EN pin edge kicks ENB through the inverter's gate-drain capacitance,
34 mV above VDD, because ENB carries only two small gates. A 65 fF MIM on ENB
in ``nesqo_buf`` holds the kick down.

28. A band change kicked the band MIMs past 1.95 V
--------------------------------------------------

The stress bench, now run as one sequence of EN and band changes, read
2.029 V at ff_cold across a band MIM (``xband_i.xcp2``) 0.9 ns after band 7
changed to band 4. The opening switch's falling gate pulls its floating switch
nodes down through Cgs and Cgd, to 0.38 V, and the VBS rail dipped from 0.83 to
0.60 V with them, while the tank peaked at 2.41 V. The VBS diode MPV went from
32 to 512 um, which holds the rail and lowers Vsg, and the worst pair at
ff_cold fell to 1.927 V, a band driver's drain at the same edge (stress runs
with ``--out`` at ff_cold: 2.029, 1.947 at 128 um, 1.927 at 512 um).

29. Drawn devices 30 times too tall
-----------------------------------

The first layout passed W to the kit generator, whose ``w`` is the width of one
finger. The script now passes W/nf.

30. Layout connections off by microns
-------------------------------------

The generated cells carry a ``checkpaint`` layer that skewed the placement
offsets read back from them. The script ignores it when it reads a cell's box.

31. Gates shorted to the body
-----------------------------

Short devices get gate contacts above and below the fingers, and the metal1
strip that ties their sources to the guard ran over the lower ones. Tied
devices now take gate contacts on top only.

32. Band switch vias without cuts
---------------------------------

Via edges rounded separately came out 0.255 um wide, so Magic wrote no cut.
Via centres now snap to the grid first.

33. Metal2 too close at 1 um fingers
------------------------------------

Body straps and the finger straps of 1 um fingers were 0.44 um apart. The body
strap now sits 0.3 um below the guard, straps are 0.26 um wide, and short
fingers take their vias at the finger ends.

34. Adjacent tank tracks
------------------------

With the tail placed first, its nets took tracks first and INT ended beside QNT,
36 fF from each of IPT and INT to QNT. Tank tracks are now reserved first, in
the cross's order, and the I to Q coupling is 0.4 to 1.8 fF per pair.

35. Substrate capacitance on one internal net
---------------------------------------------

Magic's netlist writes every net's substrate capacitance, about 3.7 pF in all,
onto one isolated p-well net instead of VSS: S1 in the first drawing, VBS in
the present one. A flat extraction (``ext2spice hierarchy off``) does the same
(198 fF from IPT to the VBS well, against no metal of any tank net over either
VBS well in the GDS), so it is how ext2spice names the substrate, not an effect
of the hierarchy; a VSS label on a p-well patch outside the deep n-wells did
not change it. ``layout/merge_fingers.py`` now takes the capacitors from the
flat netlist, one per pair of nets, and moves a net's capacitance to VBS onto
VSS unless the net belongs to a device in that well.

36. The drawn core loaded each tank node with about 540 fF
----------------------------------------------------------

The bench ``tank`` reads 469 fF from IPT to the rest of the core plus 61 fF to
INT, 543 fF at most on one node, against the 80 fF of wiring that the
floorplan allowed. 198 fF goes to the substrate, 113 fF of it from the top
cell's wiring. Every net shared between columns joins on a metal4 row above
the tallest column (the tail bias, 474 um), so each tank track in the cross
columns climbs some 450 um from its devices. About 170 fF is the MIM generators' own fringe
between the plates (51 fF for each 24 um coupling MIM, 9 fF for each band
unit), which Magic extracts beside the device. ``osc`` at tt with the
extracted core runs at 2.086 GHz in band 4, against 2.370 GHz for the
schematic without wire loads, and Q leads by 84.3 degrees; ``tune`` spans
1.965 to 2.152 GHz at ss_hot and 2.095 to 2.283 GHz at ff_cold, so band 0 at
ss_hot carries about 2.74 pF per side where 1.94 pF would reach 2.558 GHz.
Another 372 fF sits between each varactor gate node and the wells (gate poly
and straps of its 864 fingers), behind the coupling MIMs. Fix, not done: a
floorplan whose tall columns (tail bias, MIM banks, band resistors) are split
so that the tank joins low, on rows next to its devices, and the band bank
and varactors resized against the extracted tank.

Fix: the four tank nets and every inner net shared between columns join on
metal5 rows at the height that their straps already reach (the weighted
median of their strap heights), so no track climbs to the rows above the
tallest column; only supply, bias and control ports keep metal4 rows at the
top. The bench ``tank`` then read 322 to 353 fF to ground per tank node
(extracted), of which about 105 fF is the coupling MIMs' own fringe to the
coupling midpoint, in series with the varactors. The span that this still
cost was won back in the band bank and the varactors (failure 39).

37. A well leg off the PG mirror followed VDD
---------------------------------------------

The first varactor well leg mirrored PG through a 16/2 um pfet into a 159 um
poly resistor (VW 1.457 V at tt). At 1.71 V that pfet had only 0.20 V (ss_hot)
to 0.28 V (ss_cold) across it, about its own overdrive, so it sat at the edge
of triode and VW followed VDD: push at ss_cold read 13.17 MHz/V of static
pushing, against 0.89 before the change. The leg now has a reference of its
own (MNW, 10 uA from IREF, into the 128/2 um diode MPWD, overdrive near 0.1 V)
and a 151 um resistor (VW 1.40 V at tt). A DC sweep of VDD from 1.71 to 1.89 V
still moves VW by 0.18 to 0.21 V/V (scratch runs of the whole circuit), and
static pushing reads 9.69 MHz/V at ss_cold and 7.53 at ss_hot, inside its
limit of 20 but well above the 0.89 and 0.32 of the first cut. A longer
mirror pair is the next step if that margin is wanted back.

38. The well bias does not mend the 16 MHz ripple (open)
--------------------------------------------------------

With the wells on VW, ``ripple_push`` read 42.0 MHz/V at ss_cold and 35.9 at
ss_hot (35.2 and 32.0 before). A probe run of the ss_cold ripple deck, with
the first well leg (failure 37) and 41.9 MHz/V, gave as fractions of the
16 MHz fundamental on VDD: varactor gate 0.138 (70 degrees ahead), coupling
midpoint 0.51, VBM 0.44, VW 0.017. The local Kvco at
the setting (band 1, VTUNE 0.91 V) is about 296 MHz/V, and 0.138 of that
accounts for the whole deviation, so the path is the tank common mode through
the coupling MIMs to the gate, and the well is not a path. The new C-V is
steeper at mid-range, which is why the figure rose. Two scratch variants of
the same deck (present well leg) bound the other knobs: 10 nF on VBM left
41.7 MHz/V (VBM is not a path either), and a second gate resistor beside each
RG, halving it, took the gate ripple to 0.064 and the figure only to
26.5 MHz/V, at a cost in tank Q that was not measured. The figure follows the
local Kvco at the 2.44 GHz setting, so the next attempt is a flatter C-V, for
example half of each bank's gates on a small positive ground-referred bias so
that the two halves step at different VTUNE.

39. The extracted tank lost its span and its quadrature
--------------------------------------------------------

With the rows of failure 36, ``tune`` on the extracted core read 2.296 GHz at
most at ss_hot (band 0, VTUNE 0.2 V) and 2.155 GHz at least at ff_cold, a
capacitance ratio of 1.14 across the corners where the 1.5 % aims need 1.21,
against 1.34 on the schematic. Scratch runs of that ss_hot point with classes
of extracted capacitors taken out of the netlist read 2.294 GHz with all of
them, 2.675 with none (2.687 for the schematic without wire loads), 2.429
without those on the tank nodes, 2.362 without those on the varactor
midpoints and gates, and 2.546 without those on the band switch nodes. Each
open unit's switch nodes carried about 110 fF: 55 fF across the switch (29 fF
of it between the 26 fingers of the 187 um device itself, the rest two
adjacent tracks some 240 um long up to rows above the bank), and 25 fF to the
next unit's nodes. An open unit then held about half of its closed value.

Fix, in steps timed with the same scratch point (extracted, ss_hot band 0 at
0.2 V, and ff_cold band 7 at 1.6 V): the band units at the bottom of the MIM
column with each switch level with its unit, the switch nodes' tracks grouped
by phase with quiet tracks between the groups, and the bias resistors
turned so that their switch-node ends face the switches (2.351 GHz); the
switch from 187 to 130 um, 18 fingers (switch nodes now 60 to 84 fF); the
two fixed tank MIMs removed (wiring took their place); the varactors from 16
to 8 per side, which also halves Kvco (2.606 and 2.253 GHz). ``tune`` on the
extracted core then read f_high 2.616 GHz at ss_hot, 2.605 at ss_cold and
2.666 at tt, and f_low 2.145 GHz at ss_hot, 2.078 at ss_cold and 2.182 at tt,
with Kvco at least 6.25 MHz/V (ss_cold) and monotonic everywhere (``signoff
sim`` of tune at each corner).

The same extraction had Q leading by 87.55 degrees at tt (band 4, ``osc``)
and 85.16 at ss_hot (``startup_edge``). The tank rows, stacked I, Q, I, Q
eight um apart, coupled the cores by 8.0 to 8.5 fF per adjacent pair, and the
differential sum of that coupling, (IPT,QPT) + (INT,QNT) - (IPT,QNT) - (INT,QPT),
was 8.4 fF: a capacitive path between the cores beside the followers. Each
core's rows now stack together and the two pairs 28 um apart: the cross
coupling is 0.2 to 0.8 fF per pair and its differential sum 0.47 fF. The
order and the gap (16, 20, 24, 28 and 32 um tried) were chosen with the bench
``tank``, which reads the I and Q cores' differential tank capacitance as
191.71 and 193.41 fF, 1.70 fF apart (its row asks at most 2).

40. A tall isolated well tapped at its bottom only
--------------------------------------------------

With the switches level with their MIMs, the band switches' deep n-well grew to
about 195 um, and Magic's DRC flagged the top 38 um of its n-well ring under
nwell.4 (every n-well needs a metal-connected tap), though the ring is one
shape with a tap at its bottom corner. Each ring now has a second tap at its
top corner, strapped to the same net, and DRC passes.

41. Band inputs kicked past the supply by the drawn wiring
----------------------------------------------------------

``stress`` on the extracted core read 2.09 to 2.13 V (limit 1.95) between VDD
and B1 at the gate of a band driver's first inverter: the port rows ran in
name order, B0, B1 and B2 on neighbouring metal4 rows 1 um apart across the
core, with 54 and 51 fF from B1 to B0 and B2, and their tracks were neighbours
in the switch column too, so an edge on one input, driven through the bench's
1 kOhm, pushed the next below ground. With the rows and tracks separated, the
first inverter's output (W 1 and 0.5 um) took the kick from the 7 fF track of
its own input and read 1.97 to 2.02 V. The port rows now run EN, NBUF, IREF,
VBM, VTUNE, B2, VSS, B0, VDD, B1, each band input between a supply and a stiff
net; in the switch column each band input and each first inverter output lies
between a quiet track and an empty track place; and the first inverter is 4
and 2 um. ``stress`` then read 1.934 to 1.939 V at the four corners (``signoff
sim`` of stress, extracted), the tail's EN switch (MSO) being the worst
device.

42. The source nodes' capacitance was missing from the extraction
-----------------------------------------------------------------

Magic's netlists, flat and hierarchical, hold no capacitor on S1 to S4, the four
source nodes, each of which is an isolated p-well with its devices' bodies on
it, though the top cell's .ext lists 24 to 74 fF of coupling on each. So the
first extracted runs left those nodes bare. ``layout/merge_fingers.py`` now adds
the top cell's .ext capacitors on any net that Magic's netlist leaves without a
capacitor, and that node's own substrate share to VSS (31 to 81 fF per source
node); the caps inside the device cells on those nets are still left out, and
30.84 fF of .ext capacitance to nets that the merged netlist does not name
(well nodes) is skipped, as the script prints. With them in, the rows of S2
and S4 showed 26 fF to QPT and 23 fF to IPT: a capacitive path from each core's
tank into the other's source node, beside the follower. Source-node rows now
keep 16 um from tank rows and from the other pair's source rows, each cross
column holds one degeneration MIM of each pair, so that all four source nodes
run between the columns alike (73 to 87 fF each), and in the cross columns a
supply track or an empty place separates source tracks from tank tracks. The
phase that this left is failure 43.

43. Q lagging by 10 degrees on the extracted core
-------------------------------------------------

With the source nodes' capacitance in (failure 42), ``osc`` at tt on the
extracted core had Q leading by 79.4 to 80.9 degrees. Scratch runs of that deck
with classes of extracted capacitors taken out read 89.98 degrees without the
tank nodes' capacitors, 86.27 with only their capacitors to VSS and VDD kept,
and 85.6 without the source nodes' capacitors: the Q tank and the Q pair's
source nodes carry more, about 9 to 14 fF more to VSS on each Q tank node,
because every Q row lies above its I partner and crosses other parts of the
columns. Moving the VW row 16 um off the tank rows gained 1.4 degrees. Metal5
stubs on the I rows moved the phase by about 0.05 degree per um and would have
needed some 190 um beyond the core's edge. Each I tank node now has the kit's
smallest MIM (2 x 2 um) to VDD, in the schematic too: 90.70 degrees at tt (scratch
``osc``, extracted), where 2.5 um gave 92.94. That left Q leading by 93.10
degrees at ss_cold with band 7 at 1.6 V or band 0 at 0.2 V (``startup_edge``),
so each Q tank row now also runs 40 um of metal5 past its outer track as a fine
trim: ``signoff sim`` of ``osc`` at tt read 88.99 degrees, and of
``startup_edge`` 88.84 at tt, 89.28 at ss_hot, 91.57 at ss_cold and 88.79 at
ff_cold (extracted). The bench ``tank``, which counts only parasitic
capacitors and every other net as ground, reads the two cores' differential
tank capacitance 3.39 fF apart against its row's 2: that figure and the
simulated phase disagree in sign here, so the row stays on the pending list.

44. Phase noise at ff_cold on the extracted core
------------------------------------------------

The clean-clone run of 0d185ec, the first with every bench on the extracted
core, read the 1 MHz estimate at -109.48 dBc/Hz at ff_cold (band 4, VTUNE
0.628 V) against -110, where the schematic with wire loads read -116.2; tt,
ss_hot and ss_cold read -111.51, -116.01 and -113.08. At ff_cold the estimate
puts 70 % in the tail and bias and 91 % in low-frequency noise, 93 % entering
through the source nodes, whose extracted capacitance (failure 42) and split
degeneration are new. A scratch ``signoff sim`` of pn at ff_cold with every
capacitor on S1 to S4 taken out of the extracted netlist read -111.30 dBc/Hz
(band 4, VTUNE 0.665 V), still 68 % tail and bias, so the source nodes' wiring
cost about 1.8 dB and the rest came with the drawn core's other loads.

The shares of single devices in a rerun of that point (``signoff sim`` of pn at
ff_cold, the same figure), read from its run folder by a scratch script because
pn prints shares by block only, named the cause. MNP, the 1.6 by 0.5 um device that
mirrors IREF into the always-on PMOS legs, held 39.5 % of the 1 MHz figure, RF
9.1 %, MBC 7.5 % and MI 6.8 %; at 100 kHz RF held 35 %, MNP 29 % and MI 21 %.
The flicker noise of MNP and MBC reached VBC through the cascode bias leg, whose
40 kOhm or so against CBC put the filter corner near 650 kHz. It moved the
cascode gates, and each tail device's gds (0.53 mS at ff_cold, Vds near 0.27 V)
turned that into tail current. RF's own noise and MI's flicker reached NG
through a filter with its corner near 55 kHz.

Scratch pn runs at ff_cold on the extracted netlist with one element changed
read -112.94 dBc/Hz with a 1 MOhm poly resistor between the leg and CBC, -112.71
with CF four times larger, and -114.19 with that resistor, RF doubled and CF
doubled. A larger MNP (6.4 by 2 um) read -116.07, but the longer device carried
twice the current, which raised VBC by 0.37 V and halved the tail device's gds,
so the bias moved and it was not taken.

Fix (first attempt): RV, 600 um of 0.35 um high-resistance poly (about 550 kOhm
at tt), now lies between the leg and VBC, so that CBC filters the leg with its
corner near 45 kHz; RF grew from 300 to 1200 um, drawn as four 300 um segments
in series, which puts the mirror filter's corner near 14 kHz. Neither carries DC
current, so every bias voltage and branch current is unchanged (tail block
bench at tt: 1.8674 mA per branch, VBS 0.971 V and VBM 1.012 V, as before). The
branch current noise of that bench fell from 965 to 494 pA/rtHz at 100 kHz and
from 178 to 88 pA/rtHz at 1 MHz. The clean-clone ``make check`` of 9f11d5c read
-114.72, -116.85, -115.84 and -113.66 dBc/Hz at tt, ss_hot, ss_cold and
ff_cold (extracted core). At ff_cold (same scratch reading) the pairs now hold 60.7 % of the figure,
the followers 18.2 % and the tail and bias 19.2 % (the four tail devices 10.7 %,
RF 6.4 %). At 100 kHz RF holds 34 %, MNP 22 % and MI 11 % of -81.14 dBc/Hz,
against the stretch's -85.

45. The cascode gate bias left low after EN
-------------------------------------------

When EN rises, MSN joins the cascode gates, held at VSS while EN is low, to VBC,
and CBCC (11 by 11 um, from ENI) returned only part of the charge that they
take. Scratch 2 us transients of the osc deck at tt on the extracted core read
VBC 30 mV under its DC value 80 ns after EN before RV was added, back at it by
2 us, and 39 mV under it with RV, still 24 mV under at 2 us, because RV and CBC
now recover with a time constant near 3.5 us. The supply power at 80 ns read
about 0.25 mW under its settled value in both, and every bench measures within
about 100 ns of EN. CBCC is now 14 by 14 um: 200 to 300 ns transients of the
same deck read VBC at 80 ns within 1.8 mV of its DC value at tt, 0.6 mV
at ss_hot, 2.1 mV at ss_cold and 4.8 mV at ff_cold, where 11 um left it 33 to
43 mV low, and the power at 80 ns within 0.02 mW of that at 300 ns at tt.
The two-core clean-clone ``.ci/run`` of 3fb3db9 then read the supply power at
18.04 mW (osc, extracted core, tt) and the 1 MHz estimate at -114.95, -116.73,
-116.38 and -114.37 dBc/Hz at tt, ss_hot, ss_cold and ff_cold.

46. Capacitance moved between nets by the extraction
----------------------------------------------------

Every bench simulates the merged extraction of the drawn core, and the merge
took its capacitors from Magic's flat netlist. That netlist writes the
capacitance of every isolated well onto one net name (VBS here) and none at all
on a net that is an isolated p-well or n-well, so the source nodes S1 to S4
kept about 80 fF of some 250 fF, the varactor wells' capacitance sat on VBS and
was then moved to VSS, and 29 to 39 fF per tank node faced VSS instead of a
swinging source node. The total stayed within what signoff's own check of an
extraction accepts, because a capacitor moved to another net keeps the total.

Fix: ``layout/merge_fingers.py`` now reads Magic's ``.ext`` files whole,
joins each isolated well to its net through the ``merge`` lines and writes one
capacitor per pair of nets, none negative and none from a net to itself.
``layout/ext_totals.py``, a reader that shares no code with the merge, totals
each net from the ``.ext`` files (every ``use`` per instance, every ``merge``
line's substrate adjustment, every negative coupling), and ``make layout``
fails when any net differs by more than 1 %. Its known-answer test draws one
nfet in an isolated p-well and one metal3 wire and holds them to hand figures
from the kit's tech file. On the core S1 went from 77.9 to 252.0 fF (60.2 fF
of it to VDD through its p-well, 59.0 fF to S2), VBS from 685 to 1,134 fF,
and each tank node lost 5 to 11 fF to VSS and gained 20 to 25 fF to each of
its core's source nodes.

The trims of failure 43 were chosen on the old netlist. On the faithful one
``osc`` at tt read Q leading by 91.91 degrees with the 40 um Q trim, 93.87 with
none and 89.68 with 80 um. At 76 um ``osc`` read 89.90 degrees at tt, 90.90 at
ss_hot, 90.95 at ss_cold and 89.14 at ff_cold, but the clean-clone run of
cbaccdb on eight cores read Q leading by 92.54 degrees at ss_cold with band 7 at
1.6 V (``startup_edge``, limit 92.5), while the Q inductors' skew left 1.85
degrees of error at ff_cold (``skew``, limit 2.5). The Q rows' trim is now 83
um, which ``signoff sim`` read at 92.24 degrees for the first and 2.17 for the
second, and ``osc`` at 89.52, 90.55, 90.56 and 88.82 degrees at tt, ss_hot,
ss_cold and ff_cold. The ``tank`` bench's balance reads 2.98 fF there against
its row's 2 (2.6 fF at 76 um); 66 um reads 2.04 fF with 90.48 degrees at tt and 91.52 at ss_cold, and
with no trims at all it reads 5.19 fF with Q leading by 82.5 degrees, so the
capacitance figure and the phase still disagree and the row stays pending.

47. Direct FM through the varactor well bias
--------------------------------------------

VW sets the varactors' wells, so its noise moves the tank frequency directly,
which the estimate could not see: it reached the tanks only through ``.ac`` at
the operating point. A ``.noise`` run of the tail block at tt (ideal 100 uA
reference, 1.6 pF on VW for the wells) read 2.1 uV/rtHz on VW at 100 kHz and
196 nV/rtHz at 1 MHz, 90 % of it the flicker noise of MNW (1.6 by 0.5 um). The
estimate with direct-FM terms (``pn``, before the fix, at tt) put VW at 26.7
MHz/V and its term at -70.5 dBc/Hz at 100 kHz and -115.6 at 1 MHz.

Fix: a second section after the leg, RWF (1200 um of 0.35 um high-resistance
poly, about 1.1 MOhm, drawn as four 300 um segments) and two 10 pF nfet
capacitors (W 60, L 20 um) in inversion from VW to VSS, corner near 6 kHz,
ground-referred so that VDD stays off VW. The same block bench reads 116 nV/rtHz
at 100 kHz and 4.8 nV/rtHz at 1 MHz. The wells draw no DC current: at ss_hot
with VTUNE at 1.6 V, 0.08 V above VW, an operating point of the whole circuit
on the extracted core read VW 3.4 mV above the leg, the forward-biased
junctions giving about 3 nA.

48. Direct FM through the band switches' bias
---------------------------------------------

The direct-FM terms then showed a line that the hand estimate had left out.
VBS biases the band switches' bodies and, through their 90 kOhm resistors, the
switches' ends, and moved the frequency by 98.6 MHz/V at tt. Its 35 nV/rtHz at
1 MHz, mostly the noise of MNV (1.6 by 0.5 um) through MPV's 1/gm, gave -112.2
dBc/Hz and took the tt estimate to -109.10 against -110 (``pn`` at tt on the
extraction before failure 46's fix and before the VW and VBS fixes).

Fix: RBF (1.1 MOhm, four 300 um segments) between the diode leg and VBS, and
two 10 pF pfet capacitors (W 60, L 20 um) from VBS to VDD, corner near 6 kHz.
The capacitors return to VDD as CBS does, so VBS still follows supply ripple
above the corner (failure 38). The tail block bench reads VBS at 24 nV/rtHz at
100 kHz and 2.1 nV/rtHz at 1 MHz, from 97 and 38.

49. The tail mirror's filter corner
-----------------------------------

With RF at 1200 um (failure 44) the mirror filter's corner sat near 12 kHz, and
RF's own thermal noise still made 78 % of NG's noise at 100 kHz and 93 % at
1 MHz (tail block ``.noise`` at tt). Two 10 pF nfet capacitors (W 60, L 20 um)
from NG to VSS put the corner near 5 kHz; NG's noise fell from 19.4 to 7.5
nV/rtHz at 100 kHz and from 1.78 to 0.69 nV/rtHz at 1 MHz. The branch current
at 420 ns after EN moved by 0.03 % (tail block bench), so the EN kick of
failure 8 is unchanged.

50. A ripple written as a long PWL never reached the supply
-----------------------------------------------------------

The model bench first put its two sine ripples on VDD as one PWL of 741
points through ``alter``. ngspice refused the line with ``alter: too many
args``, ran the transient on a clean supply and exited 0, so the fit read a
response of noise. Each sine now has a run of its own through ``alter
@vdd[sin]``, and ``too many args`` is one of the failures that the run reader
looks for in every ngspice log.

51. The settle test under a fast ripple
---------------------------------------

With a 64 MHz ripple on VDD the LO swing moves by more than the settle test's
0.5 % in every 10 ns, so a ripple run never read as settled. The ripple windows
now start where the model bench's nominal static run, at the same setting with
a clean supply, passed the test (13.5 ns after EN at tt).

52. A first-order high-pass does not hold the ripple response
-------------------------------------------------------------

The transistors' df/dVDD at the 2.44 GHz setting reads 4.6 MHz/V static, 16.4
MHz/V leading the ripple by 124 degrees at 8 MHz, 23.6 MHz/V at 16 MHz, 36.2
at 67 degrees at 32 MHz and 47.9 at 40 degrees at 64 MHz (model bench at tt
and two extra sine runs). No Ks + Kd jx/(1 + jx) leads by more than 90
degrees, so a second path, falling above a few MHz, adds to the gate network's
high-pass. Fitted to 8 and 64 MHz the model's 16 MHz sideband read 2.58 dB low,
to 8 and 32 MHz 1.8 dB low, and to 32 and 64 MHz 2.45 dB low. Fits to the
magnitudes alone came within 0.69 dB only with Kd negative, which would move the
carrier the wrong way for a supply step, and are not used. Fitted to 12 and 32
MHz, with one period of each ripple, it read 1.87 dB low at tt and 2.42 at
ss_hot against 1.80 and 2.79 from 8 and 32 MHz. The bench fits 12 and 32 MHz,
whose runs are the shorter, and row ``model_ripple`` stays open.

53. Correlated deviates in the phase walk
-----------------------------------------

The model's phase walk first drew its Gaussian steps by Box and Muller from
two consecutive ``$random`` values. The phase's increment variance then fell
with the lag, 25 % low over 100 steps and 4 times low over 400, so the level
at 1 MHz depended on how it was read. ``$dist_normal`` gives steps whose
variance grows linearly with the lag within the spread of 16,000 samples,
and the known-answer test reads -100.0 dBc/Hz within 0.5 dB.

54. d_cosim holds its outputs at zero through the operating point
-----------------------------------------------------------------

The logic's outputs start at 0 in ngspice's operating point, because d_cosim
starts Icarus at the first time step, so the core's operating point saw band
0 and the band bank drifted for about 100 ns after reset set band 4. The
cosim wrapper sends band bit 2 inverted and an inverting bridge restores it,
so the operating point sees band 4, the reset value.

55. Ready came back during a short EN low pulse
-----------------------------------------------

The first control logic cleared its start-up count only once the synchronised
EN was low, and gated ready with EN. When EN fell and rose again within two
clock edges, ready rose with EN while the oscillator was restarting (logic
bench). EN low now clears the count at once, as in a reset synchroniser, and
ready is the last stage of the count.

56. A planted slip that stopped the tuning
------------------------------------------

The first circuit fault aimed at the model returned the varactor gates to VDD.
With the gates at 1.8 V the varactors never invert between VTUNE 0.2 and
1.6 V, band 3 then spans 2.4196 to 2.4215 GHz at tt, and the model bench's
search found no 2.44 GHz setting, so the bench failed without a figure. The
fault now returns the well leg RW to VDD, which leaves the circuit tunable and
takes the static pushing at ss_cold from 7.90 to 30.65 MHz/V.

57. The band switch crept after a band change
---------------------------------------------

With the logic driving the band pins through d_cosim, a change from band 4 to
3 on a clock edge settled in 52.7 ns at tt and 101.6 ns at ss_hot against the
100 ns of row ``band_switch`` (clean-clone ``.ci/run`` of db54714). The switch
that opens leaves its two ends and its MIMs' bottom plates to re-bias to VBS
through 90 kOhm each, about 27 ns a time constant, and the frequency crept
with them for tens of nanoseconds. Lower resistors settle sooner but let more
of VBS, which follows VDD, reach the switch ends at 16 MHz. At ss_hot, 90 kOhm
(99.5 um of poly) read 101.6 ns and 32.3 MHz/V of 16 MHz pushing, 30 kOhm (33
um) 46.1 ns and 37.2 MHz/V, and 60 kOhm (66 um) 75.6 ns and 34.0 MHz/V
(``cosim`` and ``model`` by ``signoff sim`` on copies, and the clean-clone
``.ci/run`` of 6eb46f9 for 30 kOhm). The bias resistors are now 66 um, which
meets the row with a quarter to spare for 0.45 dB more of the ripple spur,
itself still open.

58. Band codes with B1 set led by two degrees more
--------------------------------------------------

At ss_cold, band 2 at VTUNE 0.2 V read Q leading by 92.58 degrees and band 3 by
92.56, where band 4 read 90.59 and band 1 89.86 (``tune`` at ss_cold), and the
20 fixed-seed samples of band 2 at 0.2 V read 91.26 to 93.36 degrees, nine of
them outside 87.5 to 92.5 (rows ``iq_phase_band2`` and ``sequence_band2``,
``signoff sim`` of ``startup`` at ss_cold on the layout of 1693913). The mismatch samples had
run at tt and band 4 alone, and the nominal quadrature runs at band 4 and the
two edge settings, so no run had put a B1 code inside the range at a slow
corner.

The switch-node nets of the band units join their MIM and switch columns on
metal5 rows, which were placed after the tank rows. The I tank rows at 59.9 and
67.9 um pushed the rows of unit 3 (B1) to 1.7 um beside them, and the Q tank
rows at 95.9 and 103.9 um put the row of unit 4 (B2) between them. Each added
about 5 fF from a tank node to a switch node (I_XP3 and I_XN3 on the I tank,
Q_XN4 on both Q tank nodes), against 10.6 fF for every other unit. A switch
node is quiet while its bit is closed and follows the tank through its MIM
while it is open, so that load follows the band code, and the trims, chosen at
band 4 where Q_XN4 loads Q, left the B1 codes about 2 degrees high.

The tank rows now lie above every switch-node row, at least 16 um over the
highest switch-node strap, so each switch-node row stays level with its unit in
both banks and the couplings from a tank node to the switch nodes of any bit
differ between the banks by at most 0.45 fF. Keeping the switch-node rows 16 um
off the tank rows where they were was tried first: the rows moved off their
units and over other units' MIMs, and 3 to 4 fF differences per bit remained
(extraction only). Above the band units the tank rows cross the coupling MIMs,
which adds about 23 fF between each core's tank nodes and lowers every
frequency by about 0.9 %. With no trim Q led by 86.7 degrees at tt, band 4,
and the 2 x 2 um MIM on each I tank node now gave 98.0, so the MIM is gone and
each I tank row runs metal5 past its outer track: 40, 56, 70, 78, 82 and 86 um
read 87.76, 88.33, 89.30, 89.82, 90.07 and 90.36 degrees at tt, band 4. At 82
um the startup deck, run with every band code at VTUNE 0.2 and 1.6 V at the
four corners on copies of the layout script, read Q leading by 89.69 to 90.32
degrees. ``signoff sim`` of ``startup`` at ss_cold then read the band 2
samples at 89.16 to 91.22 degrees and the band 4 samples at 88.89 to 91.54,
and the ``tank`` bench's balance reads 1.36 fF, which meets row
``tank_balance`` for the first time.

59. Ready unknown in reset with EN already low
----------------------------------------------

With en_in held low from time zero and rst_n driven from its power-up value to
0 at 0.5 ns, the control logic read band 100 and EN 0 but ready unknown 0.1 ns
later, two failed checks of the reset test (``make logic``). The start-up count
was cleared on the falling edge of start_n, the AND of rst_n and en_in, and with
en_in already low start_n never fell, so reset never reached the count. Ready
stayed unknown until the first clock edge in reset, or with reset released
before any clock edge, until the fourth edge after EN rose. The reset test had
started with EN and reset high, which gave start_n its falling edge.

The count now has rst_n and en_in each on its own edge, clearing while either
is low, so the reset edge clears it whatever en_in does. slang, the flow's
SystemVerilog reader, refuses an asynchronous clear on two signals both as one
OR test and as two branches ("multiple asynchronous loads unsupported"), so the
flow reads the logic with Yosys's own reader, which takes the two branches and
makes the same single flip-flop clear as before. The reset test reads 0 failed
checks, and ``signoff sim`` of ``flow`` read 0 violations, 4.114 ns of setup
slack and 0.103 ns of hold slack, as before the change.
