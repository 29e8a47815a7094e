# ----------------------------------------------------------------------------
# sequences.toml    start-up and reset sequence cases, outside CI
# ----------------------------------------------------------------------------

include = "signoff/oletagsupply.toml"

[[bench]]
name = "ldo_sequence"
deck = "tests/cases/ldo_sequence.sp"
