.subckt bias_gen vdd vss fast fastb ibp_ota ibn_ota ibp_bst ibn_bst ibp_cmp ibp_sh

* beta multiplier
xm1 nb nb vss vss sg13_hv_nmos w=4u l=2u ng=2                ; unit nmos, 5 uA at typ
xm2 pb nb ns vss sg13_hv_nmos w=16u l=2u ng=8               ; k = 4, in fingers of the unit's width
xr ns vss vss rppd w=0.5u l=43.2u b=0                        ; sets the unit, 5.28 uA out of ibp_sh at typ and 4.25 uA at ss 3.0 V 0 C
xm3 nb pb vdd vdd sg13_hv_pmos w=8u l=2u ng=2                ; unit pmos, 5 uA
xm4 pb pb vdd vdd sg13_hv_pmos w=8u l=2u ng=2                  ; as xm3, the mirror side of the loop

* start-up, off once nb rises
xs1 st vss vdd vdd sg13_hv_pmos w=0.5u l=40u                 ; weak pull-up, well under 1 uA
xs2 st nb vss vss sg13_hv_nmos w=2u l=1u                       ; strong enough to hold st near vss once nb is up
xs3 pb st vss vss sg13_hv_nmos w=0.3u l=4u                   ; pulls the mirror gate down from a dead state, gently to keep the ramp smooth

* speed legs switched at their gates, so no drain node is left floating
xg1 nbf fast nb vss sg13_hv_nmos w=1u l=0.45u                  ; gate switch, only passes a gate voltage
xg2 nbf fastb vss vss sg13_hv_nmos w=1u l=0.45u                ; holds the fast legs off in standard mode
xg3 pbf fastb pb vdd sg13_hv_pmos w=1u l=0.45u                 ; gate switch, only passes a gate voltage
xg4 pbf fast vdd vdd sg13_hv_pmos w=1u l=0.45u                 ; holds the fast legs off in standard mode

* sinks for ibp ports
* The booster references double in fast mode where the OTA's currents grow 2.5 times. The fold and top
* levels grow with the square root of the booster current, and at 2.5 times they left xcasn_o in triode at out 0.8 V.
xo1 ibp_ota nb vss vss sg13_hv_nmos w=8u l=2u ng=4           ; 2 units, 10 uA
xo2 ibp_ota nbf vss vss sg13_hv_nmos w=12u l=2u ng=6         ; 3 more units in fast mode
xo3 ibp_bst nb vss vss sg13_hv_nmos w=1.6u l=2u ng=2         ; 0.4 unit, 2 uA, two fingers to share the centroid
xo4 ibp_bst nbf vss vss sg13_hv_nmos w=1.6u l=2u ng=2        ; 0.4 unit more in fast mode
xo5 ibp_cmp nb vss vss sg13_hv_nmos w=4u l=2u ng=2           ; 1 unit
xo6 ibp_sh nb vss vss sg13_hv_nmos w=4u l=2u ng=2            ; 1 unit

* sources for ibn ports
xo7 ibn_ota pb vdd vdd sg13_hv_pmos w=16u l=2u ng=4          ; 2 units, 10 uA
xo8 ibn_ota pbf vdd vdd sg13_hv_pmos w=24u l=2u ng=6         ; 3 more units in fast mode
xo9 ibn_bst pb vdd vdd sg13_hv_pmos w=3.2u l=2u ng=2         ; 0.4 unit, two fingers to share the centroid
xo10 ibn_bst pbf vdd vdd sg13_hv_pmos w=3.2u l=2u ng=2       ; 0.4 unit more in fast mode

.ends
