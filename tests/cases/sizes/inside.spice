* every size on or just inside 0.1 um and 1 mm, in several spellings
.subckt sizes a b gnd
Xm1 a b gnd gnd sg13_lv_nmos w=0.1u l=1m ng=1 m=1
Xm2 a b gnd gnd sg13_lv_pmos w=1000u l=100n ng=1 m=1
Xm3 a b gnd gnd sg13_lv_nmos w=0.1001u l=999.9u ng=1 m=1
Xr1 a b gnd rsil w=1e-7 l=0.001 m=1 b=0
Xr2 a b gnd rppd w=1M l=0.1U m=1 b=0
Xr3 a b gnd rhigh w=999.9u l=100.1n m=1 b=0
Xc1 a gnd cap_cmim w=0.1u l=1m m=1
Xc2 a gnd cap_cmim w=1000.0u l=100n m=1
Xc3 a gnd cap_cmim w=0.1001u l=999.9u m=1
Xq1 a b gnd gnd npn13G2 Nx=1
.ends
