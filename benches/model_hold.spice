model block run: sample-and-hold transfer, lag, hold kt/c and read noise

.param frame=10.4u edge=1n

vdd vdd 0 {vdd}
vfast fast 0 0
vfastb fastb 0 {vdd}
xbias vdd 0 fast fastb ibp_ota ibn_ota ibp_bst ibn_bst ibp_cmp ibp bias_gen

* references behind the channel bench's source impedance, so that each frame's kicks settle within it
vvref vref_source 0 0.8
rvref vref_source vref 1k noisy=0
cvref vref 0 10p
vvclamp vclamp_source 0 1.5
rvclamp vclamp_source vclamp 1k noisy=0
cvclamp vclamp 0 10p

* out behind 1 kOhm, a reset level then a signal level in each frame, both rising from frame to frame
* so that what one frame leaves in the next changes smoothly
vout out_source 0 dc 0.8 ac 1 pwl(
+ 0 0.80 2.2u 0.80 3u 0.80 5.4u 0.80 5.9u 0.83
+ {frame+2.2u} 0.83 {frame+3u} 1.05 {frame+5.4u} 1.05 {frame+5.9u} 0.86
+ {2*frame+2.2u} 0.86 {2*frame+3u} 1.30 {2*frame+5.4u} 1.30 {2*frame+5.9u} 0.90
+ {3*frame+2.2u} 0.90 {3*frame+3u} 1.55 {3*frame+5.4u} 1.55 {3*frame+5.9u} 0.93
+ {4*frame+2.2u} 0.93 {4*frame+3u} 1.80 {4*frame+5.4u} 1.80 {4*frame+5.9u} 0.96
+ {5*frame+2.2u} 0.96 {5*frame+3u} 2.05 {5*frame+5.4u} 2.05 {5*frame+5.9u} 1.00
+ {6*frame+2.2u} 1.00 {6*frame+3u} 2.25 {6*frame+5.4u} 2.25 {6*frame+5.9u} 0.80 )
rout out_source out 1k noisy=0

* controls; the dc values, set by alter, are the states of the noise runs
vclamp_r clamp_r 0 dc 0 pulse(0 {vdd} 0.105u {edge} {edge} 1.875u {frame} 7)
vclampb_r clampb_r 0 dc 0 pulse({vdd} 0 0.105u {edge} {edge} 1.875u {frame} 7)
vtrack_r track_r 0 dc 0 pulse(0 {vdd} 0.105u {edge} {edge} 2u {frame} 7)
vtrackb_r trackb_r 0 dc 0 pulse({vdd} 0 0.105u {edge} {edge} 2u {frame} 7)
vhold_r hold_r 0 dc 0 pulse({vdd} 0 0.1u {edge} {edge} 2.01u {frame} 7)
vholdb_r holdb_r 0 dc 0 pulse(0 {vdd} 0.1u {edge} {edge} 2.01u {frame} 7)
vclamp_s clamp_s 0 dc 0 pulse(0 {vdd} 3.305u {edge} {edge} 1.875u {frame} 7)
vclampb_s clampb_s 0 dc 0 pulse({vdd} 0 3.305u {edge} {edge} 1.875u {frame} 7)
vtrack_s track_s 0 dc 0 pulse(0 {vdd} 3.305u {edge} {edge} 2u {frame} 7)
vtrackb_s trackb_s 0 dc 0 pulse({vdd} 0 3.305u {edge} {edge} 2u {frame} 7)
vhold_s hold_s 0 dc 0 pulse({vdd} 0 3.3u {edge} {edge} 2.01u {frame} 7)
vholdb_s holdb_s 0 dc 0 pulse(0 {vdd} 3.3u {edge} {edge} 2.01u {frame} 7)
vread read 0 dc 0 pulse(0 {vdd} 6.2u {edge} {edge} 4u {frame} 7)
vreadb readb 0 dc 0 pulse({vdd} 0 6.2u {edge} {edge} 4u {frame} 7)

* columns, emptied before each read, as the channel's columns start a frame bench run at 0 V
ccol_r col_r 0 5p
ccol_s col_s 0 5p
vempty empty 0 pulse(0 1 5.9u {edge} {edge} 0.2u {frame} 7)
sempty_r col_r 0 empty 0 empty_switch
sempty_s col_s 0 empty 0 empty_switch
.model empty_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

xdut vdd 0 out vref vclamp clamp_r clampb_r track_r trackb_r hold_r holdb_r
+ clamp_s clampb_s track_s trackb_s hold_s holdb_s read readb ibp col_r col_s sample_hold

* The top plates float while held, so noiseless inductors give them the clamp level in dc.
* At 1e12 H they carry no current in the transient.
ltop_r xdut.top_r top_level 1e12
ltop_s xdut.top_s top_level 1e12
vtop_level top_level 0 1.5

.ic v(xbias.nb)=0.8 v(xbias.pb)={vdd-0.95} v(xdut.top_r)=1.5 v(xdut.top_s)=1.5 v(col_r)=0 v(col_s)=0
.csparam frame={frame}
.csparam supply={vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out col_r col_s xdut.top_r xdut.bottom_r
let run_end = 7*frame
tran 2n $&run_end

* each frame's held levels at the end of its read
let reset_level = vector(7)
let signal_level = vector(7)
let column_r = vector(7)
let column_s = vector(7)
let n = 0
while n lt 7
  let start = n*frame
  let t_r = start + 1.97u
  let t_s = start + 5.17u
  let t_end = start + 10.19u
  meas tran v_r find v(out) at=$&t_r
  meas tran v_s find v(out) at=$&t_s
  meas tran c_r find v(col_r) at=$&t_end
  meas tran c_s find v(col_s) at=$&t_end
  let reset_level[n] = v_r
  let signal_level[n] = v_s
  let column_r[n] = c_r
  let column_s[n] = c_s
  let n = n + 1
end
setplot new
let frame = vector(7)
setscale frame
let reset_level = tran1.reset_level
let signal_level = tran1.signal_level
let column_r = tran1.column_r
let column_s = tran1.column_s
wrdata hold.transfer.txt reset_level signal_level column_r column_s
destroy all
* a save list makes ngspice refuse the noise runs
delete all

* tracking with the clamp closed: the lag from out to the bottom plate and the noise across the capacitor
alter rout 1
alter vclamp_r dc = supply
alter vtrack_r dc = supply
alter vholdb_r dc = supply
alter vclampb_s dc = supply
alter vtrackb_s dc = supply
alter vhold_s dc = supply
alter vreadb dc = supply
ac lin 1 10k 10k
let lag_s = -ph(v(xdut.bottom_r))/(2*pi*10k)
print lag_s
destroy all
noise v(xdut.top_r, xdut.bottom_r) vout dec 20 1 10g
let track_uv = 1e6*onoise_total
print track_uv
destroy all

* both held and read, the bottom plates on vref
alter vclamp_r dc = 0
alter vtrack_r dc = 0
alter vholdb_r dc = 0
alter vhold_r dc = supply
alter vtrackb_r dc = supply
alter vclampb_r dc = supply
alter vhold_s dc = supply
alter vholdb_s dc = 0
alter vread dc = supply
alter vreadb dc = 0
op
let column_level = v(col_r)
print column_level
destroy all
noise v(col_r, col_s) vout dec 20 1 1g
let read_uv = 1e6*onoise_total
print read_uv
.endc
.end
