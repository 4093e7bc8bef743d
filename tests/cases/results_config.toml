include = "tests/cases/results_limits.toml"

[[spec]]
name = "decoder_delay"
figure = "decoder.delay_max_ns"
unit = "ns"
stretch = true
