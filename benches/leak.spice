summing-node leakage against the output level

.include ../spice/integrator.spice
.include ../spice/ota_core.spice

vdd vdd 0 {vdd}
vfast fast 0 0
xbias vdd 0 fast vdd ibp_ota ibn_ota ibp_bst ibn_bst ibp_cmp ibp_sh bias_gen
xload5 ibp_cmp ibp_cmp vdd vdd sg13_hv_pmos w=4u l=2u
xload6 ibp_sh ibp_sh vdd vdd sg13_hv_pmos w=4u l=2u

* island held at vref by the ammeter alone, out forced across its range
vref vref 0 0.8
vhold vref island 0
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

* Each level is a fresh operating point of its own, and the island's current is the ammeter's, which
* the solver judges against abstol. Through a series resistor it was read from the island's voltage,
* judged against reltol, and at 27 C some levels were accepted with 28 pA that no device carries.
let excess_pa = 0
let island_high_pa = 0
let island_low_pa = 0
foreach state 0 1
  let step = 0
  while step lt 15
    alterparam low=$state
    reset
    let setting = 0.8 + 1.45*step/14
    alter vout dc = $&setting
    op
    let island_pa = 1e12*(i(vhold) - 150f)
    if abs(island_pa) gt excess_pa
      let excess_pa = abs(island_pa)
    end
    if $state eq 0
      let island_high_pa = island_high_pa + island_pa/15
    else
      let island_low_pa = island_low_pa + island_pa/15
    end
    destroy all
    let step = step + 1
  end
end
print excess_pa island_high_pa island_low_pa
.endc
.end
