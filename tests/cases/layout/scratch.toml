# ======================================================================
# scratch.toml   signoff configuration of the layout cases
# ======================================================================

# Layout and LVS of the router's cases, never the library's own
# configuration.  make cases builds them into build/cases first.
kind = "cells"
kit  = "ihp-sg13g2"

[library]
cells     = ["rc_tap_1", "case_dff16", "case_dff24", "case_dff26", "case_dogleg", "case_alone", "case_gate_vss", "case_pcb_source", "case_stage90"]
layout    = "build/cases/gds/{cell}.gds"
schematic = "tests/cases/layout/{cell}.spice"
lef       = ["build/cases/lef/{cell}.lef", "build/cases/lef/rampsite.lef"]
tap       = "rc_tap_1"

[[cell]]
name      = "rc_tap_1"
layout    = "build/gds/rc_tap_1.gds"
schematic = "cells/rc_tap_1.spice"
lef       = ["build/lef/rc_tap_1.lef", "build/lef/rampsite.lef"]
