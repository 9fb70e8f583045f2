* swapped, extracted by Magic
.subckt swapped A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.1p pd=1u as=0.3p ps=3u w=1u l=1u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.5p pd=5u as=0.2p ps=2u w=1u l=1u pre_layout=0
Cw0 A B 1.5e-15
.ends swapped
