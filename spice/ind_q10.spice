*-----------------------------------------------------------------------
* ind_q10.spice  tank inductor half, Q of 10 at 2.44 GHz
*-----------------------------------------------------------------------
* Series R is wL/Q at 27 C. It carries met5's tc1, so Q falls to about
* 8.3 at 85 C and rises to about 12 at -20 C. Magic extracts no
* inductance, so this model stays outside the drawn core.

.subckt ind_q10 A B
l1 A mid 2.0n
r1 mid B 3.066 tc1=3.5e-3
.ends ind_q10
