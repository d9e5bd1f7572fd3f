model block run: integrator noise gain in both speed modes and input noise, high gain

.include ../spice/integrator.spice
.include ../spice/ota_core.spice

vdd vdd 0 {vdd}
vfast fast 0 0
vfastb fastb 0 {vdd}
xbias vdd 0 fast fastb ibp_ota ibn_ota ibp_bst ibn_bst ibp_cmp ibp_sh bias_gen
xload5 ibp_cmp ibp_cmp vdd vdd sg13_hv_pmos w=4u l=2u
xload6 ibp_sh ibp_sh vdd vdd sg13_hv_pmos w=4u l=2u

* reference and photodiode, as in the noise bench
vref_source vref_in 0 dc 0.8 ac 1
rref vref_in vref 1k
cref vref 0 10p
cdiode island 0 6.4p

* reset operating point held by a noiseless inductor across c, out loaded as in the channel
lhold out island 1g
xcin out vth_node cap_cmim w=11.5u l=11.5u
vth_bench vth_node 0 1.8
xrs_load out load 0 rppd w=1u l=37.8u b=9
xch_load load 0 cap_cmim w=36.5u l=36.5u

vrst rst 0 0
vrstb rstb 0 {vdd}
vsh sh 0 {vdd}
vshb shb 0 0
vsj sj 0 0
vsjb sjb 0 {vdd}
xint vdd 0 vref island out ibp_ota ibn_ota ibp_bst ibn_bst rst rstb sh shb sj sjb sh integrator

* straight to gmin stepping, as in the loop bench, since plain Newton meets a singular matrix here
.options noopiter gminfactor=5
.csparam supply = {vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* gain from the reference to out with the reference's own pole taken out, standard mode
ac dec 20 10 1g
let gain_real = real(v(out)/v(vref))
let gain_imag = imag(v(out)/v(vref))
wrdata integrator.gain.txt gain_real gain_imag
destroy all

* input-referred noise at the reference source
noise v(out) vref_source dec 20 10 100meg
setplot noise1
let input = inoise_spectrum
wrdata integrator.noise.txt input
destroy all

* the same gain in fast mode, for the loop's lag behind a ramp
alter vfast dc = supply
alter vfastb dc = 0
ac dec 20 10 1g
let gain_real = real(v(out)/v(vref))
let gain_imag = imag(v(out)/v(vref))
wrdata integrator.gain.fast.txt gain_real gain_imag
.endc
.end
