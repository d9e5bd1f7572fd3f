.subckt ota_core vdd vss inp inn out units ibp_ota ibn_ota ibp_bst ibn_bst rst rstb sh shb sj sjb sh_mid
xamp vdd vss inp inn out ibp_ota ibn_ota ibp_bst ibn_bst gate_n gate_p fold_o top_o ota_amp
xboost_n vdd vss fold_o gate_n ibn_bst boost_n
xboost_p vdd vss top_o gate_p ibp_bst boost_p
xswitches vdd vss inp inn out units rst rstb sh shb sj sjb sh_mid ota_switches

* wires between the leaves, estimated
xw_inn inn vss cparasitic c=10f
xw_out out vss cparasitic c=10f
xw_fold_o fold_o vss cparasitic c=5f
xw_gate_n gate_n vss cparasitic c=10f
xw_gate_p gate_p vss cparasitic c=10f
.ends
