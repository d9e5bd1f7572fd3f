.subckt comparator_preamp vdd vss ibp in vth az azb sel selb d1 d2 f1 f2

* bias
xmref ibp ibp vdd vdd sg13_hv_pmos w=2u l=2u ng=1         ; reference diode, 5 uA, long l for matching
xmpn nbias ibp vdd vdd sg13_hv_pmos w=1u l=2u ng=1        ; half the reference, 2.5 uA
xmnd nbias nbias vss vss sg13_hv_nmos w=1u l=2u ng=1      ; nmos reference for the tail
xmtail tail nbias vss vss sg13_hv_nmos w=4u l=2u ng=4     ; 4x, 10 uA tail

* input select
xsa1 a selb vth vss sg13_hv_nmos w=1u l=0.45u ng=1        ; vth to the input cap while sel is low
xsa2 a sel vth vdd sg13_hv_pmos w=1u l=0.4u ng=1           ; pmos half of the vth gate, as xsa1
xsb1 a sel in vss sg13_hv_nmos w=1u l=0.45u ng=1          ; in to the input cap while sel is high
xsb2 a selb in vdd sg13_hv_pmos w=1u l=0.4u ng=1           ; pmos half of the in gate, as xsb1

* offset storage
xcin inp a cap_cmim w=11.5u l=11.5u                       ; 200 fF, top plate on the floating side
xcref inn vth cap_cmim w=11.5u l=11.5u                    ; 200 fF, matches xcin

* input pair and loads
xm1 d1 inp tail vss sg13_hv_nmos w=8u l=1u ng=2           ; near weak inversion for gm
xm2 d2 inn tail vss sg13_hv_nmos w=8u l=1u ng=2            ; as xm1
xm3 d1 d1 vdd vdd sg13_hv_pmos w=1u l=3u ng=1             ; diode load, low gm/id for a gain near 7
xm4 d2 d2 vdd vdd sg13_hv_pmos w=1u l=3u ng=1              ; as xm3

* bleed sinks
* keep 0.5 uA in each load when the pair is fully steered, so the idle output
* settles at once instead of creeping toward vdd and pulling the stored input
xmb1 d1 nbias vss vss sg13_hv_nmos w=0.4u l=4u ng=1       ; 0.2x the nmos reference
xmb2 d2 nbias vss vss sg13_hv_nmos w=0.4u l=4u ng=1        ; as xmb1

* auto-zero switches
* nmos only, because a pmos here leaks from the high output into the low input
xsn1 f1 az inp vss sg13_hv_nmos w=1u l=0.45u ng=1         ; short l keeps the switch pole well above the loop crossover
xsn2 f2 az inn vss sg13_hv_nmos w=1u l=0.45u ng=1          ; as xsn1
.ends
