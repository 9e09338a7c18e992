# ======================================================================
# output_without_function.toml   an output with no function
# ======================================================================
description = "x"
[pins]
A = {direction = "input"}
Y = {direction = "output"}
