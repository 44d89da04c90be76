# Starting sizing of ppa5g and ppa_bias, chosen by hand from the plan's budget and its review.
# `rocsa size` will replace this file with one it writes from the characterisation table.
# Lengths and widths in micrometres, counts in unit npn13G2 devices (Nx = 1).

# driver, per half
set input_units 14
set cascode_units 8
set input_dummies 2
set cascode_dummies 2
set degeneration {kind rsil w 6 l 0.5}
set termination {kind rppd w 10 l 1.65}
set load {kind rppd w 10 l 5.2}
set coupling_cap {w 52 l 52}
set cascode_base_cap {w 20 l 20}
set supply_cap {w 40 l 40}

# delta-VBE reference, I0 = VT ln(core_ratio) / R1
set core_small_units 2
set core_large_units 16
set reference {kind rsil w 0.5 l 77}
set startup {kind rhigh w 0.5 l 115}
set mirror {w 10 l 1}
set level_shift_units 1

# input bias: replica of one input unit, run at replica_units times the unit current
set replica_units 2
set replica_mirror_units 20
set replica_degeneration {kind rsil w 0.86 l 0.5}
set replica_base {kind rppd w 0.5 l 1.2}
set replica_cap {w 10 l 10}
set buffer_sink_units 2
set input_bias_cap {w 20 l 20}

# cascode base: shunt regulator at VBE + I R2
set cascode_mirror_units 7
set cascode_sink_units 6
set cascode_drop {kind rppd w 0.5 l 7.5}
set cascode_bias_cap {w 10 l 10}
