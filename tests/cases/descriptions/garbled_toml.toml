# garbled_toml.toml   case: text that is no TOML
description = "x
[pins
