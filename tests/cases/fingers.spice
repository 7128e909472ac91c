* three fingers of one pmos, the middle one with drain and source exchanged, a dummy and a capacitor
.subckt pair vdd out gate
X1 out gate vdd vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=8u w=2u l=0.5u pre_layout=0
X2 vdd gate out vdd sg13_hv_pmos ad=2p pd=8u as=1p ps=4u
+ w=2u l=0.5u pre_layout=0
X3 out gate vdd vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=8u w=2u l=0.5u pre_layout=0
X4 vdd vdd vdd vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X5 out gate vdd vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=8u w=2u l=1u pre_layout=0
C1 out vdd 1.5f
.ends pair
