* output stage with a Schottky clamp and a bare resistor, neither on the specification's list

.subckt stage_inv IN OUT VDD VSS
xp OUT IN VDD VDD sg13_lv_pmos w=2u l=0.13u
xn OUT IN VSS VSS sg13_lv_nmos
+ w=1u l=0.13u
.ends stage_inv

.subckt stage IN OUT VDD VSS
x1 IN OUT VDD VSS stage_inv
xclamp VSS OUT VSS schottky_nbl1 l=1u w=0.3u Nx=80 Ny=50
rbleed OUT VSS 10k
xdec VDD VSS cap_cmim w=10u l=10u $ a comment after the device
xres VDD mid VSS rppd w=0.5u l=5u b=0
xwire OUT VSS cparasitic c=10f
.ends stage
