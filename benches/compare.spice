comparator threshold, offset, kick-back and dark frames
.include ../spice/comparator.spice

* three copies on shared controls: a 0.1 V/us ramp, a 0.5 mV/us ramp across vth, and a dark input
vsup_ramp sup_ramp 0 {vdd}
vsup_fine sup_fine 0 {vdd}
vsup_dark sup_dark 0 {vdd}

* controls, 1 ns edges as from the level shifters
vaz az 0 pwl(0 {vdd} 6.5u {vdd} 6.501u 0)
vazb azb 0 pwl(0 0 6.5u 0 6.501u {vdd})
vsel sel 0 pwl(0 0 6.75u 0 6.751u {vdd})
vselb selb 0 pwl(0 {vdd} 6.75u {vdd} 6.751u 0)
vstrobe strobe 0 pulse(0 {vdd} 10u 1n 1n 249n 1u)
vstrobeb strobeb 0 pulse({vdd} 0 10u 1n 1n 249n 1u)

* threshold reference, shared line through 10 kOhm
vvth vth_src 0 1.8
rvth_ramp vth_src vth_ramp 10k
cvth_ramp vth_ramp 0 1p
rvth_fine vth_src vth_fine 10k
cvth_fine vth_fine 0 1p
rvth_dark vth_src vth_dark 10k
cvth_dark vth_dark 0 1p

* inputs through 1 kOhm to show the kick-back
vin_ramp in_ramp_src 0 pwl(0 0.8 10.5u 0.8 24.5u 2.2)
rin_ramp in_ramp_src in_ramp 1k
vin_fine in_fine_src 0 pwl(0 0.8 7.5u 0.8 9.5u 1.795 29.5u 1.805)
rin_fine in_fine_src in_fine 1k
vin_dark in_dark_src 0 0.8
rin_dark in_dark_src in_dark 1k

* bias references sunk from ibp
iref_ramp ibp_ramp 0 5u
iref_fine ibp_fine 0 5u
iref_dark ibp_dark 0 5u

xramp sup_ramp 0 in_ramp vth_ramp az azb sel selb strobe strobeb ibp_ramp q_ramp qb_ramp comparator
xfine sup_fine 0 in_fine vth_fine az azb sel selb strobe strobeb ibp_fine q_fine qb_fine comparator
xdark sup_dark 0 in_dark vth_dark az azb sel selb strobe strobeb ibp_dark q_dark qb_dark comparator

* down-shifter inputs
cq_ramp q_ramp 0 10f
cqb_ramp qb_ramp 0 10f
cq_fine q_fine 0 10f
cqb_fine qb_fine 0 10f
cq_dark q_dark 0 10f
cqb_dark qb_dark 0 10f

.control
* one thread a run, since the benches share the cores
set num_threads=1
save sup_ramp in_ramp in_ramp_src in_fine_src q_ramp q_fine q_dark i(vsup_ramp)
tran 4n 30u

meas tran supply find v(sup_ramp) at=1u
let half = supply/2

* every copy must start low after the first strobe
meas tran q_ramp_start find v(q_ramp) at=10.4u
meas tran q_fine_start find v(q_fine) at=10.4u
meas tran q_dark_start find v(q_dark) at=10.4u
let started = (q_ramp_start lt half) and (q_fine_start lt half) and (q_dark_start lt half)

* threshold on the 0.1 V/us ramp
meas tran t_ramp when v(q_ramp)=half rise=1 td=10.4u
meas tran threshold_v find v(in_ramp) at=t_ramp

* offset on the 0.5 mV/us ramp, from the input at the deciding strobe
* and the strobe before it, which did not trip
meas tran t_fine when v(q_fine)=half rise=1 td=10.4u
let strobe_fine = 10u + floor((t_fine - 10u)/1u)*1u
meas tran in_decided find v(in_fine_src) at=$&strobe_fine
let strobe_before = strobe_fine - 1u
meas tran in_before find v(in_fine_src) at=$&strobe_before
let offset_signed = (in_decided + in_before)/2 - 1.8
let offset_mv = abs(offset_signed)*1e3
let first_strobe = strobe_fine lt 10.5u

* kick-back across the 1 kOhm source, over the strobes
let drop = abs(v(in_ramp_src) - v(in_ramp))
meas tran drop_peak max drop from=9.9u to=30u
let kick_mv = drop_peak*1e3

* supply over eight strobes, reference included
meas tran supply_avg avg i(vsup_ramp) from=11u to=19u
let supply_ua = -supply_avg*1e6

* q rises in the dark copy after the first strobe
let above = v(q_dark) gt half
let count = length(above)
let now = above[1,count-1]
let before = above[0,count-2]
let late = time[1,count-1] gt 10.4u
let rises = ((now - before) gt 0.5) and late
let dark_trips = mean(rises)*(count-1)

if started
  print threshold_v supply_ua kick_mv dark_trips
  if first_strobe
    echo "error: fine ramp tripped at its first strobe, offset out of the window"
  else
    print offset_mv offset_signed
  end
else
  echo "error: q not reset by the first strobe"
end
.endc
.end
