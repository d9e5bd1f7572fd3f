integrator loop margins, gain, noise and supply current

.include ../spice/integrator.spice
.include ../spice/ota_core.spice

.param fast=0 rst_on=0 sh_on=1 sj_on=0 level=0.8

* controls
vrst rst 0 {rst_on*vdd}
vrstb rstb 0 {(1-rst_on)*vdd}
vsh sh 0 {sh_on*vdd}
vshb shb 0 {(1-sh_on)*vdd}
vsj sj 0 {sj_on*vdd}
vsjb sjb 0 {(1-sj_on)*vdd}

* integrator as drawn, for gain, noise and supply current
vdd vdd 0 {vdd}
vref_src vref_in 0 dc 0.8 ac 0
rref vref_in vref 1k noisy=0
cref vref 0 20p
vfast fast_on 0 {fast*vdd}
vfastb fast_off 0 {(1-fast)*vdd}
xbias vdd 0 fast_on fast_off ibp_ota ibn_ota ibp_bst ibn_bst ibp_cmp ibp_sh bias_gen
xload_sh ibp_sh ibp_sh vdd vdd sg13_hv_pmos w=4u l=2u
xint vdd 0 vref island out ibp_ota ibn_ota ibp_bst ibn_bst rst rstb sh shb sj sjb integrator
cpd island 0 6.4p
ipd island 0 dc 0 ac 0
cload out 0 0.2p
lhold out hold 1G
vhold hold island {level - 0.8}

* the same integrator with the loops broken for the probes
vdd_probe vdd_probe 0 {vdd}
vref_src_probe vref_in_probe 0 0.8
rref_probe vref_in_probe vref_probe 1k noisy=0
cref_probe vref_probe 0 20p
xbias_probe vdd_probe 0 fast_on fast_off ibp_ota_probe ibn_ota_probe ibp_bst_probe ibn_bst_probe ibp_cmp_probe ibp_sh_probe bias_gen
xload_cmp_probe ibp_cmp_probe ibp_cmp_probe vdd_probe vdd_probe sg13_hv_pmos w=4u l=2u
xload_sh_probe ibp_sh_probe ibp_sh_probe vdd_probe vdd_probe sg13_hv_pmos w=4u l=2u
xprobe vdd_probe 0 vref_probe island_probe load_out ibp_ota_probe ibn_ota_probe ibp_bst_probe ibn_bst_probe
+ rst rstb sh shb sj sjb drive_out drive_boost_n load_boost_n drive_boost_p load_boost_p integrator_probed
cpd_probe island_probe 0 6.4p
ipd_probe island_probe 0 dc 0 ac 0
cload_probe load_out 0 0.2p
lhold_probe load_out hold_probe 1G
vhold_probe hold_probe island_probe {level - 0.8}

* starting point for the operating point
.nodeset v(xint.xota.fold_o)=0.4 v(xint.xota.xamp.fold_d)=0.4 v(xint.xota.top_o)=2.85 v(xint.xota.xamp.top_d)=2.85
+ v(xint.xota.xamp.mirror)=2.4 v(xint.xota.xamp.tail)=1.45
.nodeset v(xprobe.xota.fold_o)=0.4 v(xprobe.xota.xamp.fold_d)=0.4 v(xprobe.xota.top_o)=2.85 v(xprobe.xota.xamp.top_d)=2.85
+ v(xprobe.xota.xamp.mirror)=2.4 v(xprobe.xota.xamp.tail)=1.45

* tian probes, driver side positive, current into the load side
vp_out drive_out load_out dc 0 ac 0
ip_out 0 load_out dc 0 ac 0
vp_boost_n drive_boost_n load_boost_n dc 0 ac 0
ip_boost_n 0 load_boost_n dc 0 ac 0
vp_boost_p drive_boost_p load_boost_p dc 0 ac 0
ip_boost_p 0 load_boost_p dc 0 ac 0

* integrator.spice and ota_core with the probe points brought out.
* The deck checks below that this copy answers exactly as xint does.
.subckt integrator_probed vdd vss vref island out ibp_ota ibn_ota ibp_bst ibn_bst rst rstb sh shb sj sjb
+ drive boost_n_out gate_n boost_p_out gate_p
xota vdd vss vref island out units ibp_ota ibn_ota ibp_bst ibn_bst rst rstb sh shb sj sjb
+ drive boost_n_out gate_n boost_p_out gate_p ota_core_probed
xc0 out island cap_cmim w=23.8u l=23.8u
xc1 units island cap_cmim w=23.8u l=23.8u
xc2 units island cap_cmim w=23.8u l=23.8u
xc3 units island cap_cmim w=23.8u l=23.8u
xc4 units island cap_cmim w=23.8u l=23.8u
xc5 units island cap_cmim w=23.8u l=23.8u
xc6 units island cap_cmim w=23.8u l=23.8u
xc7 units island cap_cmim w=23.8u l=23.8u
xc8 units island cap_cmim w=23.8u l=23.8u
xc9 units island cap_cmim w=23.8u l=23.8u
xc10 units island cap_cmim w=23.8u l=23.8u
xc11 units island cap_cmim w=23.8u l=23.8u
xc12 units island cap_cmim w=23.8u l=23.8u
xc13 units island cap_cmim w=23.8u l=23.8u
xc14 units island cap_cmim w=23.8u l=23.8u
xc15 units island cap_cmim w=23.8u l=23.8u
xc16 units island cap_cmim w=23.8u l=23.8u
xc17 units island cap_cmim w=23.8u l=23.8u
xc18 units island cap_cmim w=23.8u l=23.8u
xc19 units island cap_cmim w=23.8u l=23.8u
xc20 units island cap_cmim w=23.8u l=23.8u
xc21 units island cap_cmim w=23.8u l=23.8u
xc22 units island cap_cmim w=23.8u l=23.8u
xc23 units island cap_cmim w=23.8u l=23.8u
xc24 units island cap_cmim w=23.8u l=23.8u
xc25 units island cap_cmim w=23.8u l=23.8u
xc26 units island cap_cmim w=23.8u l=23.8u
xc27 units island cap_cmim w=23.8u l=23.8u
xc28 units island cap_cmim w=23.8u l=23.8u
xc29 units island cap_cmim w=23.8u l=23.8u
xc30 units island cap_cmim w=23.8u l=23.8u
xc31 units island cap_cmim w=23.8u l=23.8u
xw_island island vss cparasitic c=60f
xw_units units vss cparasitic c=120f
xw_out out vss cparasitic c=80f
xk_rst rst island cparasitic c=0.01f
xk_rstb rstb island cparasitic c=0.01f
xk_sh sh island cparasitic c=0.01f
xk_shb shb island cparasitic c=0.01f
xk_sj sj island cparasitic c=0.01f
xk_sjb sjb island cparasitic c=0.01f
.ends

.subckt ota_core_probed vdd vss inp inn out units ibp_ota ibn_ota ibp_bst ibn_bst rst rstb sh shb sj sjb
+ drive boost_n_out gate_n boost_p_out gate_p
xamp vdd vss inp inn drive ibp_ota ibn_ota ibp_bst ibn_bst gate_n gate_p fold_o top_o ota_amp
xboost_n vdd vss fold_o boost_n_out ibn_bst boost_n
xboost_p vdd vss top_o boost_p_out ibp_bst boost_p
xswitches vdd vss inp inn out units rst rstb sh shb sj sjb ota_switches
xw_inn inn vss cparasitic c=10f
xw_out out vss cparasitic c=10f
xw_fold_o fold_o vss cparasitic c=5f
xw_gate_n gate_n vss cparasitic c=10f
xw_gate_p gate_p vss cparasitic c=10f
.ends

* comparator preamp in auto-zero
vsup sup 0 {vdd}
* the preamp takes its reference from the integrator's generator, whose supply it shares in level

* auto-zero with the input capacitor on vth, latch in reset
vaz az 0 {vdd}
vazb azb 0 0
vsel sel 0 0
vselb selb 0 {vdd}
vstrobe strobe 0 0
vstrobeb strobeb 0 {vdd}
vvth vth_src 0 1.8
rvth vth_src vth 10k
cvth vth 0 1p
vin in_src 0 0.8
rin in_src in 1k

* preamp and latch with the loop broken at each auto-zero switch
xpre sup 0 ibp_cmp in vth az azb sel selb d1 d2 f1 f2 comparator_preamp
xlatch sup 0 d1 d2 strobe q qb comparator_latch
cq q 0 10f
cqb qb 0 10f

* tian probes, x on the preamp output and y on the switch
vprobe1 f1 d1 dc 0 ac 0
iprobe1 0 d1 dc 0 ac 0
vprobe2 f2 d2 dc 0 ac 0
iprobe2 0 d2 dc 0 ac 0

* whole cell, idle, which brings the preamp and latch definitions with it
iref_cell ibp_cell 0 5u
xcell sup 0 in vth az azb sel selb strobe strobeb ibp_cell q_cell qb_cell comparator
cq_cell q_cell 0 10f
cqb_cell qb_cell 0 10f

.control
* one thread a run, since the benches share the cores
set num_threads=1
save v(out) v(load_out) v(load_boost_n) v(load_boost_p) i(vp_out) i(vp_boost_n) i(vp_boost_p) i(vdd) v(d1) v(f1) i(vprobe1)
set failed = 0
set pm_high = 1000
set pm_low = 1000
set pm_reset = 1000
set pm_boost = 1000
set gain = 1000
set fc_high = 0
set fc_low = 0
set fc_reset = 0
set fc_boost = 0
set copy_error = 0

foreach mode 0 1
  foreach config high low reset
    strcmp config_high $config high
    strcmp config_low $config low
    strcmp config_reset $config reset
    if $config_high = 0
      set switches = ( 0 1 0 )
      set levels = ( 0.8 1.5 2.1 )
    end
    if $config_low = 0
      set switches = ( 0 0 1 )
      set levels = ( 0.8 1.5 2.1 )
    end
    if $config_reset = 0
      set switches = ( 1 1 0 )
      set levels = ( 0.8 )
    end
    foreach level $levels
      alterparam fast = $mode
      alterparam rst_on = $switches[1]
      alterparam sh_on = $switches[2]
      alterparam sj_on = $switches[3]
      alterparam level = $level
      reset

      * closed loop, the copy against xint
      alter ipd acmag=1
      alter ipd_probe acmag=1
      ac dec 10 1k 1g
      let mismatch = vecmax(mag(v(load_out)/v(out) - 1))
      if mismatch > $copy_error
        set copy_error = "$&mismatch"
      end
      alter ipd acmag=0
      alter ipd_probe acmag=0

      foreach probe out boost_n boost_p
        alter vp_$probe acmag=1
        ac dec 20 1m 3g
        let v1 = v(load_$probe)
        let i1 = i(vp_$probe)
        set first = $curplot
        alter vp_$probe acmag=0
        alter ip_$probe acmag=1
        ac dec 20 1m 3g
        alter ip_$probe acmag=0
        let q = 2*({$first}.i1*v(load_$probe) - {$first}.v1*i(vp_$probe)) - {$first}.v1 - i(vp_$probe)
        let loop = -1/(1 - 1/q)
        let loop_mag = mag(loop)
        let loop_phase = 180/pi*cph(loop)
        * first fall through unity, interpolated on log frequency
        let k = 0
        let last = length(loop_mag) - 1
        while loop_mag[k] >= 1 and k < last
          let k = k + 1
        end
        if k = 0 or loop_mag[k] >= 1
          set failed = 1
          echo missing crossover: mode $mode $config $level $probe
          let k = 1
        end
        let x = (ln(loop_mag[k-1]))/(ln(loop_mag[k-1]) - ln(loop_mag[k]))
        let fc = exp(ln(real(frequency[k-1])) + x*(ln(real(frequency[k])) - ln(real(frequency[k-1]))))
        let phase_c = loop_phase[k-1] + x*(loop_phase[k] - loop_phase[k-1])
        let pm = 180 + phase_c
        let fc_mhz = fc/1e6
        echo mode $mode $config $level $probe: fc $&fc_mhz MHz, pm $&pm deg
        strcmp probe_out $probe out
        if $probe_out = 0
          let gain_db = db(loop_mag[0])
          if $config_reset <> 0
            if gain_db < $gain
              set gain = "$&gain_db"
            end
          end
          if $config_high = 0
            if pm < $pm_high
              set pm_high = "$&pm"
            end
            if fc_mhz > $fc_high
              set fc_high = "$&fc_mhz"
            end
          end
          if $config_low = 0
            if pm < $pm_low
              set pm_low = "$&pm"
            end
            if fc_mhz > $fc_low
              set fc_low = "$&fc_mhz"
            end
          end
          if $config_reset = 0
            if pm < $pm_reset
              set pm_reset = "$&pm"
            end
            if fc_mhz > $fc_reset
              set fc_reset = "$&fc_mhz"
            end
          end
        else
          if pm < $pm_boost
            set pm_boost = "$&pm"
          end
          if fc_mhz > $fc_boost
            set fc_boost = "$&fc_mhz"
          end
        end
      end
      destroy all
    end
  end

  * supply current, high gain at mid-swing
  alterparam rst_on = 0
  alterparam sh_on = 1
  alterparam sj_on = 0
  alterparam level = 1.5
  reset
  op
  let idd = -i(vdd)*1e6
  if $mode = 0
    set idd_standard = "$&idd"
  else
    set idd_fast = "$&idd"
  end
  destroy all
end

* preamp auto-zero loop, differential then common mode
alterparam fast = 0
reset
setplot const
let worst = 360
let crossings = 0
let loop = 0

* differential loop (probes in antiphase), then common-mode loop (in phase)
while const.loop lt 2
  alter @iprobe1[acmag] = 0
  alter @iprobe2[acmag] = 0
  alter @vprobe1[acmag] = 1
  alter @vprobe2[acmag] = 1
  if const.loop eq 0
    alter @vprobe2[acphase] = 180
  else
    alter @vprobe2[acphase] = 0
  end
  ac dec 40 1k 10g
  let tv = -v(d1)/v(f1)
  set voltage_plot = $curplot

  alter @vprobe1[acmag] = 0
  alter @vprobe2[acmag] = 0
  alter @iprobe1[acmag] = 1
  alter @iprobe2[acmag] = 1
  if const.loop eq 0
    alter @iprobe2[acphase] = 180
  else
    alter @iprobe2[acphase] = 0
  end
  ac dec 40 1k 10g
  let iy = -i(vprobe1)
  let ti = (1 - iy)/iy
  let tv = {$voltage_plot}.tv
  let gain = (tv*ti - 1)/(tv + ti + 2)
  let gain_mag = mag(gain)
  let gain_phase = cph(gain)*180/pi
  let peak = vecmax(gain_mag)

  * a loop whose gain stays under one has no crossover to judge
  if peak gt 1
    meas ac crossover when gain_mag=1 fall=1
    meas ac phase_at find gain_phase at=crossover
    let pm_loop = 180 + phase_at
    if pm_loop lt const.worst
      let const.worst = pm_loop
    end
    let const.crossings = const.crossings + 1
  end
  let const.loop = const.loop + 1
end

setplot const
if crossings gt 0
  set pm_preamp = "$&worst"
else
  set failed = 1
  echo preamp: no loop crosses unity gain
end

* input noise, standard mode, high gain, OUT at VREF
alterparam fast = 0
alterparam level = 0.8
reset
noise v(out) vref_src dec 10 1k 10meg
setplot previous
let noise_10k = inoise_spectrum[10]*1e9
let noise_1m = inoise_spectrum[30]*1e9
if abs(frequency[10]/10k - 1) > 1e-6
  set failed = 1
end
if abs(frequency[30]/1meg - 1) > 1e-6
  set failed = 1
end

if $copy_error > 1e-3
  echo probed copy differs from integrator.spice by $copy_error
  set failed = 1
end

if $failed = 0
  echo pm_high_deg = $pm_high
  echo pm_low_deg = $pm_low
  echo pm_reset_deg = $pm_reset
  echo pm_boost_deg = $pm_boost
  echo pm_preamp_deg = $pm_preamp
  echo ota_gain_db = $gain
  echo noise_10k_nv = $&noise_10k
  echo noise_1m_nv = $&noise_1m
  echo idd_standard_ua = $idd_standard
  echo idd_fast_ua = $idd_fast
  echo fc_high_mhz = $fc_high
  echo fc_low_mhz = $fc_low
  echo fc_reset_mhz = $fc_reset
  echo fc_boost_mhz = $fc_boost
else
  echo loop: a measure found nothing, no figures printed
end
.endc
.end
