# ======================================================================
# case_gate_vss.toml   an nMOS gate tied to VSS
# ======================================================================

description = "An inverter with an nMOS held off by its gate on VSS."

[pins]
A   = {direction = "input"}
Y   = {direction = "output", function = "!A"}
VDD = {role = "power"}
VSS = {role = "ground"}
