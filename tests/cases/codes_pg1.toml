# PG1r and PG1f as in codes_tt.toml, PG2 heights 0.

[pg1r]
tap_a = 0
tap_b = 3
height = 6

[pg2r]
offset = 3
tap_a = 0
tap_b = 2
height = 0

[pg1f]
tap_a = 0
tap_b = 2
height = 6

[pg2f]
offset = 3
tap_a = 1
tap_b = 2
height = 0
