# ======================================================================
# unknown_pin_in_function.toml   a function that names no pin
# ======================================================================
description = "x"
[pins]
A = {direction = "input"}
Y = {direction = "output", function = "!B"}
