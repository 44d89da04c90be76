# ppa5g, the 5 GHz Wi-Fi driver: what `rocsa size` sizes against
# frequencies in Hz, resistances in ohm, voltages in V, lengths in um

set block ppa5g
set limits signoff/ppa5g.limits.toml
set characterisation characterisation/npn13g2.tsv

# band and ports
set centre 5.5e9
set band {5150e6 5895e6}
set stability {1e9 20e9}
set load 100
set source 100
set supply 2.5

# margins kept on the binding rows by the budget; OP1dB after extraction lies about 1 dB below
# the budget's at typical and fast_cold, so its margin is 1.5 dB
set margins {
    gain_db 1.0
    op1db_dbm 1.5
    oip3_dbm 1.0
    icc_ma 0.2
    vce_peak_v 0.2
    mos_vmax_v 0.2
    mu 0.1
}

# mismatch of the bias cell moves both halves together; sigma of the supply current as a
# fraction, for one replica unit, scaled by one over the root of the replica's unit count
set mismatch_sigma_unit 0.076
set mismatch_allowance_sigma 3

# nmos sinks: unit width, the lengths tried from the shortest, and the current error allowed to
# each sink against its diode in every case, the part from the drain voltages plus 3 sigma of
# mismatch (5 % of the drop across r2 is about 50 mV of vb2)
set nmos_width 5
set nmos_lengths {1 1.5 2 3 4 5}
set sink_ratio_error 0.05

# the drop element of the pmos leg into the nmos diode is sized at this fraction of the supply
set supply_high 1.05
set sink_drop_width 0.5

# least collector-emitter voltage of an npn13G2 in forward operation
set vce_saturation 0.2

# class AB peak over quiescent current that the cascode carries at its peak-fT density
set cascode_peak_ratio 2

# levers, in the order they are tried: {start last step}; input units go in fours, so that each
# common-centroid row holds whole ABBA groups of both halves. The layout puts about 20 ohm of
# wiring and head contacts in series with each unit's rsil, and with 2.0 ohm per half OIP3 with
# the slow models at -40 C fell short of 13 dBm after extraction, so the degeneration starts at
# 1.6 ohm. The input units start at the 20 of that layout, because from the count at the
# peak-fT density the search would stop at 16.
set input_units {20 28 4}
set degeneration_ohm {1.6 1.0 0.2}
set cascode_base_v {1.75 1.55 0.05}
set load_ohm {130 170 10}
set steps 40

# widths of the sized resistors and the coupling reactance allowed at the band's low edge
set degeneration_width 1
set load_width 10
set termination_width 10
set reference_width 0.5
set cascode_drop_width 0.5
set coupling_reactance 0.2
set coupling_unit 26

# parts that the budget does not size
set fixed {
    input_dummies 2
    cascode_dummies 2
    cascode_base_cap {w 20 l 20}
    supply_cap {w 20 l 20 units 4}
    core_small_units 2
    core_large_units 16
    core_mirror_units 4
    startup {kind rhigh w 0.5 l 115}
    mirror {w 10 l 1}
    level_shift_units 1
    replica_units 2
    replica_mirror_units 16
    replica_base {kind rppd w 0.5 l 1.2}
    replica_cap {w 30 l 30 units 4}
    replica_zero {kind rppd w 2 l 1.2}
    buffer_sink_units 2
    input_bias_cap {w 30 l 30 units 2}
    cascode_mirror_units 8
    cascode_sink_units 4
    cascode_bias_cap {w 10 l 10}
    sink_leg_units 2
    sink_diode_units 2
}
