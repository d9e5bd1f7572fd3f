comparator preamplifier auto-zero loop margin

.include ../spice/bias_gen.spice
.include ../spice/comparator_preamp.spice
.include ../spice/comparator_latch.spice

* bias generator in standard mode, the outputs that feed other blocks on the supplies
vdd vdd 0 {vdd}
vfast fast_on 0 0
vfastb fast_off 0 {vdd}
xbias vdd 0 fast_on fast_off vdd 0 vdd 0 ibp_cmp vdd bias_gen

.include preamp_fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include preamp_runs.spice
.endc
.end
