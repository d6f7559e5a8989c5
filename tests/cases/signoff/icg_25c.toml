# ICGx1 at tt_0p70v_25c from scenarios/icg_25c.toml, run outside CI for the kit median of the clock gate
kind = "models"
kit = "asap7"

[[corner]]
name = "tt_0p70v_25c"
process = "tt"
vdd = 0.7
temp = 25
lib = ["build/icg_25c/lib/tt_0p70v_25c/*.lib"]

[limits]
arc_error_pct = 5
arc_error_ps = 2
reference_plain_pct = 25

[library]
cells = ["ICGx1_ASAP7_75t_R"]
netlist = "build/icg_25c/netlists/{corner}/{cell}.sp"
