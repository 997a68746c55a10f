include = "tests/cases/mismatch/small_limits.toml"
name = "small"

[library]
cells = ["ivls_lh_1"]

[spice]
init = ["set num_threads=1"]

[[bench]]
name = "switching"
deck = "benches/ivls_lh_1_switching.sp"
may_fail = ["trise", "tfall"]

[[bench]]
name = "margin"
deck = "benches/ivls_lh_1_margin.sp"
may_fail = ["trise", "tfall"]
