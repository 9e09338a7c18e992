# ======================================================================
# rc_badport_1.toml   the description lacks port A_N
# ======================================================================
description = "A description whose pins leave out a port of the schematic."

[pins]
A   = {direction = "input"}
PC  = {direction = "input",  role = "clock", rail = "PC"}
Y   = {direction = "output", function = "PC", three_state = "A"}
VDD = {role = "power"}
VSS = {role = "ground"}
