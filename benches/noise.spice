input-referred noise, integrator and sample path in track, then both samples held and read

.include ../spice/integrator.spice
.include ../spice/ota_core.spice

vdd vdd 0 {vdd}
vfast fast 0 0
xbias vdd 0 fast vdd ibp_ota ibn_ota ibp_bst ibn_bst ibp_cmp ibp_sh bias_gen
xload5 ibp_cmp ibp_cmp vdd vdd sg13_hv_pmos w=4u l=2u

* references and photodiode
.param tracking=1 ac_photo=1 ac_ref=0
.param photodiode=6.4p
vref_source vref_in 0 dc 0.8 ac {ac_ref}
rref vref_in vref 1k
cref vref 0 10p
vclamp_source vclamp_in 0 1.5
rclamp vclamp_in vclamp 1k
cclamp vclamp 0 10p
iphoto island 0 dc 0 ac {ac_photo}
cdiode island 0 {photodiode}

* reset operating point held by a noiseless inductor across c
lhold out island 1g

* high gain and integrating, with the reset sample tracking, or both samples held and the row selected
vrst rst 0 0
vrstb rstb 0 {vdd}
vsh sh 0 {vdd}
vshb shb 0 0
vsj sj 0 0
vsjb sjb 0 {vdd}
xint vdd 0 vref island out ibp_ota ibn_ota ibp_bst ibn_bst rst rstb sh shb sj sjb sh integrator
xcin out vth_node cap_cmim w=11.5u l=11.5u
vth_bench vth_node 0 1.8

vclamp_on clamp 0 {vdd*tracking}
vclamp_off clampb 0 {vdd*(1 - tracking)}
vtrack_on track 0 {vdd*tracking}
vtrack_off trackb 0 {vdd*(1 - tracking)}
vhold_on hold 0 {vdd*(1 - tracking)}
vhold_off holdb 0 {vdd*tracking}
von on 0 {vdd}
voff off 0 0
* C_S stays held while C_R tracks, as in a frame, because both tracking through the one R_s would
* double the load on it and read the OTA's noise through a band half as wide
xsh vdd 0 out vref vclamp clamp clampb track trackb hold holdb off on off on on off on off ibp_sh col_r col_s sample_hold
ccol_r col_r 0 5p
ccol_s col_s 0 5p

* The top plates float while held, so noiseless inductors give them the clamp level in dc.
* With the hold capacitors they resonate near 0.1 Hz, below the sweep.
ltop_r xsh.top_r top_level 1e12
ltop_s xsh.top_s top_level 1e12
vtop_level top_level 0 1.5

.control
* one thread a run, since the benches share the cores
set num_threads=1
* no save list, since one made ngspice refuse the differential noise runs below ("no data saved for Noise analysis")
ac dec 20 1 1g
let transfer = mag(v(xsh.top_r) - v(xsh.bottom_r))
wrdata transfer.txt transfer
noise v(xsh.top_r, xsh.bottom_r) iphoto dec 20 1 1g
setplot noise1
wrdata hold_noise.txt onoise_spectrum

* Both samples are held and read at once, with the hold switches on the bottom plates. Noise common
* to both columns (the bias line, vref) drops out of the difference.
alterparam tracking=0
alterparam ac_photo=0
alterparam ac_ref=1
reset
ac dec 20 1 1g
let follower = mag(v(col_r))
wrdata follower.txt follower
noise v(col_r, col_s) vref_source dec 20 1 1g
setplot noise3
wrdata column_noise.txt onoise_spectrum
.endc
.end
