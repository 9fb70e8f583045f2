* a top level with one parameterised block and a decoupling capacitor

.subckt area_inv IN OUT VDD VSS wn=1u wp=2u ngn=1
xp OUT IN VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
xn OUT IN VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn}
.ends area_inv

.subckt area_chain IN OUT VDD VSS
x1 IN mid VDD VSS area_inv
x2 mid OUT VDD VSS area_inv wn=4u wp=8u ngn=2
xr OUT VSS VSS rppd w=1u l=10u b=0
xw OUT VSS cparasitic c=5f
.ends area_chain

.subckt dabtrim IN OUT VDD VSS
xchain IN OUT VDD VSS area_chain
xdec VDD VSS cap_cmim w=10u l=10u
.ends dabtrim
