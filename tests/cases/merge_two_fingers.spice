* two_fingers, extracted by Magic
.subckt two_fingers VDD VSS IN OUT
X0 OUT IN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X1 VDD IN OUT VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X2 OUT IN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p
+ ps=4.68u w=2u l=0.5u pre_layout=0
X3 OUT VSS cap_cmim l=11.54u w=11.54u
X4 IN mid VSS rppd l=9.67u w=0.5u b=3 ps=0.18u
Cw0 IN OUT 2.4508e-16
Cw1 IN VSS 3.45473e-14
Cw2 OUT VDD 1.01e-18
Rfloat0 mid 0 1e15
.ends two_fingers
