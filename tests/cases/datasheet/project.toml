include = "limits.toml"

[[bench]]
name = "trim"
command = "python3 -m measure.trim_bench"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[spec]]
name = "sine_codes"
about = "Codes seen in a sine near Nyquist"
figure = "loop.codes"
min = 16
corners = ["ss_cold"]
reason = "a test row at one corner"
