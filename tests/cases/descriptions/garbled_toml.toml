# ======================================================================
# garbled_toml.toml   text that is no TOML
# ======================================================================
description = "x
[pins
