.subckt switch_driver vdd vss in a ab b bb a_copy

* input inverter
xpi inb in vdd vdd sg13_hv_pmos w=1u l=0.45u                   ; minimum inverter for the b side
xni inb in vss vss sg13_hv_nmos w=0.5u l=0.45u                 ; minimum inverter for the b side

* break-before-make: each phase waits for the other's output to fall, and a little longer
xpa1 na1 in vdd vdd sg13_hv_pmos w=2u l=0.45u                  ; series pair, twice the nmos width
xpa2 araw bdel na1 vdd sg13_hv_pmos w=2u l=0.45u               ; series pair, twice the nmos width
xna1 araw in vss vss sg13_hv_nmos w=0.5u l=0.45u               ; minimum nor pull-down
xna2 araw bdel vss vss sg13_hv_nmos w=0.5u l=0.45u             ; minimum nor pull-down
xpb1 nb1 inb vdd vdd sg13_hv_pmos w=2u l=0.45u                 ; as xpa1
xpb2 braw adel nb1 vdd sg13_hv_pmos w=2u l=0.45u               ; as xpa2
xnb1 braw inb vss vss sg13_hv_nmos w=0.5u l=0.45u              ; as xna1
xnb2 braw adel vss vss sg13_hv_nmos w=0.5u l=0.45u             ; as xna2

* feedback delays, so a pmos never turns on before the other phase's nmos is off
xpd1 ad1 a vdd vdd sg13_hv_pmos w=0.5u l=1u                 ; long channels set a gap of a few ns
xnd1 ad1 a vss vss sg13_hv_nmos w=0.3u l=1u                    ; long and narrow for delay
xpd2 adel ad1 vdd vdd sg13_hv_pmos w=0.5u l=1u                 ; as xpd1
xnd2 adel ad1 vss vss sg13_hv_nmos w=0.3u l=1u                 ; as xnd1
xpd3 bd1 b vdd vdd sg13_hv_pmos w=0.5u l=1u                    ; as xpd1
xnd3 bd1 b vss vss sg13_hv_nmos w=0.3u l=1u                    ; as xnd1
xpd4 bdel bd1 vdd vdd sg13_hv_pmos w=0.5u l=1u                 ; as xpd1
xnd4 bdel bd1 vss vss sg13_hv_nmos w=0.3u l=1u                 ; as xnd1

* output drivers, each pair from one node
xpa3 ab araw vdd vdd sg13_hv_pmos w=4u l=0.45u              ; drives the pmos gates of S_join's T-switch
xna3 ab araw vss vss sg13_hv_nmos w=2u l=0.45u                 ; half the pmos, equal edges
xpa4 a ab vdd vdd sg13_hv_pmos w=8u l=0.45u                 ; drives the nmos gates of S_join's T-switch
xna4 a ab vss vss sg13_hv_nmos w=4u l=0.45u                    ; half the pmos, equal edges
xpb3 bb braw vdd vdd sg13_hv_pmos w=4u l=0.45u                 ; as xpa3
xnb3 bb braw vss vss sg13_hv_nmos w=2u l=0.45u                 ; as xna3
xpb4 b bb vdd vdd sg13_hv_pmos w=8u l=0.45u                    ; as xpa4
xnb4 b bb vss vss sg13_hv_nmos w=4u l=0.45u                    ; as xna4

* a second copy of a on its own wire, for small loads kept away from a's route
xpa5 a_copy ab vdd vdd sg13_hv_pmos w=1u l=0.45u                  ; minimum inverter, drives one 0.6 um gate
xna5 a_copy ab vss vss sg13_hv_nmos w=0.5u l=0.45u                ; half the pmos for a mid-rail threshold

* wire loads
xw1 ad1 vss cparasitic c=3f
xw2 adel vss cparasitic c=3f
xw3 bd1 vss cparasitic c=3f
xw4 bdel vss cparasitic c=3f
xw5 a_copy vss cparasitic c=5f
.ends
