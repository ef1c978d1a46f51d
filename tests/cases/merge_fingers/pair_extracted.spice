* pair, extracted by Magic
.subckt pair IN OUT BIAS VDD VSS
X0 OUT BIAS VDD VDD sg13_hv_pmos ad=0.5p pd=3u as=1p ps=6u w=2.5u l=1u pre_layout=0
X1 VDD BIAS OUT VDD sg13_hv_pmos ad=1p pd=6u as=0.5p ps=3u w=2.5u l=1u pre_layout=0
X2 OUT BIAS VDD VDD sg13_hv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2.5u l=1u pre_layout=0
X3 VDD BIAS OUT VDD sg13_hv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2.5u l=1u pre_layout=0
X4 OUT BIAS VDD VDD sg13_hv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2.5u l=1u pre_layout=0
X5 VDD BIAS OUT VDD sg13_hv_pmos ad=0.5p pd=3u as=1p ps=6u w=2.5u l=1u pre_layout=0
X6 OUT IN VSS VSS sg13_hv_nmos ad=0.4p pd=2.4u as=0.8p ps=4.8u w=2u l=0.5u pre_layout=0
X7 VSS IN OUT VSS sg13_hv_nmos ad=0.8p pd=4.8u as=0.4p ps=2.4u w=2u l=0.5u pre_layout=0
X8 VDD VDD VDD VDD sg13_hv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=2.5u l=1u pre_layout=0
Cw0 OUT VSS 1.5f
Cw1 BIAS VSS 0.7f
.ends pair
