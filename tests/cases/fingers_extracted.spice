* three fingers of one nmos in both orientations, a lone pmos, a dummy and a capacitor
.subckt pair vdd vss a b g
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.5u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=3p pd=12u as=1p ps=4u w=2u l=0.5u pre_layout=0
X2 a g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X3 a g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X4 a g vdd vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=0.5u pre_layout=0
X5 vss vss vss vss sg13_hv_nmos ad=0.5p pd=2u as=0.5p ps=2u w=1u l=0.5u pre_layout=0
X6 a vss cap_cmim l=5u w=5u
C0 a g 1.5e-15
.ends pair
