* Comparator in auto-zero on the bias generator's ibp_cmp, input capacitor on vth, latch in reset, with Tian's
* probe at each auto-zero switch. The loop bench and the preamp's own bench both include these lines.
vsup sup 0 {vdd}
vaz az 0 {vdd}
vazb azb 0 0
vsel sel 0 0
vselb selb 0 {vdd}
vstrobe strobe 0 0
vstrobeb strobeb 0 {vdd}
vvth vth_src 0 1.8
rvth vth_src vth 10k
cvth vth 0 1p
vin in_src 0 0.8
rin in_src in 1k

* spice/comparator.spice with the preamp outputs and the auto-zero switches brought out apart, so that the
* probes reach extracted leaves too; wardscan.loop checks the copy against the level
.subckt comparator_probed vdd vss in vth az azb sel selb strobe strobeb ibp q qb d1 d2 f1 f2
xpre vdd vss ibp in vth az azb sel selb d1 d2 f1 f2 comparator_preamp
xlatch vdd vss d1 d2 strobe q qb comparator_latch
xw_d1 d1 vss cparasitic c=3f
xw_d2 d2 vss cparasitic c=3f
.ends
xcmp sup 0 in vth az azb sel selb strobe strobeb ibp_cmp q qb d1 d2 f1 f2 comparator_probed
cq q 0 10f
cqb qb 0 10f

* tian probes, preamp side positive, current into the switch side
vp_pre1 d1 f1 dc 0 ac 0
ip_pre1 0 f1 dc 0 ac 0
vp_pre2 d2 f2 dc 0 ac 0
ip_pre2 0 f2 dc 0 ac 0
.nodeset v(q)=0 v(qb)={vdd}
