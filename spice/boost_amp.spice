.subckt boost_n vdd vss in out ib

* reference and fold level
xref ib ib vss vss sg13_hv_nmos w=1u l=6.3u                 ; its overdrive sets the fold, 72 mV above the sinks' vdsat at ss 3.0 V 70 C
xin drain ib in vss sg13_hv_nmos w=2u l=0.5u              ; common gate, draws 2 uA from the fold node at typ

* mirror and load
xmirror drain drain vdd vdd sg13_hv_pmos w=2u l=1u             ; short l keeps the mirror pole above the booster crossover
xpull out drain vdd vdd sg13_hv_pmos w=2u l=1u                 ; matches xmirror
xsink out ib vss vss sg13_hv_nmos w=1u l=6.3u                    ; matches the reference, sets the output current
.ends

.subckt boost_p vdd vss in out ib

* reference and top level
xref ib ib vdd vdd sg13_hv_pmos w=1u l=1.8u                 ; its overdrive sets the top level, as the nmos reference
xin drain ib in vdd sg13_hv_pmos w=4u l=0.5u              ; common gate, draws 2 uA from the top node at typ

* mirror and load
xmirror drain drain vss vss sg13_hv_nmos w=1u l=2u             ; short l keeps the mirror pole above the booster crossover
xpull out drain vss vss sg13_hv_nmos w=1u l=2u                 ; matches xmirror
xsource out ib vdd vdd sg13_hv_pmos w=1u l=1.8u                ; matches the reference, sets the output current
.ends
