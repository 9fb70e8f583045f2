* an instance line that names no model
.subckt broken A B
x1 w=1u l=0.13u
.ends broken
