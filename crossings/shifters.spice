level shifters, down shifter and gain driver at the logic supply crossings

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* a sequencer output through the kit's buffer, 1 ns edges, 250 ns period
vlogic logic 0 pulse(0 {vddd} 50n 1n 1n 124n 250n)
xbuf core logic vddd 0 sg13g2_buf_1
xls vddd vdd 0 core gain gainb level_shift
xdrv vdd 0 gain sh shb sj sjb sh_mid switch_driver

* loads as in the channel: the gain switches' gates and their wires
csh sh 0 60f
cshb shb 0 30f
csj sj 0 250f
csjb sjb 0 400f
csh_mid sh_mid 0 10f

* the comparator's decision into the core supply
vdecision decision 0 pulse(0 {vdd} 100n 1n 1n 124n 250n)
xdown vdd vddd 0 decision decided down_shift
cdecided decided 0 5f

.csparam supply={vdd}
.csparam logic_supply={vddd}

.control
set num_threads=1
save logic gain gainb sh sj sh_mid decision decided
tran 0.1n 600n

let up_half = supply/2
let logic_half = logic_supply/2
meas tran in_rise when v(logic)=$&logic_half rise=2
meas tran in_fall when v(logic)=$&logic_half fall=2
meas tran gain_rise when v(gain)=$&up_half rise=2
meas tran gain_fall when v(gain)=$&up_half fall=2
meas tran gainb_fall when v(gainb)=$&up_half fall=2
meas tran gainb_rise when v(gainb)=$&up_half rise=2
let up_ns = 1e9*max(max(gain_rise - in_rise, gain_fall - in_fall), max(gainb_fall - in_rise, gainb_rise - in_fall))

meas tran dec_rise when v(decision)=$&up_half rise=2
meas tran dec_fall when v(decision)=$&up_half fall=2
meas tran out_rise when v(decided)=$&logic_half rise=2
meas tran out_fall when v(decided)=$&logic_half fall=2
let down_ns = 1e9*max(out_rise - dec_rise, out_fall - dec_fall)

* swing, each output at the end of a half period against its own supply
meas tran gain_high find v(gain) at=420n
meas tran gain_low find v(gain) at=545n
meas tran decided_high find v(decided) at=470n
meas tran decided_low find v(decided) at=595n
let swing_pct = 100*min((gain_high - gain_low)/supply, (decided_high - decided_low)/logic_supply)

* break before make in the gain driver: sh falls before sj rises, and sj falls before sh rises
let tenth = supply/10
meas tran sh_off when v(sh)=$&tenth fall=1 td=250n
meas tran sj_on when v(sj)=$&tenth rise=1 td=250n
meas tran sj_off when v(sj)=$&tenth fall=1 td=250n
meas tran sh_on when v(sh)=$&tenth rise=1 td=250n
meas tran mid_off when v(sh_mid)=$&tenth fall=1 td=250n
let gap_ns = 1e9*min(min(sj_on - sh_off, sh_on - sj_off), sj_on - mid_off)

print up_ns down_ns swing_pct gap_ns
.endc
.end
