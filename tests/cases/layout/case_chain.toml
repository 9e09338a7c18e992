# ======================================================================
# case_chain.toml   seven trunks, each above the one before
# ======================================================================

# A layout case: no logic is judged, so each output's function names the
# output itself.
description = "Fourteen devices whose vertical constraints chain seven trunks."

# The order is fixed, so that every contact column joins one net in the
# nMOS row to the next in the pMOS row.
columns = [["XN0", "XP0"], ["XN1", "XP1"], ["XN2", "XP2"], ["XN3", "XP3"], ["XN4", "XP4"], ["XN5", "XP5"], ["XN6", "XP6"]]

[pins]
A   = {direction = "input"}
Y   = {direction = "output", function = "Y"}
VDD = {role = "power"}
VSS = {role = "ground"}
