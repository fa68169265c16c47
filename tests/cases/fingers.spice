* three fingers of one device, one drawn the other way round, a device of another width and a capacitor
.subckt pair D G S B
X0 D G S B sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=5u l=1u pre_layout=0
X1 S G D B sg13_lv_nmos ad=2p pd=8u as=1p ps=4u w=5u l=1u pre_layout=0
X2 D G S B sg13_lv_nmos ad=3p pd=12u as=3p ps=12u w=5u l=1u pre_layout=0
X3 D G S B sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X4 D B cap_cmim l=10u w=10u
Cw0 D G 1e-16
.ends pair
