# ======================================================================
# case_dogleg.toml   crossed outputs that close a vertical constraint loop
# ======================================================================

# A layout case: no logic is judged, so each output's function names the
# output itself.
description = "Two columns whose drains cross between the rows."

[pins]
G1  = {direction = "input"}
G2  = {direction = "input"}
A   = {direction = "output", function = "A"}
B   = {direction = "output", function = "B"}
VDD = {role = "power"}
VSS = {role = "ground"}
