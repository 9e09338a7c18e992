# ======================================================================
# case_dff16.toml   16-device flip-flop layout case
# ======================================================================

# A layout case: no logic is judged, so each output's function names the
# output itself.
description = "Two 2N-2N2P stages with clamps, master on PCB and slave on PC."

[pins]
D   = {direction = "input", base = 0}
D_N = {direction = "input", base = 0}
PC  = {direction = "input", role = "clock", rail = "PC"}
PCB = {direction = "input", role = "clock", rail = "PCB"}
Q   = {direction = "output", function = "Q"}
Q_N = {direction = "output", function = "Q_N"}
VDD = {role = "power"}
VSS = {role = "ground"}
