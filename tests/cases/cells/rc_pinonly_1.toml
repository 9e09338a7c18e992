# ======================================================================
# rc_pinonly_1.toml   port A reaches no device
# ======================================================================
description = "The base-0 transmission gate without its pMOS, as the fault leaves it."

[pins]
A   = {direction = "input",  base = 0}
A_N = {direction = "input",  base = 1}
PC  = {direction = "input",  role = "clock", rail = "PC"}
Y   = {direction = "output", function = "PC", three_state = "A"}
VDD = {role = "power"}
VSS = {role = "ground"}
