# ======================================================================
# no_description.toml   the description is missing
# ======================================================================
[pins]
Y = {direction = "output", function = "1"}
