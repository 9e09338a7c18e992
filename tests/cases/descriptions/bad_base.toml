# bad_base.toml   case: a clocked signal of base 2
description = "x"
[pins]
A = {direction = "input", base = 2}
Y = {direction = "output", function = "!A"}
