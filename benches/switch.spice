charge error across the gain switch

.include ../spice/integrator.spice
.include ../spice/ota_core.spice

.param speed=0
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xbias vdd 0 fast fastb ibp_ota ibn_ota ibp_bst ibn_bst ibp_cmp ibp_sh bias_gen
xload5 ibp_cmp ibp_cmp vdd vdd sg13_hv_pmos w=4u l=2u
xload6 ibp_sh ibp_sh vdd vdd sg13_hv_pmos w=4u l=2u

* references and photodiode
vref_source vref_in 0 0.8
rref vref_in vref 1k
cref vref 0 10p
iphoto island 0 40n
idark island 0 150f
cdiode island 0 6.4p

* the gain switches where a 40 nA ramp crosses the threshold
vrst_logic rst_logic 0 pwl(0 {vddd} 15u {vddd} 15.001u 0)
vgain_logic gain_logic 0 pwl(0 0 36u 0 36.001u {vddd})
vfast_logic fast_logic 0 {speed*vddd}
xbuf1 rst_core rst_logic vddd 0 sg13g2_buf_1
xbuf2 gain_core gain_logic vddd 0 sg13g2_buf_1
xbuf3 fast_core fast_logic vddd 0 sg13g2_buf_1
xls1 vddd vdd 0 rst_core rst rstb level_shift
xls2 vddd vdd 0 gain_core gain gainb level_shift
xls3 vddd vdd 0 fast_core fast fastb level_shift
xdrv vdd 0 gain sh shb sj sjb sh_mid switch_driver
xint vdd 0 vref island out ibp_ota ibn_ota ibp_bst ibn_bst rst rstb sh shb sj sjb sh_mid integrator
xcin out vth_node cap_cmim w=11.5u l=11.5u
vth_bench vth_node 0 1.8

* every node from zero but the bias generator's, which skips its start-up; the operating point fails
.ic v(xbias.nb)=0.8 v(xbias.pb)={vdd-0.95}
* abstol at 1e-13 moved either error by under 3 aC from 1e-16 and took a third of the time
.options reltol=1e-6 vntol=1e-9 abstol=1e-13 chgtol=1e-20
.control
* one thread a run, since the benches share the cores
set num_threads=1
save v(out) v(island)
foreach mode 0 1
  alterparam speed=$mode
  reset
  tran 5n 51u 0 20n uic

  * each region's line by least squares on a uniform 5 ns grid, windows taken by index
  linearize v(out) v(island)
  let high_t = time[4400,6600]
  let high_v = v(out)[4400,6600]
  let low_t = time[7800,10200]
  let low_v = v(out)[7800,10200]
  let grid_error = abs(high_t[0] - 22u) + abs(high_t[2200] - 33u) + abs(low_t[0] - 39u) + abs(low_t[2400] - 51u)
  let high_mid = mean(high_t)
  let low_mid = mean(low_t)
  let slope_high = mean((high_t - high_mid)*(high_v - mean(high_v)))/mean((high_t - high_mid)*(high_t - high_mid))
  let slope_low = mean((low_t - low_mid)*(low_v - mean(low_v)))/mean((low_t - low_mid)*(low_t - low_mid))

  * the island moves by OUT's step over the OTA gain, tens of microvolts that low gain multiplies by 32,
  * so each line is taken against its own region's island level
  let line_high = mean(high_v) + slope_high*(36u - high_mid) - mean(v(island)[4400,6600])
  let line_low = mean(low_v) + slope_low*(36u - low_mid) - mean(v(island)[7800,10200])

  * charge on the feedback network just before and after, with each region's own capacitance
  let capacitance = 40n/slope_high
  let error = (40n/slope_low*line_low - capacitance*line_high)/(capacitance*1.0)
  if grid_error gt 1p
    echo "switch bench error: the linearized grid is not on 5 ns steps from zero"
    quit
  end
  if $mode eq 0
    set standard = "$&error"
  else
    set fast = "$&error"
  end
end

let standard_error_pct = 100*$standard
let fast_error_pct = 100*$fast
let charge_error_pct = abs(fast_error_pct)
if abs(standard_error_pct) gt charge_error_pct
  let charge_error_pct = abs(standard_error_pct)
end
let capacitance_ff = 1e15*capacitance
print capacitance_ff standard_error_pct fast_error_pct charge_error_pct
.endc
.end
