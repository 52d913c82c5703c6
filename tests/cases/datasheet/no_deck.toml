# ----------------------------------------------------------------------------
# no_deck.toml    a bench with neither deck nor command
# ----------------------------------------------------------------------------

[library]
cells = ["uvr_inv_x1"]

[[bench]]
name = "inverter"
