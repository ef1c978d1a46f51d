* pair.spice  two-level schematic for the finger-merge tests
.subckt pair IN OUT BIAS VDD VSS
xload OUT BIAS VDD VDD sg13_hv_pmos w=7.5u l=1u ng=3   ; two units of three fingers
xload2 OUT BIAS VDD VDD sg13_hv_pmos w=7.5u l=1u ng=3
xstage IN OUT VSS stage
.ends pair

.subckt stage A Y VSS
xn Y A VSS VSS sg13_hv_nmos w=4u l=0.5u ng=2
.ends stage
