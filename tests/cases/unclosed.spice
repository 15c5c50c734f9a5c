* a subcircuit without its end
.subckt broken a b
xr a b b rppd w=1u l=1u
