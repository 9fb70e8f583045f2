* zero_area, extracted by Magic
.subckt zero_area VDD
X0 VDD VDD VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=4u pre_layout=0
X1 VDD VDD VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=4u pre_layout=0
.ends zero_area
