.subckt ota_switches vdd vss inp inn out units rst rstb sh shb sj sjb sh_mid

* reset switch and its dummy
xrst inn rst out vss sg13_hv_nmos w=1.85u l=0.45u                 ; 1.46 kOhm at ss 3.0 V 70 C, 1.09 kOhm at ss 3.0 V 0 C
xrst_dummy inn rstb inn vss sg13_hv_nmos w=0.925u l=0.45u          ; takes back the island half

* s_short and its dummy
xshort units sh inn vss sg13_hv_nmos w=0.6u l=0.45u            ; small, both ends sit at vref when it opens
xshort_dummy inn shb inn vss sg13_hv_nmos w=0.3u l=0.45u       ; half of xshort, takes back its island-side charge

* s_join, a t-switch
* While open, mid is held at inp so the units-side gate has no voltage across it;
* its pmos well sits on mid, so neither junction nor gidl current reaches units.
xjoin_un units sj mid vss sg13_hv_nmos w=48u l=0.45u ng=8       ; carries the low levels, 94 Ohm in all at 0.8 V, ss 3.0 V 70 C
xjoin_up units sjb mid mid sg13_hv_pmos w=102u l=0.4u ng=12      ; no body effect, the smaller pmos of the two
xjoin_on mid sj out vss sg13_hv_nmos w=60u l=0.45u ng=10         ; with its pmos, 132 Ohm in all at 1.5 V, ss 3.0 V 70 C
xjoin_op mid sjb out vdd sg13_hv_pmos w=153u l=0.4u ng=18        ; well at vdd, 157 Ohm in all at 2.1 V, ss 3.0 V 70 C
xhold mid sh_mid inp vss sg13_hv_nmos w=0.6u l=0.45u                 ; holds mid within a microvolt against the outer leakage
.ends
