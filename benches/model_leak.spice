model block run: summing-node leakage against out level, both gain states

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
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
save i(vhold) out

* An operating point at each level, since a sweep can carry a loosely converged point along. High gain
* stops at 1.85 V, and the model keeps that value up to the 1.95 V that a trip's overshoot can reach,
* because at 27 C this fixture jumps to about 28 pA from 2.0 V up, which it does not at 70 C.
foreach state 0 1
  alterparam low=$state
  reset
  let spacing = 0.15 + 0.05*$state
  let step = 0
  while step lt 8
    let setting = 0.8 + spacing*step
    alter vout dc = $&setting
    op
    let level = v(out)
    let island_fa = 1e15*i(vhold)
    wrdata leak.{$state}.txt level island_fa
    destroy all
    let step = step + 1
  end
end
.endc
.end
