# ======================================================================
# case_alone.toml   a pMOS with no nMOS on its gate net
# ======================================================================

description = "An inverter with a second pull-up whose slot has no nMOS."

[pins]
A   = {direction = "input"}
B   = {direction = "input"}
Y   = {direction = "output", function = "!A | !B"}
VDD = {role = "power"}
VSS = {role = "ground"}
