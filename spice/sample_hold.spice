.subckt sample_hold vdd vss out vref vclamp clamp_r clampb_r track_r trackb_r hold_r holdb_r clamp_s clampb_s track_s trackb_s hold_s holdb_s read readb ibp col_r col_s

* series resistor
xrs out shared vss rppd w=1u l=30.2u b=9                                ; 80 kOhm, R_s C_h near 0.8 MHz as with 100 kOhm and 2 pF

* reset-level sample
xtrn_r shared track_r bottom_r vss sg13_hv_nmos w=4u l=0.45u ng=1     ; a few kOhm at 0.8 V to 2.25 V, small beside R_s
xtrp_r shared trackb_r bottom_r vdd sg13_hv_pmos w=4u l=0.45u ng=1    ; pairs with the nmos across the out range
xhdn_r vref hold_r bottom_r vss sg13_hv_nmos w=1u l=0.45u ng=1        ; only swings the bottom plate, minimum size
xhdp_r vref holdb_r bottom_r vdd sg13_hv_pmos w=1u l=0.45u ng=1       ; matches the nmos
xch_r top_r bottom_r cap_cmim w=40.8u l=40.8u                          ; 2.5 pF, kT/C for the 1200 e- stretch at ss 3.0 V 70 C
xcl_r vclamp clampb_r top_r vclamp sg13_hv_pmos w=4u l=0.45u ng=1     ; keeps R_s C_h dominant, injection about 1 mV

* signal sample
xtrn_s shared track_s bottom_s vss sg13_hv_nmos w=4u l=0.45u ng=1     ; as the reset side
xtrp_s shared trackb_s bottom_s vdd sg13_hv_pmos w=4u l=0.45u ng=1    ; as the reset side
xhdn_s vref hold_s bottom_s vss sg13_hv_nmos w=1u l=0.45u ng=1        ; as the reset side
xhdp_s vref holdb_s bottom_s vdd sg13_hv_pmos w=1u l=0.45u ng=1       ; as the reset side
xch_s top_s bottom_s cap_cmim w=40.8u l=40.8u                          ; as the reset side
xcl_s vclamp clampb_s top_s vclamp sg13_hv_pmos w=4u l=0.45u ng=1     ; same as the reset clamp so the injection cancels

* the clamp n-wells sit on vclamp, not vdd. With the gate at vdd and the hold node near 0 V,
* a well at vdd leaks about 30 pA at the fast corner and 70 C (17 uV/us of droop)

* current sources
xmref ibp ibp vdd vdd sg13_hv_pmos w=32u l=8u ng=4                     ; 5 uA, quarter of the output device
xmcs_r source_r ibp vdd vdd sg13_hv_pmos w=128u l=8u ng=16             ; 20 uA, saturated with 0.35 V at the slow corner, low flicker
xmcs_s source_s ibp vdd vdd sg13_hv_pmos w=128u l=8u ng=16             ; as the reset side

* followers, each in its own n-well
xmf_r vss top_r source_r source_r sg13_hv_pmos w=40u l=4u ng=8         ; vsg 0.95 V to 1.10 V over corners, long for flicker
xmf_s vss top_s source_s source_s sg13_hv_pmos w=40u l=4u ng=8         ; as the reset side

* row select
xsn_r source_r read select_r vss sg13_hv_nmos w=4u l=0.45u ng=1        ; carries the low columns
xsp_r source_r readb select_r vdd sg13_hv_pmos w=4u l=0.45u ng=1       ; carries the high columns
xsn_s source_s read select_s vss sg13_hv_nmos w=4u l=0.45u ng=1        ; as the reset side
xsp_s source_s readb select_s vdd sg13_hv_pmos w=4u l=0.45u ng=1       ; as the reset side

* column resistors narrow the noise bandwidth of the follower and its current source,
* whose noise is several times kT/C on the column. 15 kOhm still settles in 2 us at the slow corner
xrc_r select_r col_r vss rppd w=1u l=29u b=1                           ; 15 kOhm
xrc_s select_s col_s vss rppd w=1u l=29u b=1                           ; 15 kOhm

* wire loads, estimated
xw_shared shared vss cparasitic c=20f
xw_top_r top_r vss cparasitic c=10f
xw_top_s top_s vss cparasitic c=10f
xw_bottom_r bottom_r vss cparasitic c=15f
xw_bottom_s bottom_s vss cparasitic c=15f
xw_source_r source_r vss cparasitic c=15f
xw_source_s source_s vss cparasitic c=15f
.ends
