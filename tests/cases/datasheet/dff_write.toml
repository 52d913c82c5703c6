# ----------------------------------------------------------------------------
# dff_write.toml    the flip-flop and its write bench, for the bench finder
# ----------------------------------------------------------------------------

[library]
cells = ["uvr_inv_x1", "uvr_dff_x1"]

[[bench]]
name = "dff_write"
deck = "benches/dff_write.sp"

[[spec]]
name   = "dff_write_master_held"
figure = "dff_write.master_droop_pct"
min    = 0.0
max    = 10.0
unit   = "%"

[[spec]]
name   = "dff_write_q_high"
figure = "dff_write.q_high_pct"
min    = 90.0
max    = 110.0
unit   = "%"

[[spec]]
name   = "dff_write_q_low"
figure = "dff_write.q_low_pct"
min    = -10.0
max    = 10.0
unit   = "%"
