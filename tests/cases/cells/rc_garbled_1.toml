# ======================================================================
# rc_garbled_1.toml   a garbled device line
# ======================================================================
description = "The base-0 transmission gate whose nMOS line lacks its body net and its length."

[pins]
A   = {direction = "input",  base = 0}
A_N = {direction = "input",  base = 1}
PC  = {direction = "input",  role = "clock", rail = "PC"}
Y   = {direction = "output", function = "PC", three_state = "A"}
VDD = {role = "power"}
VSS = {role = "ground"}
