# garbled_function.toml   case: a function that is no expression
description = "x"
[pins]
A = {direction = "input"}
Y = {direction = "output", function = "A + 1"}
