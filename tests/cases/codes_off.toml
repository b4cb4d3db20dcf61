# Every height 0, so emphasis is off. Taps and offsets as in codes_tt.toml.

[pg1r]
tap_a = 0
tap_b = 3
height = 0

[pg2r]
offset = 3
tap_a = 0
tap_b = 2
height = 0

[pg1f]
tap_a = 0
tap_b = 2
height = 0

[pg2f]
offset = 3
tap_a = 1
tap_b = 2
height = 0
