===========
Synthesiser
===========

``librampcell build`` turns a cell's schematic and description into its
layout and views. The schematic (cells/NAME.spice) is one ``.subckt`` of
sg13_lv_nmos and sg13_lv_pmos devices. The description (cells/NAME.toml)
gives each pin's direction, role (signal, clock, power or ground), clocked
base and, for an output, its function and three-state condition. The geometry
is written with ``klayout.db`` in integer nanometres.

1. Flow
=======

The build steps are listed in the following table. Every cell named is made
in memory first, and files are written only when all of them have succeeded.

=============  ===========================================================
Module         Step
=============  ===========================================================
kit.py         layer numbers from the kit's KLayout layer properties, rule
               values from the kit's PCell technology file
netlist.py     reads and checks the schematic
cell.py        reads the description and matches its pins to the ports
place.py       orders devices into columns, nMOS below and pMOS above,
               with shared diffusion between neighbouring columns
route.py       rails, wells, diffusion, gates, contacts, Metal1 straps, gate
               pads and Via1 drops to the power-clock rails
gds.py         GDS with pins, labels and the placement boundary
lef.py         cell abstracts and the RampSite site
verilog.py     behavioural model with three-state outputs
liberty.py     one library for each corner (tables come with the
               characteriser)
=============  ===========================================================

The router places gate contacts in a pin column left of the diffusion and
joins each diffusion net with one Metal1 strap. A cell whose nets need a
horizontal connection between columns is refused with an error, because the
channel router is not written yet. rc_tginv0_1 and rc_tap_1 need none.

2. Schematic rules
==================

The reader refuses, with the file and line, any device other than sg13_lv_nmos
and sg13_lv_pmos, an ``m=`` factor (repeat the instance instead), a parameter
other than w, l, ng, as, ad, ps and pd, a missing or non-positive size, a size
with no unit (a bare ``w=0.74`` is 0.74 m in SPICE), a body that is not a
port, and a net that is neither a port nor shared by two device terminals. The
last catches a misspelt net. Widths and lengths are written in u or n, as in
the kit's netlists. Net names are compared without case, as SPICE does, so y
and Y are one net. A port keeps the spelling of the ``.subckt`` line, which
the pins carry.

Before any geometry, the placer holds every width to its diffusion row, on the
kit's 5 nm grid. The limits follow from the template and the kit's rules, as
listed in the following table.

======  =========  =========  ===============================================
Row     Least      Greatest   Set by
======  =========  =========  ===============================================
nMOS    0.30 um    0.88 um    Cnt.a and Cnt.c; Gat.d below the lower gate pad
pMOS    0.30 um    1.19 um    Cnt.a and Cnt.c; NW.c above the n-well edge
======  =========  =========  ===============================================

rc_tginv0_1 drawn at both limits of both rows passed ``drc`` and ``lvs``, and
drawn 10 nm past the greatest widths it failed NW.c and Gat.d. These were
scratch copies of the project, checked with ``signoff run
signoff/rampcell.toml --only drc,lvs`` (the second with the width check
removed from the copy). A port that reaches no device is
legal and is drawn as a pin alone, which is what the planted fault that removes
the pMOS of rc_tginv0_1 leaves behind.

3. Rule values
==============

Rule values are read from the kit's PCell technology file at run time and are
never typed into the synthesiser. Only rules named in ``kit.USED_RULES`` may
be read, and the test ``test_used_rules_match_deck`` holds each of them equal
to the value in the rule table of the kit's KLayout DRC deck. A rule missing
from either table fails that test. A missing kit, an unknown kit name, and a
truncated or garbled table stop the build with the file named and nothing
written.

4. PDKMaster
============

The requirements name PDKMaster with c4m-flexcell and c4m-pdk-ihpsg13g2 as the
base of the synthesiser. The packages were installed in a virtual environment
and tried on this template. The scripts and their report are in
studies/pdkmaster/, and each finding below names the script that showed it.

The packages installed without trouble (PDKMaster 0.12.1, c4m-flexcell 0.4.7,
c4m-pdk-ihpsg13g2 0.1.3). Cells at the package's own height of 5.31 um passed
the kit's DRC deck (trial_default_inv.py). They do not serve this library for
the reasons in the following table.

.. list-table::
   :header-rows: 1
   :widths: 35 45 20

   * - Need of the template
     - What the packages do
     - Shown by
   * - Cells 5.04 um high
     - All 49 cells of the default set at 5.04 um drew 164 DRC violations in
       5 cells. At 4.62 um 34 violations, and 4 cells were not made at all.
       At 6.30 um 6 violations. Every height other than the package's own
       failed.
     - trial_heights.py
   * - Metal2 PC and PCB rails across the cell
     - The canvas has no argument for them, and an extra one is a TypeError.
       Metal2 is its horizontal routing layer.
     - trial_rails_netlist.py
   * - Supply nets VDD and VSS on rails centred on the cell edges
     - Every cell creates nets vdd and vss and ties the bodies to them. A
       renamed net is not found again. The rails are drawn inward from the
       edge.
     - trial_rails_netlist.py
   * - Device widths from the schematic
     - Widths are "min" or "max" of one library-wide value for each device
       type.
     - trial_rails_netlist.py
   * - A SPICE netlist as input
     - The packages export netlists but read none.
     - trial_rails_netlist.py
   * - rc_tginv0_1 written in the package's cell classes
     - The cell was made at 1.44 um by 5.04 um, with its A pin outside the
       boundary and 17 DRC violations. The rails had to be added afterwards
       through the deprecated layouter, without pin text.
     - trial_rails_netlist.py
   * - Rule values equal to the kit's
     - 120 of 125 labelled values agree. TV1.c is 0.01 um in the package and
       0.10 um in the kit, and Gat.a4 is 0.45 um against 0.40 um.
     - trial_rule_values.py
   * - A stable interface
     - The installed sources call the layout API "not finalized" and the
       circuit layouter "deprecated", and c4m-flexcell builds every cell
       through it.
     - trial_stability.py

Geometry therefore rests on ``klayout.db``. Abutment, LVS and routing of the
package's cells were not tried.
