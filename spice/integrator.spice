.subckt integrator vdd vss vref island out ibp_ota ibn_ota ibp_bst ibn_bst rst rstb sh shb sj sjb sh_mid
xota vdd vss vref island out units ibp_ota ibn_ota ibp_bst ibn_bst rst rstb sh shb sj sjb sh_mid ota_core
xarray island out units vss cap_array

* wire loads, estimated
xw_out out vss cparasitic c=80f                        ; out to the comparator, sample-and-hold and feedback

* control-net coupling to the island, estimated
* Each pair keeps the budgeted 0.01 fF of imbalance, on the net that falls at the trip,
* so the pairs add instead of cancelling. sh_mid has no partner and is routed away.
xk_rst rst island cparasitic c=0.02f
xk_rstb rstb island cparasitic c=0.01f
xk_sh sh island cparasitic c=0.02f
xk_shb shb island cparasitic c=0.01f
xk_sj sj island cparasitic c=0.01f
xk_sjb sjb island cparasitic c=0.02f
xk_sh_mid sh_mid island cparasitic c=0.01f
.ends
