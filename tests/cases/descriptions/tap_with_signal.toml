# ======================================================================
# tap_with_signal.toml   a tap with a signal pin
# ======================================================================
kind = "tap"
description = "x"
[pins]
A = {direction = "input"}
VDD = {role = "power"}
