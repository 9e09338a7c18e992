===============
Row template
===============

Every librampcell cell is drawn on one row template, RampSite. The numbers
below are the parameters of ``librampcell/template.py``. Lengths that come
from a design rule are not given here, because the synthesiser reads them from
the installed kit (see the synthesiser report).

1. Site and rails
=================

A cell is a whole number of sites wide and one site high. The supply rails are
Metal1 on the cell edges and are shared with the abutting row. The power-clock
rails are Metal2 and lie inside the cell, so that no two rows share one.

The site and rail parameters are listed in the following table.

================  =============================  ==========================
Item              Value                          Note
================  =============================  ==========================
Site              RampSite, 0.48 um by 5.04 um   SYMMETRY Y
Height            12 Metal1 tracks of 0.42 um
Cell width        multiple of 0.48 um
VDD rail          Metal1, 0.44 um wide           centred on the top edge
VSS rail          Metal1, 0.44 um wide           centred on the bottom edge
PCB rail          Metal2, 0.40 um wide           centred at y = 0.84 um
PC rail           Metal2, 0.40 um wide           centred at y = 4.20 um
================  =============================  ==========================

The two Metal2 rails are 3.36 um apart inside a row. A flipped row above or
below places its own rails 1.68 um from these, so power-clock rails of
neighbouring rows never touch. Metal2 inside the two rail bands is reserved for
PC and PCB in every cell. A cell that uses a phase draws that rail across its
full width as a pin, and a cell that uses neither leaves the band empty.
Signals between rows therefore use Metal3 and Metal4.

In LEF the power-clock pins are ``USE CLOCK`` with ``SHAPE ABUTMENT``. They are
not ``USE POWER``, because a tapless cell's bodies are tied to the one power
pin and the one ground pin of the abstract.

2. Wells and device rows
========================

The n-well fills the upper half of the cell and runs past both sides by NW.c,
so it is continuous along a row. The nMOS row sits above the VSS rail and the
pMOS row below the PC rail, as listed in the following table. The width
limits come from the kit's rules, and the Synthesiser report, section 2, gives
the rules and the DRC run that showed them.

================  ==============================================
Item              Value
================  ==============================================
n-well            y = 2.52 um to the top edge
nMOS diffusion    lower edge at y = 0.50 um, width 0.30 to 0.88 um
pMOS diffusion    upper edge at y = 4.02 um, width 0.30 to 1.19 um
pSD               upper half, up to the pMOS edge plus pSD.i
Lower gate pad    y = 1.60 um, for gates that rise from an nMOS
Upper gate pad    y = 2.30 um, for gates that come down from a pMOS
Signal pins       Metal1, from y = 1.10 um to y = 3.94 um
================  ==============================================

Gate contacts lie in a pin column at the left of the diffusion, which is one
Metal1 spacing clear of the first diffusion strap. Their Metal1 pads are the
input pins and run down to the lower pin limit or up to the upper one.

Before any cell is drawn, the build holds every value of these tables against
the kit's rules: the rows must each hold one contacted device, the two gate
pads and their Metal1 pins must keep their spacing, the pins must stay between
the rail bands, the Via1 landings must clear the supply rails, and the ties
must sit on their side of the n-well edge. A value that leaves no legal
position stops the build with the value named. The router also refuses a
diffusion contact that is not enclosed by Cnt.c or that lies closer than
Cnt.f to a gate.

3. Taps
=======

Clocked cells are tapless. rc_tap_1 (0.96 um) ties the n-well to VDD with an
n+ tie centred at y = 4.65 um and the substrate to VSS with a p+ tie centred
at y = 0.39 um. Taps must be placed so that no diffusion lies farther from a
tie than the kit's latch-up rules LU.a and LU.b allow (20 um in this kit).
