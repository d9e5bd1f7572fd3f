.subckt comparator vdd vss in vth az azb sel selb strobe strobeb ibp q qb

xpre vdd vss ibp in vth az azb sel selb d1 d2 d1 d2 comparator_preamp
xlatch vdd vss d1 d2 strobe q qb comparator_latch
.ends
