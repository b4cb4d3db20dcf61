# Rows included by crossed_config.toml, one with both limits and one report.

[[spec]]
name   = "delayer_step"
figure = "delayer.step_ps"
min    = 0
max    = 16
unit   = "ps"

[[spec]]
name    = "serializer_cpu_report"
figure  = "serializer.cpu_s"
unit    = "s"
stretch = true
