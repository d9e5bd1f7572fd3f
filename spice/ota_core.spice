.subckt ota_core vdd vss inp inn out units ibp_ota ibn_ota ibp_bst ibn_bst rst rstb sh shb sj sjb
xamp vdd vss inp inn out ibp_ota ibn_ota ibp_bst ibn_bst gate_n gate_p fold_o top_o ota_amp
xboost_n vdd vss fold_o gate_n ibn_bst boost_n
xboost_p vdd vss top_o gate_p ibp_bst boost_p
xswitches vdd vss inp inn out units rst rstb sh shb sj sjb ota_switches
.ends
