# ======================================================================
# bad_direction.toml   a direction that is no LEF direction
# ======================================================================
description = "x"
[pins]
Y = {direction = "sideways", function = "1"}
