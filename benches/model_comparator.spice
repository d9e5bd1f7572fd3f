model block run: comparator trip level, auto-zeroed on vth, then strobed on a slow ramp
.include ../spice/comparator.spice

.param period=250n
vdd vdd 0 {vdd}
vfast fast 0 0
vfastb fastb 0 {vdd}
xbias vdd 0 fast fastb ibp_ota ibn_ota ibp_bst ibn_bst ibp ibp_sh bias_gen

* threshold and input, each behind its source impedance
vth_source vth_in 0 1.8
rth vth_in vth 1k
cth vth 0 10p
vin in_source 0 pwl(0 1.79 6u 1.79 26u 1.81)
rin in_source in 1k

* auto-zero to 5 us, input on from 5.5 us, strobes of half a period from 6 us
vaz az 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
vazb azb 0 pwl(0 0 5u 0 5.001u {vdd})
vsel sel 0 pwl(0 0 5.5u 0 5.501u {vdd})
vselb selb 0 pwl(0 {vdd} 5.5u {vdd} 5.501u 0)
vstrobe strobe 0 pulse(0 {vdd} 6u 1n 1n {period/2 - 1n} {period})
vstrobeb strobeb 0 pulse({vdd} 0 6u 1n 1n {period/2 - 1n} {period})

xdut vdd 0 in vth az azb sel selb strobe strobeb ibp q qb comparator
cq q 0 10f
cqb qb 0 10f

.ic v(xbias.nb)=0.8 v(xbias.pb)={vdd-0.95} v(q)=0 v(qb)={vdd}
.csparam period={period}
.control
set num_threads=1
save in q qb vth
tran 1n 26u 0 10n uic
meas tran flip when v(q)=1.5 rise=1 td=6u
let strobes = floor((flip - 6u)/period)
let deciding = 6u + strobes*period
meas tran decided find v(in) at=deciding
let undecided = deciding - period
meas tran before find v(in) at=undecided
meas tran threshold find v(vth) at=deciding
let trip_level = (decided + before)/2
let trip_offset_mv = 1e3*(trip_level - threshold)
print strobes trip_level threshold trip_offset_mv
.endc
.end
