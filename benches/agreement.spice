wardscan channel, one fast-mode frame and its readout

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
save v(col_r) v(col_s) v(flag) v(xdut.read) v(xdut.track_in_r) v(xdut.track_in_s) v(xdut.clamp_s) v(xdut.rst) v(xdut.sj)
save v(xdut.c_rst) v(xdut.c_az) v(xdut.c_sel) v(xdut.c_read) v(xdut.c_clamp_r) v(xdut.c_track_r) v(xdut.c_clamp_s) v(xdut.c_track_s)
save v(xdut.c_strobe) v(xdut.c_gain)
set xtrtol=3
tran 5n 108u 0 125n uic
let points = length(time)

* readout of the frame, during the next frame's reset
meas tran held_r find v(col_r) when v(xdut.read)=2 fall=1 td=50u
meas tran held_s find v(col_s) when v(xdut.read)=2 fall=1 td=50u
meas tran held_flag find v(flag) when v(xdut.read)=2 fall=1 td=50u

* sample instants and their order against the next reset
meas tran opening when v(xdut.c_rst)=0.5 fall=1
meas tran reset_sample when v(xdut.track_in_r)=1.65 fall=1 td=2u
meas tran signal_sample when v(xdut.track_in_s)=1.65 fall=1 td=50u
meas tran clamp_release when v(xdut.clamp_s)=1.65 fall=1 td=50u
meas tran next_reset when v(xdut.rst)=1.65 rise=1 td=50u
let window_us = 1e6*(signal_sample - reset_sample)
let clamp_lead_ns = 1e9*(signal_sample - clamp_release)
let release_margin_ns = 1e9*(next_reset - signal_sample)

* control edges against the 125 ns clock grid once the reset pin is released
let control_edges = 0
let grid_error_ns = 0
foreach control c_rst c_az c_sel c_read c_clamp_r c_track_r c_clamp_s c_track_s c_strobe c_gain
  let level = v(xdut.$control) gt 0.5
  let count = length(level)
  let change = abs(level[1,count-1] - level[0,count-2])*(time[1,count-1] gt 2.001u)
  let cycles = (time[1,count-1] - opening)/125n
  let offset = 125*abs(cycles - floor(cycles + 0.5))*change
  let control_edges = control_edges + mean(change)*(count - 1)
  if vecmax(offset) gt grid_error_ns
    let grid_error_ns = vecmax(offset)
  end
end

* cycle of the units' join, from frame start (reset opens at 32)
let joined = (v(xdut.sj) gt 1.65)*(time gt opening)
let join_time = vecmin(time + (1 - joined))
let trip_cycle = (join_time - opening)/125n + 32
print held_r held_s held_flag window_us clamp_lead_ns release_margin_ns control_edges grid_error_ns trip_cycle points
.endc
.end
