wardscan channel, one standard frame and its readout

.param iphoto=0 speed=0 force_high=0 force_low=0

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
save v(col_r) v(col_s) v(flag) v(xdut.read) v(xdut.out) v(xdut.track_in_r) v(xdut.track_in_s) v(xdut.clamp_r) v(xdut.clamp_s) v(xdut.rst) v(xdut.sj)
save v(xdut.c_rst) v(xdut.c_az) v(xdut.c_sel) v(xdut.c_read) v(xdut.c_clamp_r) v(xdut.c_track_r) v(xdut.c_clamp_s) v(xdut.c_track_s)
save v(xdut.c_strobe) v(xdut.c_gain) v(vth)
* XSPICE cuts trtol to 1 once A devices are present, and 3 takes about a quarter less time.
* Clock edges that move no analog node set no time point, so the largest step is 125 ns.
set xtrtol=3
tran 5n 408u 0 125n uic
let points = length(time)

* readout of the frame, during the next frame's reset
meas tran held_r find v(col_r) when v(xdut.read)=2 fall=1 td=100u
meas tran held_s find v(col_s) when v(xdut.read)=2 fall=1 td=100u
meas tran held_flag find v(flag) when v(xdut.read)=2 fall=1 td=100u

* sample instants and their order against the next reset
meas tran opening when v(xdut.c_rst)=0.5 fall=1
meas tran reset_sample when v(xdut.track_in_r)=1.65 fall=1 td=2u
meas tran signal_sample when v(xdut.track_in_s)=1.65 fall=1 td=100u
meas tran clamp_release when v(xdut.clamp_s)=1.65 fall=1 td=100u
meas tran reset_release when v(xdut.clamp_r)=1.65 fall=1 td=2u
meas tran next_reset when v(xdut.rst)=1.65 rise=1 td=100u
let out_peak = vecmax(v(xdut.out)*(time gt opening))
let window_us = 1e6*(signal_sample - reset_sample)
let clamp_lead_ns = 1e9*(signal_sample - clamp_release)
let release_margin_ns = 1e9*(next_reset - signal_sample)

* control edges against the 125 ns clock grid, from the bridge outputs once the reset pin is released.
* A control that the co-simulation moved off its clock edge after a rejected analog step shows here.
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

* gain switch, the units' join timed from the strobe that decided it
let joined = (v(xdut.sj) gt 1.65)*(time gt opening)
let join_time = vecmin(time + (1 - joined))
let strobe_high = v(xdut.c_strobe) gt 0.5
let count = length(strobe_high)
let strobe_rise = (strobe_high[1,count-1] - strobe_high[0,count-2]) gt 0.5
let deciding_strobe = vecmax(time[1,count-1]*strobe_rise*(time[1,count-1] lt join_time))
let trip_cycle = (join_time - opening)/125n + 64
let above = (v(xdut.out) gt v(vth))*(time gt opening)
let crossing_cycle = (vecmin(time + (1 - above)) - opening)/125n + 64
let latency_ns = 1e9*(join_time - deciding_strobe)
let trip_peak = vecmax(v(xdut.out)*(time gt opening)*(time lt (join_time + 200n)))
print held_r held_s held_flag out_peak window_us clamp_lead_ns release_margin_ns control_edges grid_error_ns
print trip_cycle crossing_cycle latency_ns trip_peak points

* settling error of out where each held level is fixed, at the clamp's release (the track opens a cycle
* later, on a held level that no longer moves), against the line through out's means over two quiet half
* windows: after the reset sample, and before the signal clamp kicks vref
set reset_at = "$&reset_release"
set signal_at = "$&clamp_release"
set reset_track = "$&reset_sample"
set signal_track = "$&signal_sample"
linearize v(xdut.out)
let lines = 0
while lines lt 2
  if lines eq 0
    let settle_at = $reset_at
    let from_time = $reset_track + 1u
    let to_time = $reset_track + 5u
  else
    let settle_at = $signal_at
    let from_time = $signal_track - 2.75u
    let to_time = $signal_track - 2.25u
  end
  let first = floor((from_time - time[0])/5n + 0.5)
  let middle = floor((from_time + to_time - 2*time[0])/10n + 0.5)
  let last = floor((to_time - time[0])/5n + 0.5)
  let sample = floor((settle_at - time[0])/5n + 0.5)
  let first_half = mean(v(xdut.out)[$&first,$&middle])
  let second_half = mean(v(xdut.out)[$&middle,$&last])
  let slope = (second_half - first_half)/((middle - first)*5n)
  let error_uv = 1e6*(v(xdut.out)[$&sample] - (first_half + second_half)/2 - slope*(sample - middle)*5n)
  if lines eq 0
    let settle_reset_uv = error_uv
    let slope_reset = slope
  else
    let settle_signal_uv = error_uv
    let slope_signal = slope
  end
  let lines = lines + 1
end
print settle_reset_uv settle_signal_uv slope_reset slope_signal
.endc
.end
