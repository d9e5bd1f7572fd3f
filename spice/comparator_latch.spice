.subckt comparator_latch vdd vss d1 d2 strobe q qb

* strongarm
xlt tl strobe vss vss sg13_hv_nmos w=2u l=0.45u ng=2      ; tail, evaluates while strobe is high, two fingers about the axis
xl1 p1 d1 tl vss sg13_hv_nmos w=2u l=0.5u ng=1            ; input pair on the preamp outputs
xl2 p2 d2 tl vss sg13_hv_nmos w=2u l=0.5u ng=1             ; as xl1
xl3 xa xb p1 vss sg13_hv_nmos w=1u l=0.45u ng=1           ; cross-coupled pair
xl4 xb xa p2 vss sg13_hv_nmos w=1u l=0.45u ng=1            ; as xl3
xl5 xa xb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1            ; cross-coupled pmos, minimum
xl6 xb xa vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1            ; as xl5
xl7 xa strobe vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1     ; reset, outputs high while strobe is low
xl8 xb strobe vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1      ; as xl7
xl9 p1 strobe vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1      ; precharges p1 with the outputs
xl10 p2 strobe vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1     ; as xl9

* output inverters
xi1 ya xa vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1        ; equal loads on xa and xb whatever the latch holds
xi2 ya xa vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1            ; as xi1, twice for the pmos
xi3 yb xb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1         ; as xi1
xi4 yb xb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1            ; as xi2

* set-reset latch
xr1 r1 ya vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1           ; nor2, q = not (ya or qb)
xr2 q qb r1 vdd sg13_hv_pmos w=1u l=0.4u ng=1              ; series pmos of the nor, as xr1
xr3 q ya vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1          ; minimum nor pull-down
xr4 q qb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1          ; as xr3
xr5 r2 yb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1           ; nor2, qb = not (yb or q)
xr6 qb q r2 vdd sg13_hv_pmos w=1u l=0.4u ng=1              ; as xr2
xr7 qb yb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1         ; as xr3
xr8 qb q vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1          ; as xr3
.ends
