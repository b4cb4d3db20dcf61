# Configuration case for crossed.py: one row here, two in the included file.

include = "tests/cases/crossed_config_rows.toml"

[[spec]]
name   = "delayer_span"
figure = "delayer.span_ps"
min    = 12
unit   = "ps"
