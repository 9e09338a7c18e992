# ======================================================================
# unknown_key.toml   a key the reader does not know
# ======================================================================
description = "x"
colour = "red"
[pins]
Y = {direction = "output", function = "1"}
