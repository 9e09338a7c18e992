# ======================================================================
# rc_lowercase_1.toml   transmission gate with lower-case ports
# ======================================================================

description = "rc_tginv0_1 with every port and net of its schematic in lower case."

columns = [["XMN", "XMP"]]

[pins]
A   = {direction = "input",  base = 0}
A_N = {direction = "input",  base = 1}
PC  = {direction = "input",  role = "clock", rail = "PC"}
Y   = {direction = "output", base = 0, function = "PC", three_state = "A"}
VDD = {role = "power"}
VSS = {role = "ground"}
