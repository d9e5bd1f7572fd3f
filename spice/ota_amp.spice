.subckt ota_amp vdd vss inp inn out ibp_ota ibn_ota ibp_bst ibn_bst gate_n gate_p fold_o top_o

* bias
xbias_p ibp_ota ibp_ota vdd vdd sg13_hv_pmos w=4u l=2u         ; tail reference, the tail is 6 of these
xbias_n ibn_ota ibn_ota vss vss sg13_hv_nmos w=4u l=2.5u       ; sink reference, the sinks are 5 of these

* input pair
xtail tail ibp_ota vdd vdd sg13_hv_pmos w=24u l=2u ng=6            ; 6x the reference
xin_p fold_d inp tail tail sg13_hv_pmos w=160u l=0.5u ng=16        ; gm/Id near 17 at 30 uA at typ, for noise
xin_n fold_o inn tail tail sg13_hv_pmos w=160u l=0.5u ng=16    ; as xin_p

* folding sinks
xsink_d fold_d ibn_ota vss vss sg13_hv_nmos w=20u l=2.5u ng=5      ; 5x the reference, so 40 % of it is left for the cascode branch
xsink_o fold_o ibn_ota vss vss sg13_hv_nmos w=20u l=2.5u ng=5  ; as xsink_d

* cascodes
xcasn_o out gate_n fold_o vss sg13_hv_nmos w=40u l=0.5u ng=8   ; 0.25 V across it at out 0.8 V against 0.15 V vdsat, fast mode, ss 3.0 V 70 C
xcasp_o out gate_p top_o vdd sg13_hv_pmos w=60u l=0.5u ng=10    ; 0.31 V across it at out 2.25 V against 0.17 V vdsat, fast mode, ss 3.0 V 70 C

* Hold the diode-side cascodes on the booster references and not on the booster outputs,
* because a moving gate there leaks into the mirror and costs 40 dB of gain.
* Each runs at the current density of its booster's input device, so both sides sit at one level.
xcasn_d mirror ibn_bst fold_d vss sg13_hv_nmos w=22u l=0.5u ng=4 ; within 10 % of the booster input's current density in either mode
xcasp_d mirror ibp_bst top_d vdd sg13_hv_pmos w=44u l=0.5u ng=8 ; as xcasn_d

* mirror load
xtop_d top_d mirror vdd vdd sg13_hv_pmos w=14u l=1u ng=2                ; 17 uA at typ, vsd 86 mV above vdsat at ss 3.0 V 70 C
xtop_o top_o mirror vdd vdd sg13_hv_pmos w=14u l=1u ng=2             ; as xtop_d

* booster compensation
xcomp_n gate_n vss cap_cmim w=6.5u l=6.5u                         ; booster crossover near 44 MHz in standard mode at typ, under 0.4 of the mirror pole
xcomp_p vdd gate_p cap_cmim w=5u l=5u                          ; sets the pmos booster crossover, as xcomp_n
.ends
