model block run: feedback capacitor, reset injection, gain ratio and charge across the gain switch

.include ../spice/integrator.spice
.include ../spice/ota_core.spice

.param speed=0 iphoto=40n
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xbias vdd 0 fast fastb ibp_ota ibn_ota ibp_bst ibn_bst ibp_cmp ibp_sh bias_gen
xload5 ibp_cmp ibp_cmp vdd vdd sg13_hv_pmos w=4u l=2u
xload6 ibp_sh ibp_sh vdd vdd sg13_hv_pmos w=4u l=2u

* references and photodiode
vref_source vref_in 0 0.8
rref vref_in vref 1k
cref vref 0 10p
iphoto island 0 {iphoto}
idark island 0 150f
cdiode island 0 6.4p

* reset opens at 15 us, and the gain switches at 36 us where the ramp crosses the threshold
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

.ic v(xbias.nb)=0.8 v(xbias.pb)={vdd-0.95}
.options reltol=1e-5 vntol=1e-9 abstol=1e-13 chgtol=1e-20
.control
set num_threads=1
save v(out) v(island) v(rst)
tran 5n 51u 0 20n uic
meas tran opening when v(rst)=1.5 fall=1
meas tran reset_out avg v(out) from=10u to=14.5u
meas tran reset_island avg v(island) from=10u to=14.5u
set opening_at = "$&opening"
set reset_level = "$&reset_out"
set reset_island_level = "$&reset_island"

* lines of out and the island over each region, least squares on a uniform 5 ns grid
linearize v(out) v(island)
let count = length(time)
let grid_error = abs(time[4400] - 22u) + abs(time[6600] - 33u) + abs(time[7800] - 39u) + abs(time[10200] - 51u)
if grid_error gt 1p or count ne 10201
  echo "model switch error: the linearized grid is not on 5 ns steps from zero"
  quit
end
let high_t = time[4400,6600]
let low_t = time[7800,10200]
let high_mid = mean(high_t)
let low_mid = mean(low_t)
let high_var = mean((high_t - high_mid)^2)
let low_var = mean((low_t - low_mid)^2)
let high_out = v(out)[4400,6600]
let high_island = v(island)[4400,6600]
let low_out = v(out)[7800,10200]
let low_island = v(island)[7800,10200]
let slope_out_high = mean((high_t - high_mid)*(high_out - mean(high_out)))/high_var
let slope_island_high = mean((high_t - high_mid)*(high_island - mean(high_island)))/high_var
let slope_out_low = mean((low_t - low_mid)*(low_out - mean(low_out)))/low_var
let slope_island_low = mean((low_t - low_mid)*(low_island - mean(low_island)))/low_var
let out_high_opening = mean(high_out) + slope_out_high*($opening_at - high_mid)
let island_high_opening = mean(high_island) + slope_island_high*($opening_at - high_mid)
let out_high_join = mean(high_out) + slope_out_high*(36u - high_mid)
let island_high_join = mean(high_island) + slope_island_high*(36u - high_mid)
let out_low_join = mean(low_out) + slope_out_low*(36u - low_mid)
let island_low_join = mean(low_island) + slope_island_low*(36u - low_mid)
let opening = $opening_at
let reset_out = $reset_level
let reset_island = $reset_island_level
print opening reset_out reset_island slope_out_high slope_island_high slope_out_low slope_island_low
print out_high_opening island_high_opening out_high_join island_high_join out_low_join island_low_join
.endc
.end
