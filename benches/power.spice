wardscan supply power over one dark fast frame

* A dark frame never trips, so the comparator is strobed all through, which is the worst case.
* The sequencer runs in Icarus and draws nothing here, so its own power is not counted.
* The vddd supply carries only the kit's buffers and the level shifters' input side.
.param iphoto=0 speed=1 force_high=0 force_low=0

* Supplies are on at time zero, and every node starts from zero but the bias generator's, which skips
* its start-up, and the references, island and out, which start at their reset levels. From zero they
* stalled the fast corner's first 0.2 us under trtol 3.
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
.ic v(xdut.xbias.nb)=0.8 v(xdut.xbias.pb)={vdd-0.95} v(vref)=0.8 v(vth)=1.8 v(vclamp)=1.5 v(island)=0.8 v(xdut.out)=0.8

* references through their source impedance
vref_source vref_in 0 0.8
rref vref_in vref 1k
cref vref 0 10p
vth_source vth_in 0 1.8
rth vth_in vth 1k
cth vth 0 10p
vclamp_source vclamp_in 0 1.5
rclamp vclamp_in vclamp 1k
cclamp vclamp 0 10p

* photodiode
iphoto island 0 {iphoto}
idark island 0 150f
cdiode island 0 6.4p

* clock and pins, core-supply logic
aclock clock_control clk clock
vclock_control clock_control 0 0
.model clock d_osc cntl_array=[-1 1] freq_array=[8e6 8e6] init_phase=180
vrst_n rst_n_in 0 pwl(0 {vddd} 50n {vddd} 51n 0 2u 0 2.001u {vddd})
vspeed speed_in 0 {speed*vddd}
vforce_high force_high_in 0 {force_high*vddd}
vforce_low force_low_in 0 {force_low*vddd}
apins [rst_n_in speed_in force_high_in force_low_in] [rst_n speed force_high force_low] pin_in
.model pin_in adc_bridge in_low={0.3*vddd} in_high={0.7*vddd}

* channel
xdut vdd vddd 0 island vref vth vclamp clk rst_n speed force_high force_low col_r col_s gain_flag wardscan
ccol_r col_r 0 5p
ccol_s col_s 0 5p
aflag [gain_flag] [flag] flag_out
.model flag_out dac_bridge out_low=0 out_high=1
rflag flag 0 1meg

* trap rings on the stiff inner node of every cap_cmim and stalls at switch edges
.options method=gear reltol=1e-3

.control
* one thread a run, since the benches share the cores
set num_threads=1
save i(vdd) i(vddd) v(vdd) v(vddd)
* XSPICE cuts trtol to 1 once A devices are present, and 3 takes about a quarter less time.
* Clock edges that move no analog node set no time point, so the largest step is 125 ns.
set xtrtol=3
tran 5n 104u 0 125n uic
meas tran supply_a avg i(vdd) from=3u to=103u
meas tran core_a avg i(vddd) from=3u to=103u
meas tran supply_v avg v(vdd) from=3u to=103u
meas tran core_v avg v(vddd) from=3u to=103u
let fast_mw = 1e3*(abs(supply_a)*supply_v + abs(core_a)*core_v)
print fast_mw
.endc
.end
