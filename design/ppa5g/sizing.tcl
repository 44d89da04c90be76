# ppa5g and ppa_bias, written by rocsa size specs/ppa5g.tcl; rerun it rather than editing this file
# lengths and widths in um, counts in unit devices (npn13G2 at Nx = 1, or one MOS of the given size)

# driver
set input_units 20
set cascode_units 6
set input_dummies 2
set cascode_dummies 2
set degeneration {kind rsil w 1 l 3.35}
set termination {kind rppd w 10 l 1.69}
set load {kind rppd w 10 l 4.74}
set coupling_cap {w 26 l 26 units 4}
set cascode_base_cap {w 20 l 20}
set supply_cap {w 20 l 20 units 4}

# delta-VBE reference
set core_small_units 2
set core_large_units 16
set core_mirror_units 4
set reference {kind rsil w 0.5 l 174.36}
set startup {kind rhigh w 0.5 l 115}
set mirror {w 10 l 1}
set level_shift_units 1

# input bias replica
set replica_units 2
set replica_mirror_units 16
set replica_base {kind rppd w 0.5 l 1.2}
set replica_cap {w 30 l 30 units 4}
set replica_zero {kind rppd w 2 l 1.2}
set buffer_sink_units 2
set input_bias_cap {w 30 l 30 units 2}

# cascode base regulator
set cascode_mirror_units 8
set cascode_sink_units 4
set cascode_drop {kind rppd w 0.5 l 9.81}
set cascode_bias_cap {w 10 l 10}

# nmos sink mirror
set sink_leg_units 2
set sink_drop {kind rppd w 0.5 l 0.5}
set sink_diode_units 2
set nmos {w 5 l 4}
