# ======================================================================
# rail_on_signal.toml   a signal pin asking for a clock rail
# ======================================================================
description = "x"
[pins]
A = {direction = "input", base = 0, rail = "PC"}
Y = {direction = "output", function = "!A"}
