# ======================================================================
# case_pcb_source.toml   a pMOS whose source is PCB
# ======================================================================

description = "An inverter whose pull-up is supplied by PCB."

[pins]
A   = {direction = "input"}
PCB = {direction = "input", role = "clock", rail = "PCB"}
Y   = {direction = "output", function = "!A"}
VDD = {role = "power"}
VSS = {role = "ground"}
