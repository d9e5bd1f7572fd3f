model block run: ota gain and input against out level

.include ../spice/integrator.spice
.include ../spice/ota_core.spice

vdd vdd 0 {vdd}
vfast fast 0 0
vfastb fastb 0 {vdd}
xbias vdd 0 fast fastb ibp_ota ibn_ota ibp_bst ibn_bst ibp_cmp ibp_sh bias_gen
xload5 ibp_cmp ibp_cmp vdd vdd sg13_hv_pmos w=4u l=2u
xload6 ibp_sh ibp_sh vdd vdd sg13_hv_pmos w=4u l=2u

* reference, photodiode and comparator input
vref_source vref_in 0 0.8
rref vref_in vref 1k
cdiode island 0 6.4p
iphoto island 0 dc 0 ac 1
xcin out vth_node cap_cmim w=11.5u l=11.5u
vth_bench vth_node 0 1.8

* out set against the island by a source in series with a noiseless inductor across c
lhold out hold 1g
vhold hold island 0

* high gain, reset open
vrst rst 0 0
vrstb rstb 0 {vdd}
vsh sh 0 {vdd}
vshb shb 0 0
vsj sj 0 0
vsjb sjb 0 {vdd}
xint vdd 0 vref island out ibp_ota ibn_ota ibp_bst ibn_bst rst rstb sh shb sj sjb sh integrator

.nodeset v(xint.xota.fold_o)=0.4 v(xint.xota.top_o)=2.9
.options noopiter gminfactor=5
.csparam supply = {vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
save out island vref

* gain at 20 Hz, above the fixture's resonances and under the ota's first pole, and the input at reset level
foreach mode 0 1
  alter vfast dc = $mode*supply
  alter vfastb dc = (1 - $mode)*supply
  alter vhold dc = 0
  op
  let level = v(out)
  let input = v(vref) - v(island)
  wrdata ota.{$mode}.op.txt level input
  destroy all
  foreach step 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.45
    alter vhold dc = $step
    ac lin 1 20 20
    let step = $step
    let gain = mag(v(out)/(v(vref) - v(island)))
    wrdata ota.{$mode}.txt step gain
    destroy all
  end
end
.endc
.end
