include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "offset"
figure = "amp.offset_mv"
max = 5
unit = "mV"
about = "input offset"

[[spec]]
name = "noise"
figure = "amp.noise_uv"
max = 10
stretch = true
about = "input noise"
