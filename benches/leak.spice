summing-node leakage against the output level

.include ../spice/integrator.spice
.include ../spice/ota_core.spice

vdd vdd 0 {vdd}
vfast fast 0 0
xbias vdd 0 fast vdd ibp_ota ibn_ota ibp_bst ibn_bst ibp_cmp ibp_sh bias_gen
xload5 ibp_cmp ibp_cmp vdd vdd sg13_hv_pmos w=4u l=2u
xload6 ibp_sh ibp_sh vdd vdd sg13_hv_pmos w=4u l=2u

* island held at vref through the ammeter, out forced across its range
vref vref 0 0.8
vhold vref island_held 0
rhold island_held island 1
vout out 0 0.8
idark island 0 150f

* integrating, reset open; gain state set by alterparam
.param low=0
vrst rst 0 0
vrstb rstb 0 {vdd}
vsh sh 0 {vdd*(1 - low)}
vshb shb 0 {vdd*low}
vsj sj 0 {vdd*low}
vsjb sjb 0 {vdd*(1 - low)}
xint vdd 0 vref island out ibp_ota ibn_ota ibp_bst ibn_bst rst rstb sh shb sj sjb sh integrator

.options abstol=1e-16 reltol=1e-6
.control
* one thread a run, since the benches share the cores
set num_threads=1
save i(vhold)

* each gain state swept up and then down
foreach state 0 1
  alterparam low=$state
  reset
  dc vout 0.8 2.25 0.05
  let excess = vecmax(abs(i(vhold) - 150f))
  let average = mean(i(vhold) - 150f)
  dc vout 2.25 0.8 -0.05
  let excess = vecmax(abs(i(vhold) - 150f))
  let average = mean(i(vhold) - 150f)
end

* A solution carried on from a point that met the tolerances only loosely shifted the whole
* rest of a sweep (40 pA on an extraction with every finger its own device), so the two
* directions must agree before any figure is printed.
let path_pa = 1e12*abs(dc1.average - dc2.average)
if 1e12*abs(dc3.average - dc4.average) gt path_pa
  let path_pa = 1e12*abs(dc3.average - dc4.average)
end
let excess_pa = 1e12*dc1.excess
if 1e12*dc2.excess gt excess_pa
  let excess_pa = 1e12*dc2.excess
end
if 1e12*dc3.excess gt excess_pa
  let excess_pa = 1e12*dc3.excess
end
if 1e12*dc4.excess gt excess_pa
  let excess_pa = 1e12*dc4.excess
end
let island_high_pa = 1e12*dc1.average
let island_low_pa = 1e12*dc3.average
if path_pa lt 0.02
  print excess_pa island_high_pa island_low_pa path_pa
else
  echo leak: the sweeps up and down differ by $&path_pa pA, no figures printed
end
.endc
.end
