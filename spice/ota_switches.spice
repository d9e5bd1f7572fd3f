.subckt ota_switches vdd vss inp inn out units rst rstb sh shb sj sjb sh_mid

* reset switch and its dummy
xrst inn rst out vss sg13_hv_nmos w=1.6u l=0.45u                  ; 1.3 kOhm at the slow corner
xrst_dummy inn rstb inn vss sg13_hv_nmos w=0.8u l=0.45u           ; takes back the island half

* s_short and its dummy
xshort units sh inn vss sg13_hv_nmos w=0.6u l=0.45u            ; small, both ends sit at vref when it opens
xshort_dummy inn shb inn vss sg13_hv_nmos w=0.3u l=0.45u       ; half of xshort, takes back its island-side charge

* s_join, a t-switch
* While open, mid is held at inp so the units-side gate has no voltage across it;
* its pmos well sits on mid, so neither junction nor gidl current reaches units.
xjoin_un units sj mid vss sg13_hv_nmos w=48u l=0.45u ng=8       ; carries the low levels, 73 Ohm in all at 0.8 V, slow corner
xjoin_up units sjb mid mid sg13_hv_pmos w=102u l=0.4u ng=12      ; no body effect, the smaller pmos of the two
xjoin_on mid sj out vss sg13_hv_nmos w=60u l=0.45u ng=10         ; with its pmos, 112 Ohm in all at 1.5 V, slow corner
xjoin_op mid sjb out vdd sg13_hv_pmos w=153u l=0.4u ng=18        ; well at vdd, sized for 140 Ohm in all at 2.1 V
xhold mid sh_mid inp vss sg13_hv_nmos w=0.6u l=0.45u                 ; holds mid within a microvolt against the outer leakage
.ends
