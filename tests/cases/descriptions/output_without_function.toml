# output_without_function.toml   case: an output with no function
description = "x"
[pins]
A = {direction = "input"}
Y = {direction = "output"}
