integrator loop margins, gain and supply current

.include ../spice/bias_gen.spice
.include ../spice/comparator_preamp.spice
.include ../spice/comparator_latch.spice
.include ../spice/cap_array.spice

* controls, set by alter below
vrst rst 0 0
vrstb rstb 0 {vdd}
vsh sh 0 {vdd}
vshb shb 0 0
vsj sj 0 0
vsjb sjb 0 {vdd}
vfast fast_on 0 0
vfastb fast_off 0 {vdd}

* integrator at its reset operating point, held by a noiseless 1 GH inductor from out to the island
vdd vdd 0 {vdd}
vref_src vref_in 0 dc 0.8 ac 0
rref vref_in vref 1k noisy=0
cref vref 0 20p
xbias vdd 0 fast_on fast_off ibp_ota ibn_ota ibp_bst ibn_bst ibp_cmp ibp_sh bias_gen
xload_sh ibp_sh ibp_sh vdd vdd sg13_hv_pmos w=4u l=2u
xprobe vdd 0 vref island out ibp_ota ibn_ota ibp_bst ibn_bst rst rstb sh shb sj sjb sh integrator_probed
cpd island 0 {photodiode}
ipd island 0 dc 0 ac 0
cload out 0 0.2p
lhold out hold 1G
vhold hold island 0

* The integrator is the level as every deck includes it, but inside this subcircuit ota_core is a local copy
* of spice/ota_core.spice with Tian's probe between the leaves, at the ota_amp output and at each booster
* output, so the probes reach extracted leaves too. wardscan.loop checks the copy against the level.
.subckt integrator_probed vdd vss vref island out ibp_ota ibn_ota ibp_bst ibn_bst rst rstb sh shb sj sjb sh_mid
.include ../spice/integrator.spice
xint vdd vss vref island out ibp_ota ibn_ota ibp_bst ibn_bst rst rstb sh shb sj sjb sh_mid integrator

.subckt ota_core vdd vss inp inn out units ibp_ota ibn_ota ibp_bst ibn_bst rst rstb sh shb sj sjb sh_mid
xamp vdd vss inp inn drive_out ibp_ota ibn_ota ibp_bst ibn_bst gate_n gate_p fold_o top_o ota_amp
xboost_n vdd vss fold_o drive_gate_n ibn_bst boost_n
xboost_p vdd vss top_o drive_gate_p ibp_bst boost_p
xswitches vdd vss inp inn out units rst rstb sh shb sj sjb sh_mid ota_switches
xw_inn inn vss cparasitic c=10f
xw_out out vss cparasitic c=10f
xw_fold_o fold_o vss cparasitic c=5f
xw_gate_n gate_n vss cparasitic c=10f
xw_gate_p gate_p vss cparasitic c=10f

* tian probes, driver side positive, current into the load side
vp_out drive_out out dc 0 ac 0
ip_out 0 out dc 0 ac 0
vp_gate_n drive_gate_n gate_n dc 0 ac 0
ip_gate_n 0 gate_n dc 0 ac 0
vp_gate_p drive_gate_p gate_p dc 0 ac 0
ip_gate_p 0 gate_p dc 0 ac 0
.ends
.ends

.nodeset v(xprobe.xint.xota.fold_o)=0.4 v(xprobe.xint.xota.top_o)=2.9

* The comparator in auto-zero joins the circuit only for its own runs at the end, because its operating
* point costs four times the integrator's in every run.
.param preamp=0
.if (preamp == 1)
.include preamp_fixture.spice
.endif

.csparam supply = {vdd}

* the bench photodiode, and the smallest one on the model's noise curve, where the high-gain loop is fastest
.param photodiode=6.4p
.csparam bench_photodiode = {photodiode}
.csparam small_photodiode = 1p

* Plain Newton never converges here from the initial guess, so the operating point goes straight
* to gmin stepping, in steps of 5. This halves the iterations of each of the eighty or so operating points.
.options noopiter gminfactor=5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* a reset evaluates the deck's values again, so the bench photodiode is kept before the first one
set bench_photodiode = $&bench_photodiode

* a tian pair for each configuration (rst sh sj switches, out levels), read by wardscan.loop. The boosters
* are probed at every level of both gains, and the reset configurations add nothing to their operating point.
foreach mode 0 1
  alter vfast dc = $mode*supply
  alter vfastb dc = (1 - $mode)*supply
  foreach config high low reset reset_low high_small
    set switches = ( 0 1 0 )
    set levels = ( 0.8 1.5 2.1 )
    strcmp low $config low
    strcmp reset $config reset
    strcmp reset_low $config reset_low
    strcmp small $config high_small
    if $small = 0
      alterparam photodiode = $&small_photodiode
      reset
      alter vfast dc = $mode*supply
      alter vfastb dc = (1 - $mode)*supply
    end
    if $low = 0
      set switches = ( 0 0 1 )
    end
    if $reset = 0
      set switches = ( 1 1 0 )
      set levels = ( 0.8 )
    end
    if $reset_low = 0
      set switches = ( 1 0 1 )
      set levels = ( 0.8 )
    end
    alter vrst dc = $switches[1]*supply
    alter vrstb dc = (1 - $switches[1])*supply
    alter vsh dc = $switches[2]*supply
    alter vshb dc = (1 - $switches[2])*supply
    alter vsj dc = $switches[3]*supply
    alter vsjb dc = (1 - $switches[3])*supply
    foreach level $levels
      alter vhold dc = $level - 0.8
      set probes = ( out gate_n gate_p )
      if $reset = 0 or $reset_low = 0 or $small = 0
        set probes = ( out )
      end
      foreach probe $probes
        set node = xprobe.xint.xota.$probe
        strcmp at_out $probe out
        if $at_out = 0
          set node = out
        end
        alter @v.xprobe.v.xint.xota.vp_{$probe}[acmag] = 1
        ac dec 10 100k 1g
        let load = v({$node})
        let probe = i(v.xprobe.v.xint.xota.vp_{$probe})
        wrdata loop.{$mode}.{$config}.{$level}.{$probe}.v.txt load probe
        destroy all
        alter @v.xprobe.v.xint.xota.vp_{$probe}[acmag] = 0
        alter @i.xprobe.i.xint.xota.ip_{$probe}[acmag] = 1
        ac dec 10 100k 1g
        let load = v({$node})
        let probe = i(v.xprobe.v.xint.xota.vp_{$probe})
        wrdata loop.{$mode}.{$config}.{$level}.{$probe}.i.txt load probe
        destroy all
        alter @i.xprobe.i.xint.xota.ip_{$probe}[acmag] = 0
      end
    end
  end
  alterparam photodiode = $bench_photodiode
  reset
  alter vfast dc = $mode*supply
  alter vfastb dc = (1 - $mode)*supply

  * open-loop gain of the ota, high gain; 20 Hz is above the fixture's resonances and under the ota's first pole
  alter vrst dc = 0
  alter vrstb dc = supply
  alter vsh dc = supply
  alter vshb dc = 0
  alter vsj dc = 0
  alter vsjb dc = supply
  alter ipd acmag = 1
  foreach level 0.8 1.5 2.25
    alter vhold dc = $level - 0.8
    ac lin 1 20 20
    let drive = v(xprobe.xint.xota.drive_out)
    let input = v(vref) - v(island)
    wrdata gain.{$mode}.{$level}.txt drive input
    destroy all
  end
  alter ipd acmag = 0

  * supply current at mid-swing
  alter vhold dc = 0.7
  op
  let idd = -i(vdd)*1e6
  if $mode = 0
    echo idd_standard_ua = $&idd
  else
    echo idd_fast_ua = $&idd
  end
  destroy all
end

* preamp auto-zero loop
alterparam preamp=1
reset
.include preamp_runs.spice

* input noise, standard mode, high gain, out at vref
noise v(out) vref_src dec 10 1k 10meg
setplot previous
let noise_10k_nv = inoise_spectrum[10]*1e9
let noise_1m_nv = inoise_spectrum[30]*1e9
if abs(frequency[10]/10k - 1) gt 1e-6 or abs(frequency[30]/1meg - 1) gt 1e-6
  echo loop: the noise grid is not on 10 kHz and 1 MHz
else
  echo noise_10k_nv = $&noise_10k_nv
  echo noise_1m_nv = $&noise_1m_nv
end
.endc
.end
