# ======================================================================
# case_dense.toml   more crossing nets than trunk tracks
# ======================================================================

# A layout case: no logic is judged, so each output's function names the
# output itself.
description = "Twelve nMOS on twelve nets that cross each other."

[pins]
Y   = {direction = "output", function = "Y"}
VDD = {role = "power"}
VSS = {role = "ground"}
