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
base of the synthesiser. The packages (PDKMaster 0.12.1, c4m-flexcell 0.4.7,
c4m-pdk-ihpsg13g2 0.1.3) were installed in a virtual environment outside the
project and tried on this template. The scripts and their report are in
studies/pdkmaster/, and each finding below names the script that showed it.
Abutment, LVS and routing of the package's cells were not tried.

4.1 Decisive reasons
--------------------

Three needs of the library are outside what the packages do, as listed in the
following table. Each one would mean rewriting the cell classes, so geometry
rests on ``klayout.db``.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Need of the library
     - What the packages do
     - Shown by
   * - Supply pins VDD and VSS, and bodies on them
     - Every cell creates nets vdd and vss and ties the bodies to them. A
       net renamed to VDD is still found only as vdd.
     - trial_rails_netlist.py
   * - A SPICE netlist as input
     - The packages write netlists but read none, so each cell would be
       written again in the package's cell classes.
     - trial_rails_netlist.py
   * - Device widths from the schematic
     - A width is "min" or "max" of one library-wide value for each device
       type, and a number such as "1.12" is refused with a ValueError.
     - trial_rails_netlist.py

4.2 Findings that could be worked round
---------------------------------------

The other findings of the trial would not have ruled the packages out on
their own. They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Finding
     - What the trial showed
     - Shown by
   * - Cell height
     - At the package's own 5.31 um both cells tried were DRC clean. At
       5.04 um, 44 of the 49 default cells were DRC clean, and the 164
       violations lay in 5 cells (dff_x1, dffnr_x1, xor2_x0, nexor2_x0 and
       the fill cell).
     - trial_default_inv.py, trial_heights.py
   * - Metal2 PC and PCB rails
     - The canvas takes no argument for them, but rails and their Via1 drops
       were added after generation with add_wire. The two Metal2 rails then
       carried no pin text.
     - trial_rails_netlist.py
   * - Rule values
     - 120 of 125 labelled values equal the kit's. The two that differ, the
       Metal5 enclosure of TopVia1 (TV1.c) and the length of the 3.3 V pMOS
       (Gat.a4), belong to layers and devices that no cell of this library
       uses.
     - trial_rule_values.py
   * - rc_tginv0_1 in the package's cell classes
     - Made at 1.44 um by 5.04 um, with its A pin outside the boundary and
       17 DRC violations (M1.b, Cnt.f, Cnt.b, Cnt.g1, Cnt.g2, LU.a).
     - trial_rails_netlist.py
   * - A stable interface
     - The installed sources call the layout interface unfinished and the
       circuit layouter deprecated, and c4m-flexcell builds every cell
       through that layouter.
     - trial_stability.py
