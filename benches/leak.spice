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
xint vdd 0 vref island out ibp_ota ibn_ota ibp_bst ibn_bst rst rstb sh shb sj sjb integrator

.options abstol=1e-16 reltol=1e-6
.control
* one thread a run, since the benches share the cores
set num_threads=1
save i(vhold)
dc vout 0.8 2.25 0.05
let excess_high = vecmax(abs(i(vhold) - 150f))
let mean_high = mean(i(vhold) - 150f)
alterparam low=1
reset
dc vout 0.8 2.25 0.05
let excess_low = vecmax(abs(i(vhold) - 150f))
let mean_low = mean(i(vhold) - 150f)
let excess_high = dc1.excess_high
let island_high_pa = 1e12*dc1.mean_high
let island_low_pa = 1e12*mean_low
let excess_pa = 1e12*excess_high
if excess_low gt excess_high
  let excess_pa = 1e12*excess_low
end
print excess_pa island_high_pa island_low_pa
.endc
.end
