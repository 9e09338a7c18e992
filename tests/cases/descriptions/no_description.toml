# no_description.toml   case: the description is missing
[pins]
Y = {direction = "output", function = "1"}
