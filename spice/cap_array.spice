.subckt cap_array island out units vss

* feedback capacitor
xc0 island out cap_cmim w=23.8u l=23.8u                 ; one unit of the 32, about 0.85 pF

* gain units, each its own instance for its own mismatch draw
xc1 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
xc2 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
xc3 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
xc4 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
xc5 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
xc6 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
xc7 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
xc8 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
xc9 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
xc10 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
xc11 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
xc12 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
xc13 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
xc14 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
xc15 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
xc16 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
xc17 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
xc18 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
xc19 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
xc20 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
xc21 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
xc22 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
xc23 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
xc24 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
xc25 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
xc26 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
xc27 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
xc28 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
xc29 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
xc30 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
xc31 island units cap_cmim w=23.8u l=23.8u                 ; as xc0
.ends
