low-to-high gain ratio from two forced-gain ramps

.include ../spice/integrator.spice
.include ../spice/ota_core.spice
.include ../spice/level_shift.spice
.include ../spice/switch_driver.spice

.param low=0 iramp=10n
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xbias vdd 0 fast fastb ibp_ota ibn_ota ibp_bst ibn_bst ibp_cmp ibp_sh bias_gen
xload5 ibp_cmp ibp_cmp vdd vdd sg13_hv_pmos w=4u l=2u
xload6 ibp_sh ibp_sh vdd vdd sg13_hv_pmos w=4u l=2u

* references and photodiode
vref_source vref_in 0 0.8
rref vref_in vref 1k
cref vref 0 10p
iphoto island 0 {iramp}
cdiode island 0 6.4p

* control path from core-supply logic, as the sequencer drives it
vrst_logic rst_logic 0 pwl(0 {vddd} 15u {vddd} 15.001u 0)
vgain_logic gain_logic 0 {low*vddd}
vfast_logic fast_logic 0 0
xbuf1 rst_core rst_logic vddd 0 sg13g2_buf_1
xbuf2 gain_core gain_logic vddd 0 sg13g2_buf_1
xbuf3 fast_core fast_logic vddd 0 sg13g2_buf_1
xls1 vddd vdd 0 rst_core rst rstb level_shift
xls2 vddd vdd 0 gain_core gain gainb level_shift
xls3 vddd vdd 0 fast_core fast fastb level_shift
xdrv vdd 0 gain sh shb sj sjb sh_mid switch_driver
xint vdd 0 vref island out ibp_ota ibn_ota ibp_bst ibn_bst rst rstb sh shb sj sjb sh_mid integrator

* the comparator's input capacitor stays on out
xcin out vth_node cap_cmim w=11.5u l=11.5u
vth_bench vth_node 0 1.8

* every node from zero but the bias generator's, which skips its start-up; the operating point fails
.ic v(xbias.nb)=0.8 v(xbias.pb)={vdd-0.95}

.control
* one thread a run, since the benches share the cores
set num_threads=1
save v(out)
* a 125 ns largest step moved the ratio by under 0.001 % from 20 ns and took 40 % less time
tran 5n 50u 0 125n uic
meas tran high_start find v(out) at=20u
meas tran high_end find v(out) at=50u
let slope_high = (high_end - high_start)/30u/10n
alterparam low=1
alterparam iramp=320n
reset
tran 5n 50u 0 125n uic
meas tran low_start find v(out) at=20u
meas tran low_end find v(out) at=50u
let slope_low = (low_end - low_start)/30u/320n
let gain_ratio = tran1.slope_high/slope_low
print gain_ratio
.endc
.end
