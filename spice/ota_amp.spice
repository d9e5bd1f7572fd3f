.subckt ota_amp vdd vss inp inn out ibp_ota ibn_ota ibp_bst ibn_bst gate_n gate_p fold_o top_o

* bias
xbias_p ibp_ota ibp_ota vdd vdd sg13_hv_pmos w=4u l=2u         ; tail reference, the tail is 6 of these
xbias_n ibn_ota ibn_ota vss vss sg13_hv_nmos w=4u l=2.5u       ; sink reference, the sinks are 4 of these

* input pair
xtail tail ibp_ota vdd vdd sg13_hv_pmos w=24u l=2u ng=6            ; 6x the reference
xin_p fold_d inp tail tail sg13_hv_pmos w=160u l=0.5u ng=16        ; gm/Id near 17 at 30 uA for noise
xin_n fold_o inn tail tail sg13_hv_pmos w=160u l=0.5u ng=16    ; as xin_p

* folding sinks
xsink_d fold_d ibn_ota vss vss sg13_hv_nmos w=16u l=2.5u ng=4      ; 4x the reference, low gm and large area for noise
xsink_o fold_o ibn_ota vss vss sg13_hv_nmos w=16u l=2.5u ng=4  ; as xsink_d

* cascodes
xcasn_o out gate_n fold_o vss sg13_hv_nmos w=10u l=0.5u ng=2   ; keeps 0.45 V below out for the nmos stack
xcasp_o out gate_p top_o vdd sg13_hv_pmos w=24u l=0.5u ng=4    ; keeps 0.55 V above out for the pmos stack

* Hold the diode-side cascodes on the booster references and not on the booster outputs,
* because a moving gate there leaks into the mirror and costs 40 dB of gain.
* Each runs at the current density of its booster's input device, so both sides sit at one level.
xcasn_d mirror ibn_bst fold_d vss sg13_hv_nmos w=10u l=0.5u ng=2 ; as xcasn_o, biased from the booster reference
xcasp_d mirror ibp_bst top_d vdd sg13_hv_pmos w=20u l=0.5u ng=4 ; as xcasp_o, biased from the booster reference

* mirror load
xtop_d top_d mirror vdd vdd sg13_hv_pmos w=4u l=1u                ; low gm for noise, small for the mirror pole
xtop_o top_o mirror vdd vdd sg13_hv_pmos w=4u l=1u             ; as xtop_d

* booster compensation
xcomp_n gate_n vss cap_cmim w=6.5u l=6.5u                         ; booster crossover near 45 MHz, under 0.4 of the mirror pole
xcomp_p vdd gate_p cap_cmim w=5u l=5u                          ; sets the pmos booster crossover, as xcomp_n

* inner wire loads, until the cell is drawn
xw_fold_d fold_d vss cparasitic c=5f
xw_mirror mirror vss cparasitic c=5f
.ends
