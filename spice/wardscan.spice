.subckt wardscan vdd vddd vss island vref vth vclamp clk rst_n speed force_high force_low col_r col_s gain_flag

* frame sequencer, co-simulated
* Its outputs change on the clock edge itself. The default 1 ns delay put events within
* rounding of other 1 ns events, and the solver then stopped with "timestep too small".
aseq [clk rst_n speed force_low force_high decision] [d_rst d_az d_sel d_read d_clamp_r d_track_r d_clamp_s d_track_s d_strobe d_gain d_fast gain_flag] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/wardscan_seq"] delay=0
adecision [cmp_core] [decision] decision_in
.model decision_in adc_bridge in_low={0.3*vddd} in_high={0.7*vddd}
aout [d_rst d_az d_sel d_read d_clamp_r d_track_r d_clamp_s d_track_s d_strobe d_gain d_fast]
+ [c_rst c_az c_sel c_read c_clamp_r c_track_r c_clamp_s c_track_s c_strobe c_gain c_fast] control_out
.model control_out dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

* core-supply buffers from the kit's cells
xbuf1 b_rst c_rst vddd vss sg13g2_buf_1
xbuf2 b_az c_az vddd vss sg13g2_buf_1
xbuf3 b_sel c_sel vddd vss sg13g2_buf_1
xbuf4 b_read c_read vddd vss sg13g2_buf_1
xbuf5 b_clamp_r c_clamp_r vddd vss sg13g2_buf_1
xbuf6 b_track_r c_track_r vddd vss sg13g2_buf_1
xbuf7 b_clamp_s c_clamp_s vddd vss sg13g2_buf_1
xbuf8 b_track_s c_track_s vddd vss sg13g2_buf_1
xbuf9 b_strobe c_strobe vddd vss sg13g2_buf_1
xbuf10 b_gain c_gain vddd vss sg13g2_buf_1
xbuf11 b_fast c_fast vddd vss sg13g2_buf_1

* level shifters
xls1 vddd vdd vss b_rst rst rstb level_shift
xls2 vddd vdd vss b_az az azb level_shift
xls3 vddd vdd vss b_sel sel selb level_shift
xls4 vddd vdd vss b_read read readb level_shift
xls5 vddd vdd vss b_clamp_r clamp_r clampb_r level_shift
xls6 vddd vdd vss b_track_r track_in_r track_inb_r level_shift
xls7 vddd vdd vss b_clamp_s clamp_s clampb_s level_shift
xls8 vddd vdd vss b_track_s track_in_s track_inb_s level_shift
xls9 vddd vdd vss b_strobe strobe strobeb level_shift
xls10 vddd vdd vss b_gain gain gainb level_shift
xls11 vddd vdd vss b_fast fast fastb level_shift

* non-overlapping pairs
xdrv_gain vdd vss gain sh shb sj sjb sh_mid switch_driver
xdrv_r vdd vss track_in_r hold_r holdb_r track_r trackb_r spare_r switch_driver
xdrv_s vdd vss track_in_s hold_s holdb_s track_s trackb_s spare_s switch_driver

* analog channel
xbias vdd vss fast fastb ibp_ota ibn_ota ibp_bst ibn_bst ibp_cmp ibp_sh bias_gen
xint vdd vss vref island out ibp_ota ibn_ota ibp_bst ibn_bst rst rstb sh shb sj sjb sh_mid integrator
xcmp vdd vss out vth az azb sel selb strobe strobeb ibp_cmp q qb comparator
xdown vdd vddd vss q cmp_core down_shift
xsh vdd vss out vref vclamp clamp_r clampb_r track_r trackb_r hold_r holdb_r
+ clamp_s clampb_s track_s trackb_s hold_s holdb_s read readb ibp_sh col_r col_s sample_hold
.ends
