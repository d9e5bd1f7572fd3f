* one nmos with 2 um fingers and one with 1 um on the same nets, a two-finger nmos of 2 um fingers turned round, and two alike but for m
.subckt unequal vss a b g
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X1 a g b vss sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.5u pre_layout=0
X2 b g a vss sg13_hv_nmos ad=2p pd=8u as=3p ps=10u w=4u l=0.5u ng=2 pre_layout=0
X3 a g vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u m=2 pre_layout=0
X4 a g vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
.ends unequal
