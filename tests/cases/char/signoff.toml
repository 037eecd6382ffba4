# A small sign-off configuration for the characteriser's tests
include = "signoff/oxtrel.limits.toml"

[library]
cells = ["INV_X1", "FILL1"]

[[corner]]
name = "typ"
lib = ["lib/oxtrel_typ_3p30V_25C.lib"]

[[corner]]
name = "slow"
lib = ["lib/oxtrel_slow_3p00V_125C.lib"]
