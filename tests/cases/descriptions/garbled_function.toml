# ======================================================================
# garbled_function.toml   a function that is no expression
# ======================================================================
description = "x"
[pins]
A = {direction = "input"}
Y = {direction = "output", function = "A + 1"}
