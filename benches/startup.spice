bias generator start-up after a supply ramp

.param ramp=1u

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vfast fast 0 0
xbias vdd 0 fast vdd ibp_ota ibn_ota ibp_bst ibn_bst ibp_cmp ibp_sh bias_gen

* reference loads as the blocks present them
xload1 ibp_ota ibp_ota vdd vdd sg13_hv_pmos w=4u l=2u
xload2 ibn_ota ibn_ota 0 0 sg13_hv_nmos w=4u l=2u
xload3 ibp_bst ibp_bst vdd vdd sg13_hv_pmos w=2u l=2u
xload4 ibn_bst ibn_bst 0 0 sg13_hv_nmos w=2u l=2u
xload5 ibp_cmp ibp_cmp vdd vdd sg13_hv_pmos w=4u l=2u
vsense vdd sense 0
xload6 ibp_sh ibp_sh sense sense sg13_hv_pmos w=4u l=2u

* A second generator with its supply already on, released from the dead state (both mirror gates off).
* The ramps alone can start a generator through its gate capacitance, so only this copy shows that
* the start-up devices work. The operating point holds the .ic nodes, and each run then releases them.
vdd_on vdd_on 0 {vdd}
xbias_dead vdd_on 0 fast vdd_on dead_ibp_ota dead_ibn_ota dead_ibp_bst dead_ibn_bst dead_ibp_cmp dead_ibp_sh bias_gen

* the same reference loads as the ramped copy
xdead1 dead_ibp_ota dead_ibp_ota vdd_on vdd_on sg13_hv_pmos w=4u l=2u
xdead2 dead_ibn_ota dead_ibn_ota 0 0 sg13_hv_nmos w=4u l=2u
xdead3 dead_ibp_bst dead_ibp_bst vdd_on vdd_on sg13_hv_pmos w=2u l=2u
xdead4 dead_ibn_bst dead_ibn_bst 0 0 sg13_hv_nmos w=2u l=2u
xdead5 dead_ibp_cmp dead_ibp_cmp vdd_on vdd_on sg13_hv_pmos w=4u l=2u
vsense_dead vdd_on sense_dead 0
xdead6 dead_ibp_sh dead_ibp_sh sense_dead sense_dead sg13_hv_pmos w=4u l=2u
.ic v(xbias_dead.nb)=0 v(xbias_dead.pb)={vdd}

.control
* one thread a run, since the benches share the cores
set num_threads=1
save v(vdd) i(vsense) i(vsense_dead)
tran 10n 200u 0 100n
let supply = v(vdd)[length(v(vdd)) - 1]
let threshold = 0.99*supply
meas tran t99_fast when v(vdd)=$&threshold rise=1
meas tran final_fast avg i(vsense) from=180u to=200u
* Each time is that of the first point back inside the band, so that a long step reads late and not early.
let last = length(time) - 1
let after = time[1,last]
let outside = abs(i(vsense) - final_fast) gt 0.02*abs(final_fast)
let late_fast = vecmax(after*outside[0,last-1]) - t99_fast
meas tran final_dead avg i(vsense_dead) from=180u to=200u
let outside_dead = abs(i(vsense_dead) - final_fast) gt 0.02*abs(final_fast)
let late_dead = vecmax(after*outside_dead[0,last-1])

alterparam ramp=1m
reset
tran 1u 1.2m
let threshold = tran1.threshold
meas tran t99_slow when v(vdd)=$&threshold rise=1
meas tran final_slow avg i(vsense) from=1.18m to=1.2m
let final_fast = tran1.final_fast
let late_fast = tran1.late_fast
let late_dead = tran1.late_dead
let final_dead = tran1.final_dead
let last = length(time) - 1
let after = time[1,last]
let outside = abs(i(vsense) - final_fast) gt 0.02*abs(final_fast)
let late_slow = vecmax(after*outside[0,last-1]) - t99_slow

* a dead generator or ramps that disagree read as the whole run
let start_us = 1e6*late_fast
if late_slow gt late_fast
  let start_us = 1e6*late_slow
end
if 1e6*late_dead gt start_us
  let start_us = 1e6*late_dead
end
if start_us lt 0
  let start_us = 0
end
let final_ua = 1e6*abs(final_fast)
let dead_ua = 1e6*abs(final_dead)
let dead_us = 1e6*late_dead
if final_ua lt 2.5
  let start_us = 1200
end
if abs(final_dead - final_fast) gt 0.02*abs(final_fast)
  let start_us = 1200
end
if abs(final_slow - final_fast) gt 0.02*abs(final_fast)
  let start_us = 1200
end
print final_ua dead_ua dead_us start_us
.endc
.end
