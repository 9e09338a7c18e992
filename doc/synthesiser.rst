===========
Synthesiser
===========

``librampcell build`` turns a cell's schematic and description into its
layout and views. The schematic (cells/NAME.spice) is one ``.subckt`` of
sg13_lv_nmos and sg13_lv_pmos devices. The description (cells/NAME.toml)
gives each pin's direction, role (signal, clock, power or ground), clocked
base and, for an output, its function and three-state condition. A clock pin
names the template rail that it takes (``rail = "PC"`` or ``"PCB"``). A clock
pin with no rail, such as the flip-flops' PC90 and PC270, is drawn like a
signal pin, with a Metal1 pin and a Metal2 landing, and keeps ``USE CLOCK`` in
LEF. A rail that the template lacks, a rail on a pin that is no clock and two
pins on one rail stop the build. The geometry is written with ``klayout.db``
in integer nanometres.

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
place.py       pairs each nMOS with a pMOS on its gate net and orders the
               pairs into Euler chains, nMOS below and pMOS above
route.py       Metal2 trunks by the left-edge rule, Metal1 verticals, gate
               pads, Via1 drops to the rails, pin landings and the closing
               up of columns
draw.py        rails, well, diffusion, gates, contacts, Metal1, vias and
               Metal2 of a routed cell, and the check of every contact
tap.py         the n-well and substrate tie cell
gds.py         GDS with pins, labels and the placement boundary
lef.py         cell abstracts and the RampSite site
verilog.py     behavioural model with three-state outputs
liberty.py     one library for each corner (tables come with the
               characteriser)
=============  ===========================================================

A shape that comes out empty, or whose box is not four whole nanometres, stops
the build with an error that names the cell and the shape's layer, box and
net. Two Metal1 shapes whose Via1 landings are compared without a landing
height stop it in the same way, and are named by their nets and the x of their
columns.


2. Schematic rules
==================

The reader refuses, with the file and line, any device other than sg13_lv_nmos
and sg13_lv_pmos, an ``m=`` factor (repeat the instance instead), a parameter
other than w, l, ng, as, ad, ps and pd, a missing or non-positive size, a size
with no unit (a bare ``w=0.74`` is 0.74 m in SPICE), a body that is not a
port, and a net that is neither a port nor shared by two device terminals. The
last catches a misspelt net. Widths and lengths are written in u or n, as in
the kit's netlists. Net and device names are compared without case, as SPICE
does, so y and Y are one net. The description's pins are matched to the ports
without case as well, and every view takes the description's spelling, so a
schematic written in lower case (tests/cases/cells/rc_lowercase_1) gives the
same layout as rc_tginv0_1. In a scratch run of ``signoff run --only
drc,lvs,lef`` on that cell, LVS accepted the upper-case labels against the
lower-case schematic. Two pins that differ only in case are refused.

Before any geometry, the placer holds every width to its diffusion row, on the
kit's 5 nm grid. The limits follow from the template and the kit's rules, as
listed in the following table.

======  =========  =========  ===============================================
Row     Least      Greatest   Set by
======  =========  =========  ===============================================
nMOS    0.15 um    0.88 um    Act.a; Gat.d below the lower gate pad
pMOS    0.15 um    1.19 um    Act.a; NW.c above the n-well edge
======  =========  =========  ===============================================

A device narrower than the 0.30 um that holds one contact (Cnt.a and Cnt.c)
is drawn as a dogbone, with a 0.30 um square of diffusion at each contact
and its gate Cnt.c plus Gat.d from the square, as the kit's PCells draw it.
rc_tginv0_1 drawn at both greatest widths passed ``drc`` and ``lvs``, and
drawn 10 nm past them it failed NW.c and Gat.d. These were scratch copies of
the project, checked with ``signoff run signoff/rampcell.toml --only
drc,lvs`` (the second with the width check removed from the copy), before
the channel router. The dogbone was checked on the flip-flop layout case of
section 3, whose input nMOS are 0.15 um wide. A port that reaches no device is
legal and is drawn as a pin alone, which is what the planted fault that removes
the pMOS of rc_tginv0_1 leaves behind.

3. Placement and routing
========================

Every nMOS is paired with the first free pMOS on its gate net, and a device
with no partner gets a slot of its own with the other row empty. The placer
searches the orders and orientations of the slots for Euler chains, in which
neighbouring devices share a diffusion contact in both rows, and a diffusion
break costs a second contact column. The search stops after 200,000 steps
and keeps the 24 best orders, ranked by breaks, then by the most nets that
cross one column, then by their summed spans. A description can fix the
order with ``columns``, and rc_tginv0_1 does so to put its two gates, which
have different gate nets, in one column. The router tries the orders in turn
and keeps the first that routes.

Contact and gate columns alternate at 0.42 um or wider, so that every column
can carry a Metal1 vertical with a Via1 landing of 0.29 um by 0.21 um. The
router then closes neighbouring columns up to what their Metal1, their vias,
the gate-to-contact rules and Act.b allow, down to 0.34 um, and keeps the
closer spacing only when the cell saves a site and every trunk and pin
landing still fits. p-diffusion stays pSD.c inside the cell edge, because the
tap has no pSD in that row.

The numbers of the routing channel are given in the following table.

================================  =====================================
Item                              Value
================================  =====================================
Metal2 trunk tracks               6, at y = 1.47 um to 3.57 um, 0.42 um apart
Trunk width                       Mn.a (0.20 um), ends Via1 plus 0.05 um past the last via
Gate pads                         y = 1.60 um to 2.61 um, nMOS gate below pMOS gate
Pin landing                       0.66 um by 0.22 um on a free track, 0.21 um from other Metal2
================================  =====================================

A net that meets more than one column gets a trunk. Trunks are assigned from
the lowest track up by the left-edge rule. A net takes a track only when
every net that must lie below it already has a lower track, which is the
vertical-constraint graph (in a column, the net from the pMOS row lies above
the net from the nMOS row, and in a column with two gate nets the pMOS gate's
trunk lies above the nMOS gate's). A loop in that graph is broken by a
dogleg: one net of the loop is split at a jog column inserted between the two
columns that close the loop, and its two halves take trunks of their own,
joined by a Metal1 vertical and two Via1 in the jog column.

A net that finds no track in any of the orders tried stops the build, and the
error is that of the first order. It names the densest column, its x and the
trunks that reach or cross it. When they outnumber the 6 tracks, the error
points to ``columns`` in the description, a list of [nMOS, pMOS] device-name
pairs that fixes the order. Otherwise density is not the cause, and the error
names the net and counts the tracks refused to it by the vertical constraints,
by Metal1 of other nets in its columns and by trunks too close.

A supply or phase terminal in the row next to its rail reaches the rail
directly, VSS and PCB from the nMOS row and VDD and PC from the pMOS row, by
Metal1 or a Via1 drop. A far-row terminal goes straight across the column
where nothing else lies in the way. Otherwise a phase terminal gets a trunk
on the track next to its rail (PCB on the lowest, PC on the highest), joined
to the rail by a Metal2 strap, which is how the pMOS sources of a flip-flop
master reach PCB. Gate terminals on a supply or phase net run on Metal1 to
the rail.

Every signal pin is the Metal1 of its net, and the router reserves a free
Metal2 landing on one track where the pin's Metal1 crosses it, so that a
block router can drop a Via2 and a Via1 there. The landing is left empty and
is not an obstruction, while every trunk and strap is one in LEF. The pin's
Metal1 then grows across the pin band as far as its column allows, and every
other piece of Metal1 grows to at least M1.d (0.09 um2).

3.1 Layout cases
----------------

Each case in tests/cases/layout/ is built in tests/test_layout.py, which
checks its pin landings, its trunks and the feature that it exercises. The
same tests hold the width of every case and library cell to a table of site
counts, and a cell that grows or shrinks by a site fails them. The cases are
listed in the following table.

=================  ======================================  ==========  ==========
Case               Exercises                               Width       Area
=================  ======================================  ==========  ==========
case_dff16         two 2N-2N2P stages with clamps, the     11.04 um    55.64 um2
                   master's pMOS sources on PCB
case_dff24         four 2N-2N2P stages on PC90, PCB,       13.92 um    70.16 um2
                   PC270 and PC, without clamps
case_dff26         case_dff24 with two clamps on the       15.84 um    79.83 um2
                   last stage, gated by PCB
case_dogleg        drains that cross between the rows      2.88 um     14.52 um2
                   in every order without a break
case_alone         a pMOS with no nMOS on its gate net     2.40 um     12.10 um2
case_gate_vss      an nMOS gate tied to VSS                2.40 um     12.10 um2
case_pcb_source    a pMOS whose source is PCB              1.92 um     9.68 um2
case_stage90       a 2N-2N2P stage on PC90, a clock pin    3.84 um     19.35 um2
                   with no rail
case_dense         16 nMOS on 10 nets that cross           none        none
case_chain         7 trunks, each above the one before,    none        none
                   with at most 2 across any column
=================  ======================================  ==========  ==========

The four-phase flip-flops case_dff24 and case_dff26 are the schematics of
studies/flop/cells/rc_dff_4p.spice and rc_dff_1.spice under the case names.
case_dff24 is as wide as sg13g2_dfrbp_1 (13.92 um by 3.78 um, 52.62 um2 in
the kit LEF) and case_dff26 is 1.92 um wider, but the 5.04 um row makes
their areas 1.33 and 1.52 times that of sg13g2_dfrbp_1. Their widths and
areas are the LEF SIZE of a build of all eight buildable cases into
build/cases/, and ``signoff run tests/cases/layout/scratch.toml --only
drc,lvs -j 1`` on that build passed drc for all 9 cells and lvs for all 18
items, both four-phase flip-flops included.

case_dense stops the build because its densest column, at x = 4.125 um,
holds 8 trunks, and net N3 finds no track. case_chain stops it with net N7,
which the vertical constraints keep off 5 tracks and the trunk of N6 off the
sixth, while no column holds more than 2 trunks. ``make cases`` builds the
other eight into build/cases/ and runs ``signoff run
tests/cases/layout/scratch.toml --only drc,lvs``, a scratch configuration of
the cases and rc_tap_1 that is never the library's, and ``make test`` fails
when that run does not pass. In the .ci/run of this release it passed drc for
all 7 cells and lvs for all 14 items, the 16-device flip-flop included.
``lef``, ``abutment`` and ``original`` of the cases other than case_stage90
also passed in an earlier scratch run, and were not run on case_stage90. No case was simulated.

4. Rule values
==============

Rule values are read from the kit's PCell technology file at run time and are
never typed into the synthesiser. Only rules named in ``kit.USED_RULES`` may
be read, and the test ``test_used_rules_match_deck`` holds each of them equal
to the value in the rule table of the kit's KLayout DRC deck. A rule missing
from either table fails that test. A missing kit, an unknown kit name, and a
truncated or garbled table stop the build with the file named and nothing
written.

5. PDKMaster
============

The requirements name PDKMaster with c4m-flexcell and c4m-pdk-ihpsg13g2 as the
base of the synthesiser. The packages (PDKMaster 0.12.1, c4m-flexcell 0.4.7,
c4m-pdk-ihpsg13g2 0.1.3) were installed in a virtual environment outside the
project and tried on this template. The scripts and their report are in
studies/pdkmaster/, and each finding below names the script that showed it.
Abutment, LVS and routing of the package's cells were not tried.

5.1 Decisive reasons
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

5.2 Findings that could be worked round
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
