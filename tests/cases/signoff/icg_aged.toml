# ICGx1 at tt_0p70v_125c_1e8s from scenarios/icg_aged.toml, with the SE and pulse-width tables that CI
# leaves to the main job; run outside CI
kind = "models"
kit = "asap7"

[[corner]]
name = "tt_0p70v_125c_1e8s"
process = "tt"
vdd = 0.7
temp = 125
unlike_kit = "aged corner: threshold shifts from the assumed, uncalibrated BTI drift model at 1e8 s and 125 C; the kit ships no aged or 125 C tables"
lib = ["build/icg_aged/lib/tt_0p70v_125c_1e8s/*.lib"]

[limits]
arc_error_pct = 5
arc_error_ps = 2
reference_plain_pct = 25

[library]
cells = ["ICGx1_ASAP7_75t_R"]
netlist = "build/icg_aged/netlists/{corner}/{cell}.sp"
