known answers for the loop bench: two-pole loops of 60, 45 and 75 deg margin, and 70 deg at the preamp

* Each loop has a dc gain of 1000 (60 dB), a pole at 10 kHz and a second pole set for its margin.
* The probe hierarchy, source names and bias sources are the loop bench's, so its control section runs unchanged.
.param vdd=3.3

vrst rst 0 0
vrstb rstb 0 {vdd}
vsh sh 0 {vdd}
vshb shb 0 0
vsj sj 0 0
vsjb sjb 0 {vdd}
vfast fast_on 0 0
vfastb fast_off 0 {vdd}
rcontrols rst 0 1meg
rcontrols_b rstb 0 1meg
rcontrols_sh sh 0 1meg
rcontrols_shb shb 0 1meg
rcontrols_sj sj 0 1meg
rcontrols_sjb sjb 0 1meg
rfast fast_on 0 1meg
rfastb fast_off 0 1meg

vdd vdd 0 {vdd}
rsupply vdd 0 33k
vref_src vref_in 0 dc 0 ac 0
rref vref_in vref 1k
ipd island 0 dc 0 ac 0
vhold hold 0 0
rhold hold 0 1k
xprobe vref island out integrator_probed

.subckt integrator_probed vref island out
.subckt integrator vref island out
rfeedback out island 1k
xota vref island out ota_core
.ends
xint vref island out integrator

.subckt ota_core vref island out
* Main loop, 60 deg: the ota's gain from vref minus island to drive_out. The driver's 1 kOhm into the
* 1 kOhm load halves the gain of 2000, so the loop is bilateral and needs both of Tian's injections.
g1 n1 0 vref island 2m
r1 n1 0 100k
c1 n1 0 159.155p
g2 n2 0 n1 0 1m
r2 n2 0 10k
c2 n2 0 1.06458p
e3 drive_raw 0 n2 0 1
routput drive_raw drive_out 1k
rload out 0 1k

* two more loops at the booster probes, 45 and 75 deg
gn1 m1 0 gate_n 0 1m
rn1 m1 0 100k
cn1 m1 0 159.155p
gn2 m2 0 m1 0 1m
rn2 m2 0 10k
cn2 m2 0 2.26038p
en3 drive_gate_n 0 m2 0 -1
gp1 k1 0 gate_p 0 1m
rp1 k1 0 100k
cp1 k1 0 159.155p
gp2 k2 0 k1 0 1m
rp2 k2 0 10k
cp2 k2 0 0.443451p
ep3 drive_gate_p 0 k2 0 -1

vp_out drive_out out dc 0 ac 0
ip_out 0 out dc 0 ac 0
vp_gate_n drive_gate_n gate_n dc 0 ac 0
ip_gate_n 0 gate_n dc 0 ac 0
vp_gate_p drive_gate_p gate_p dc 0 ac 0
ip_gate_p 0 gate_p dc 0 ac 0
.ends
.ends

* preamp, 70 deg on each side
.param preamp=0
.if (preamp == 1)
ga1 a1 0 f1 0 1m
ra1 a1 0 100k
ca1 a1 0 159.155p
ga2 a2 0 a1 0 1m
ra2 a2 0 10k
ca2 a2 0 0.618737p
ea3 d1 0 a2 0 -1
gb1 b1 0 f2 0 1m
rb1 b1 0 100k
cb1 b1 0 159.155p
gb2 b2 0 b1 0 1m
rb2 b2 0 10k
cb2 b2 0 0.618737p
eb3 d2 0 b2 0 -1
vp_pre1 d1 f1 dc 0 ac 0
ip_pre1 0 f1 dc 0 ac 0
vp_pre2 d2 f2 dc 0 ac 0
ip_pre2 0 f2 dc 0 ac 0
.endif
