include = "tests/cases/crossings/limits.toml"

[[spec]]
name = "powerup_full_scale"
figure = "powerup.powerup_full_scale_ua"
min = 24.735
max = 26.265
unit = "uA"
