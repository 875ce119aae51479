include = "signoff/hall_fe.toml"
name = "hall_fe_startup_mismatch"

[[spec]]
name = "startup_mismatch"
about = "start-up with mismatch: from the supply ramp's end to a settled output, every sample"
figure = "startup.settle_us"
max = 25.0
unit = "us"
samples = 10
corners = ["ss_cold", "ff_cold"]
