# test configuration of tests/test_datasheet.py: the benches
include = "tests/cases/datasheet_limits.toml"

[[bench]]
name = "fs"
deck = "benches/fs.sp"
