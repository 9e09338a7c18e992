# ======================================================================
# rail_taken_twice.toml   two clock pins on one rail
# ======================================================================
description = "x"
[pins]
A   = {direction = "input", base = 0}
PC  = {direction = "input", role = "clock", rail = "PC"}
CLK = {direction = "input", role = "clock", rail = "PC"}
Y   = {direction = "output", function = "PC & !A"}
