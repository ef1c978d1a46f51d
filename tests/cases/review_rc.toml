# Small configuration for tests/test_review_rc.py
kind = "analog"
kit  = "ihp-sg13g2"

[library]
cells       = ["sense_core"]
layout      = "build/layout/sense_core.gds"
schematic   = "spice/{cell}.spice"
parasitics  = "c"

[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ff_cold"

[[corner]]
name = "ff_hot"

[[spec]]
name   = "sense_gain_error"
figure = "core_dc.gain_error_pct"
min    = -3
max    = 3
unit   = "%"

[[spec]]
name   = "quiescent"
figure = "quiescent.iq_ua"
max    = 180
unit   = "uA"
