# ======================================================================
# bad_base.toml   a clocked signal of base 2
# ======================================================================
description = "x"
[pins]
A = {direction = "input", base = 2}
Y = {direction = "output", function = "!A"}
