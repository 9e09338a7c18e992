# ======================================================================
# case_stage90.toml   2N-2N2P stage on a phase with no rail
# ======================================================================

# A layout case: no logic is judged, so each output's function names the
# output itself.
description = "One 2N-2N2P stage supplied by PC90, a clock pin with no rail."

[pins]
D    = {direction = "input", base = 0}
D_N  = {direction = "input", base = 0}
PC90 = {direction = "input", role = "clock"}
Q    = {direction = "output", function = "Q"}
Q_N  = {direction = "output", function = "Q_N"}
VDD  = {role = "power"}
VSS  = {role = "ground"}
