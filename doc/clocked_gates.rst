==============================
Clocked gates on the schematic
==============================

The five central cells of the library are the transmission-gate and domino
gates of Pedram and Wu, Analysis of Power-Clocked CMOS with Application to the
Design of Energy-Recovery Circuits (section III, Figs. 3 and 4(a)). This
report fixes their forms and sizes on the schematic, before any layout, and
states which of their compositions work on one clock. Every figure was made by
``PYTHONPATH=. .venv/bin/python -m studies.gates.run`` (studies/gates/run.py,
about 14 minutes with ``-j 7``), which writes each table below into
studies/gates/results/, except where a section names another run. The study
gates nothing in CI, and its measurement code is tested by
tests/test_gates_study.py.

1. Cells
========

The forms and sizes that this study chose are given in the following table.
The schematics are studies/gates/cells/NAME.spice. Every length is 0.13 um
unless given, and the bodies are tied to VDD and VSS.

============  ================  ===========  =================  ==========  ==============================
Cell          Device            Between      Gate               W / L (um)  Change from the paper's figure
============  ================  ===========  =================  ==========  ==============================
rc_tginv0_1   XMP               PC, Y        A                  1.12        none
rc_tginv0_1   XMN               PC, Y        A_N                0.4         none
rc_tginv0_1   XMC               Y, PCB       A                  0.3 / 0.13  clamp added, returned to PCB
rc_tginv1_1   XMN               PCB, Y       A                  0.74        none
rc_tginv1_1   XMP               PCB, Y       A_N                0.6         none
rc_tginv1_1   XMC               Y, PC        A                  1.0 / 0.13  clamp added, returned to PC
rc_ninv_1     XMP               VDD, Y       PC                 0.15        precharge from VDD, not PCB
rc_ninv_1     XMN               Y, PCB       A                  0.74        none
rc_ninv_1     XMC               VDD, Y       A                  0.15        clamp added
rc_pinv_1     XMP               PC, Y        A                  1.12        none
rc_pinv_1     XMN               Y, VSS       PCB                0.15        predischarge to VSS, not PC
rc_pinv_1     XMC               Y, VSS       A                  0.15        clamp added
rc_tgo21ai_1  XPB1, XPA1, XPA2  Fig. 4(a)    B1, A1, A2         1.12        none
rc_tgo21ai_1  XNB1, XNA1, XNA2  Fig. 4(a)    B1_N, A1_N, A2_N   0.74        none
rc_tgo21ai_1  XCB1              Y, clamp     B1                 0.6 / 0.13  clamp network added
rc_tgo21ai_1  XCA1, XCA2        clamp, PCB   A1, A2             0.6 / 0.13  clamp network returned to PCB
============  ================  ===========  =================  ==========  ==============================

The worst margin of each cell in its own sizing circuit, over tt and ss and
1, 10 and 100 MHz, is given in the following table with the table of this
report that holds it. The margin is defined in section 2.

=======================  ============  ==========  ================================
Cell                     Worst margin  Condition   Table
=======================  ============  ==========  ================================
rc_tginv0_1              0.090 VDD     ss 100 MHz  sizing of rc_tginv0_1 (4.1)
rc_tginv1_1              0.086 VDD     ss 100 MHz  sizing of rc_tginv1_1 (4.2)
rc_tgo21ai_1             0.058 VDD     ss 100 MHz  clamp network (4.3)
rc_ninv_1 and rc_pinv_1  0.089 VDD     ss 100 MHz  np_chain in the compositions (6)
=======================  ============  ==========  ================================

Every output of these cells is driven in every state: a transmission-gate
output by its gate or its clamp, and a domino output by its evaluating device,
its precharge device or its clamp. Their models therefore have no three-state
output (section 8).

2. Testbench
============

Each run is one ngspice deck of the cells' schematics with the kit's
cornerMOSlv.lib (section mos_tt at 1.20 V and 25 C, mos_ss at 1.08 V and
125 C). PC and PCB are complementary trapezoids with ramps of 20% of the
period. PC rises from 0.1 to 0.3 of each period, is flat until 0.6, and falls
until 0.8. The first stage is fed by an ideal base-0 source, which is 0 in a
cycle whose bit is 0 and follows PC in a cycle whose bit is 1. Every other
input, complete-inverse pairs included, is made by the library's own cells on
the same clocks, and every cell output carries 2 fF. The bits are 20 from seed
1, which hold every pair of neighbouring values, and rc_tgo21ai_1 takes the
paper's vectors three times over (24 cycles).

Every cell output is judged in every cycle on PC's flat top. A cycle is wrong
when any output expected at 1 falls below 0.9 VDD, or any output expected at 0
rises above 0.1 VDD, anywhere on the flat top. The lowest 1 and the highest 0
are given over VDD with their node, and the margin is the lesser of the lowest
1 less 0.9 and 0.1 less the highest 0. A margin cannot exceed 0.1, which is an
output that sits on its rails.

Each cell takes PC, PCB and VDD through its own ammeters. Its net energy per
cycle is the integral of voltage times current of the three sources over whole
cycles, from cycle 1 to the end, divided by the number of cycles. Cycle 0 is
left out because it starts from the operating point. VSS delivers no energy at
0 V. A negative figure is energy that a cell returns to that source, such as
the charge that a clamp carries from PC into PCB.

The solver options of every deck are given in the following table.

============================  ==================================
Option                        Value
============================  ==================================
method                        gear
trtol                         1
reltol, abstol, vntol         1e-3, 1e-12 A, 1e-6 V
maximum step                  1/2000 of the period
maximum step, fine check      1/10000 of the period (section 6)
============================  ==================================

3. Domino clamps
================

The domino gates of section 1 carry a clamp gated by their own input: a pMOS
from VDD in rc_ninv_1 and an nMOS to VSS in rc_pinv_1. An rc_ninv_1 output
settles only once PC passes about (VDD + Vtn)/2, so a transmission gate that
it drives follows the clock the wrong way until then, and its own load sees
the dip. The clamp holds a domino output at its base level while its input
still says so, which keeps the dip of a driving gate from charging it.

The effect of the clamps on one transmission-gate stage is given in the
following table. Each row of rc_tginv1_1 is an rc_ninv_1 that makes A from the
source, an rc_pinv_1 that makes A_N, the gate, and an rc_pinv_1 load, and the
column "domino clamps in" names the domino gates that carry their clamp. Each
row of rc_tginv0_1 is an rc_ninv_1 that makes A_N, the gate and an rc_ninv_1
load. The energy is that of the transmission gate alone.

.. include:: ../studies/gates/results/holding.rst

Without domino clamps the base-1 stage is wrong in 11 of 20 cycles at every
corner and frequency, because the rc_pinv_1 load's 0 is charged during the
dip. A clamp in the load alone mends all six conditions with a worst margin
of 0.024 VDD (the held 1 of rc_ninv_1 at ss and 100 MHz, which the gate's
input devices drag down), and clamps in every domino gate raise it to
0.086 VDD. The base-0 stage without clamps is wrong at ss and 1 MHz, where the
load's held 1 falls to 0.879 VDD. The clamps cost energy from VDD in cycles in
which their input moves, as the NP chain of section 6 shows.

4. Sizes
========

4.1 rc_tginv0_1
---------------

The gate's nMOS and the clamp were sized together, each at tt and ss and 1, 10
and 100 MHz, on the base-0 stage of section 3 with every domino clamp in. The
wrong cycles of each size summed over its six runs, its worst margin, the
condition that sets it, and the gate's net energy per cycle at tt and 1 MHz
are given in the following table. studies/gates/results/sizing0_runs.rst gives every run.

.. include:: ../studies/gates/results/sizing0.rst

The worst margin of every size falls at ss and 100 MHz, where the late
complement lets the gate's nMOS lift a 0 that the clamp must pull back within
the flat top. Clamps of 0.13 um length keep about 0.09 VDD at every nMOS
width, a clamp of 0.15 by 0.5 um keeps less than 0.025 VDD, and 0.15 by
1.0 um is wrong. The nMOS width barely matters. The cell takes an nMOS of
0.4 um and a clamp of 0.3 by 0.13 um, which has twice the drive of the
narrowest clamp at the same margin and energy.

4.2 rc_tginv1_1
---------------

The gate's pMOS and the clamp were sized the same way on the base-1 stage of
section 3. The results are given in the following table, and every run in
studies/gates/results/sizing1_runs.rst.

.. include:: ../studies/gates/results/sizing1.rst

At ss and 100 MHz the clamp must pull Y back up to PC after the late input has
fallen, so every clamp of 0.3 um length is wrong there and the 0.6 by 0.13 um
clamp keeps only 0.04 VDD. The cell takes a pMOS of 0.6 um and a clamp of 1.0
by 0.13 um (margin 0.086 VDD at ss and 100 MHz), because 1.5 um adds energy
for 0.003 VDD.

4.3 rc_tgo21ai_1
----------------

The clamp network, returned to PCB, was run on the paper's vectors with the
three pairs made by rc_ninv_1 and an rc_ninv_1 load. The energy is that of the
gate alone.

.. include:: ../studies/gates/results/o21ai_clamps.rst

The 0.3 by 0.3 um network that the layout has now, returned to VSS, kept every
0 within 0.1 VDD. Returned to PCB it leaves the 0 of (B1, A1, A2) = (1, 1, 0)
at 0.199 VDD at ss and 100 MHz, so the network takes 0.6 by 0.13 um devices
(highest 0 at 0.042 VDD).

5. Forms of the transmission gates
==================================

The chosen forms are compared with two others in the following table, on the
stages of section 3 with the sizes of section 1. The clamp-to-rail form
returns the clamp to VSS (rc_tginv0_1) or VDD (rc_tginv1_1). The clock-gated
form gates the complement device by PCB (rc_tginv0_1) or PC (rc_tginv1_1)
instead of A_N, so it takes no complement input, which the stage still makes.
The energy is that of the gate alone.

.. include:: ../studies/gates/results/forms.rst

All three forms hold every level. The clamp to a rail is the costly one: the
late complement keeps the gate's complement device on while the clamp already
conducts, so charge passes from PC into VSS, or from VDD into PCB, in every
cycle whose output is the clamped level. The clamp returned to the opposite
clock carries that charge between the clocks instead. The clock-gated
rc_tginv0_1 draws the least, because its nMOS is off during evaluation, but it
is the paper's predischarge circuit of Fig. 3(d) with a base-0 input rather
than a transmission gate with complete-inverse controls.

6. Compositions
===============

Every composition that the benches need was run at tt and ss and 1, 10 and
100 MHz, with the domino gates in the form of section 1 and without their
clamps. Each chain is described in the following table. A base-1 input can
only come from rc_ninv_1, so rc_ninv_1 into rc_tginv1_1 is the base-1 half of
tg_into_np and the first stage of tg1_chain.

=============  ===============================================================
Composition    Cells, from the ideal source on
=============  ===============================================================
tg0_chain      four stages of rc_ninv_1 (pair) and rc_tginv0_1, rc_ninv_1 load
tg1_chain      rc_ninv_1, four stages of rc_pinv_1 (pair) and rc_tginv1_1,
               rc_pinv_1 load
np_chain       rc_ninv_1, rc_pinv_1, rc_ninv_1, rc_pinv_1
tg_into_np     rc_tginv0_1 into rc_ninv_1, and rc_tginv1_1 (A from rc_ninv_1)
               into rc_pinv_1
np_into_tg     rc_ninv_1, rc_pinv_1 into rc_tginv0_1 (A_N from rc_ninv_1),
               rc_ninv_1 load
o21ai_vectors  rc_tgo21ai_1 on the paper's vectors, pairs from rc_ninv_1,
               rc_ninv_1 load
=============  ===============================================================

The results are given in the following table. The energy is that of every
cell of the composition.

.. include:: ../studies/gates/results/compositions.rst

The outputs that may drive each input on the same clock follow from the
compositions with domino clamps, and are given in the following table. An
edge is "yes" only when every composition that contains it is right in all
six conditions.

.. include:: ../studies/gates/results/drives.rst

With domino clamps every composition is right at tt and ss at 1 and 10 MHz,
and at tt at 100 MHz. Two fail at ss and 100 MHz, in 11 of 20 cycles each:

* np_into_tg, an rc_pinv_1 output into rc_tginv0_1. The rc_pinv_1 output
  rises only late in the PC ramp, so the gate's pMOS passes PC to Y until
  then, and the load's held 1 is discharged by the dip.
* tg1_chain, the four-stage rc_tginv1_1 chain. Each stage waits for its
  complement from rc_pinv_1, and the third pair is the first output that is
  wrong, while the first two stages stay right.

Every edge of the drive table is right in some composition, except an
rc_pinv_1 output into the A input of rc_tginv0_1 and an rc_tginv1_1 output
into another rc_tginv1_1, which are right at every condition but ss and
100 MHz. Without domino clamps, tg0_chain, tg1_chain, tg_into_np, np_into_tg
and o21ai_vectors are each wrong at every frequency, and np_chain is the only
composition right everywhere.

The changes tried on the compositions that fail at 100 MHz are given in the
following table, with the wrong cycles of each node.

.. include:: ../studies/gates/results/mending.rst

No change tried mends either composition at ss and 100 MHz, so both are
listed as failing, and the block and the benches must not rely on them at
that corner and frequency. Wider domino clamps lift the 0 of rc_tginv0_1
further, and at 0.6 um they make tg1_chain wrong at tt too. A wider rc_pinv_1
pMOS makes more stages of tg1_chain wrong.

The compositions with domino clamps were run again with the maximum step cut
by five (1/10000 of the period). The wrong cycles, margins and net energies
of every cell at both steps are compared in the following table, and
studies/gates/results/compositions_fine.rst gives every figure of the finer
runs.

.. include:: ../studies/gates/results/fine.rst

The counts of wrong cycles are the same at both steps in every run.

7. Parked transmission gate
===========================

A parked rc_tginv0_1 has PC at 0, PCB at VDD and A_N at VDD. A base-0 input
left floating between the rails turns its clamp on, which then conducts from
PCB into Y while the gate's nMOS holds Y at PC. The operating-point currents
with A at 0, 0.42 and 0.48 V are given in the following table, for the chosen
form and the clock-gated one. A positive current is drawn from the source.

.. include:: ../studies/gates/results/parked.rst

With A at its base level the gate draws well under 1 nA from each clock. With
A floating at 0.42 V the clamp carries about 400 nA from PCB into PC at both
corners, about a thousand times the 430 pW of a parked sg13g2_dfrbp_1 at tt
(librampcell architecture, section 3). The clock-gated form draws the same, because its nMOS
is also on while PC is low. Every output that can drive a transmission-gate
input must therefore sit at its base level while PC is low. The transmission
and domino gates of this library drive their outputs in every state, so
only the flip-flop outputs remain, which the flip-flop study must hold.

8. Models on the schematic
==========================

The Verilog and Liberty models of the five cells were tried on these
schematics by signoff's ``logic`` check, with a scratch configuration of kind
models (studies/gates/models.toml). The models give rc_tginv0_1 as
Y = PC & !A, rc_tginv1_1 as Y = PCB | !A, rc_tgo21ai_1 as
Y = PC & !(B1 & (A1 | A2)), rc_ninv_1 as Y = !(PC & A) and rc_pinv_1 as
Y = PC & !A, all driven. The run, its keys and its findings are given in
studies/gates/results/models.rst, which is included below.

.. include:: ../studies/gates/results/models.rst

9. Second calculation
=====================

With A held at 0, rc_tginv0_1 charges Y from PC in every cycle and returns
the charge as PC falls. With 20 fF on Y, the charge that PC delivers per cycle
times VDD must lie a little above C VDD^2 of the capacitor alone, the excess
being the devices' own capacitance. The figure from the study's integration
code is compared with that in the following table, and
tests/test_gates_study.py holds the ratio between 1.0 and 1.35, which a
factor of 2 or a missed edge leaves.

.. include:: ../studies/gates/results/second.rst

The same tests compare the net energy per cycle of an R-C load (10 kOhm and
20 fF) charged by the study's PC trapezoid at 100 MHz with the closed form for
a linear ramp, within 2%.

10. Limits of the study
=======================

The following were not run: the ff corner, frequencies other than 1, 10 and
100 MHz, sine clocks, mismatch, and the capacitance that extraction adds. The
domino gates keep the sizes of the architecture (0.15 um precharge devices,
0.74 um and 1.12 um evaluating devices), and only their clamps were sized.
Energies depend on the bit pattern, and each is the mean over the cycles of
one pattern. The library's drawn rc_tginv0_1 (no clamp) and rc_tgo21ai_1
(clamp network of 0.3 by 0.3 um returned to VSS) in cells/ are still the
earlier forms. The drawn rc_tginv0_1 fails in a chain at tt and ss, because
its floating 0 is the chain's 0, and it must not drive rc_tgo21ai_1.
rc_tginv1_1, rc_ninv_1 and rc_pinv_1 are not drawn. Their
layouts are to be drawn from these schematics, and the benches are to repeat
the compositions on the extracted netlists.
