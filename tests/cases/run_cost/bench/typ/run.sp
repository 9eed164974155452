* a two-stage cell and a buffer, as signoff writes a run
.include cells.spice
.param vdd=1.2
x1 a b vdd 0 pair
x2 b c vdd 0 pair
xb c d vdd 0 buf
xr d 0 rppd w=1u l=2u
.end
