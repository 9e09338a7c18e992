# ======================================================================
# case_dff26.toml   26-device four-phase flip-flop layout case
# ======================================================================

# A layout case: no logic is judged, so each output's function names the
# output itself.
description = "Four 2N-2N2P stages on PC90, PCB, PC270 and PC, the last one clamped by PCB."

[pins]
D     = {direction = "input", base = 0}
D_N   = {direction = "input", base = 0}
PC    = {direction = "input", role = "clock", rail = "PC"}
PC90  = {direction = "input", role = "clock"}
PCB   = {direction = "input", role = "clock", rail = "PCB"}
PC270 = {direction = "input", role = "clock"}
Q     = {direction = "output", function = "Q"}
Q_N   = {direction = "output", function = "Q_N"}
VDD   = {role = "power"}
VSS   = {role = "ground"}
