# Demo configuration for the datasheet tables

include = "tests/cases/datasheet_demo.limits.toml"

[[spec]]
name = "stray_pulses"
figure = "win.stray"
max = 0
about = "Stray pulses"
