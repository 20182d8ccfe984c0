*-----------------------------------------------------------------------
* push_lc.sp  LC test oscillator with a supply-dependent tank
*-----------------------------------------------------------------------
* The including deck sets vdd, lt, c0 and kc. The tank hangs from vdd, so
* uic starts it from the inductor current alone.

.param rp=300 gneg=6.667m g3=17.8m

vdd vdd 0 {vdd}
l1 vdd t {lt} ic=15m
c1 t vdd c='c0*(1+kc*v(vdd))'
r1 t vdd {rp}

* van der Pol negative conductance
* The cube is written as a product because ngspice's ^ fails on a negative base.
b1 t vdd i=-gneg*v(t,vdd)+g3*v(t,vdd)*v(t,vdd)*v(t,vdd)
