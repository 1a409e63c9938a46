include = "tests/cases/datasheet_run/limits.toml"

[[cell]]
name = "rx_core"

[[spec]]
name = "summing_high_level"
about = "higher summing node at 0.1 V common mode"
figure = "levels.summing_high_v"
max = 0.8
unit = "V"
