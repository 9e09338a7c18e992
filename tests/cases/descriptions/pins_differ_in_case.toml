# ======================================================================
# pins_differ_in_case.toml   two pins that differ only in case
# ======================================================================
description = "x"
[pins]
A = {direction = "input", base = 0}
a = {direction = "input", base = 0}
Y = {direction = "output", function = "!A"}
