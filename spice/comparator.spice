.subckt comparator vdd vss in vth az azb sel selb strobe strobeb ibp q qb

xpre vdd vss ibp in vth az azb sel selb d1 d2 d1 d2 comparator_preamp
xlatch vdd vss d1 d2 strobe q qb comparator_latch

* wire loads
xw_d1 d1 vss cparasitic c=3f                               ; estimated, preamp outputs to the latch and the auto-zero switches
xw_d2 d2 vss cparasitic c=3f
.ends
