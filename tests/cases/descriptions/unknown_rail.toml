# ======================================================================
# unknown_rail.toml   a clock pin asking for a rail the template lacks
# ======================================================================
description = "x"
[pins]
A    = {direction = "input", base = 0}
PC45 = {direction = "input", role = "clock", rail = "PC45"}
Y    = {direction = "output", function = "PC45 & !A"}
