================
Characterisation
================

The Liberty files of the library are written from the project's own ngspice
runs on the netlist that ``signoff extract`` writes for each cell
(build/extracted/NAME.spice). ``make`` extracts every drawn cell, runs
``librampcell characterise`` on every cell with an output, and then writes the
Verilog and Liberty with ``librampcell models``. The figures of a cell at a
corner are kept in build/characterise/NAME.CORNER.json, from which both views
are written.

1. Corners and stimulus
=======================

The corners are listed in the following table. Each run includes only the
section of the kit's cornerMOSlv.lib that its corner names, because every cell
uses sg13_lv devices alone.

======  ==============  ========  ===========  ===============================
Corner  Model section   VDD       Temperature  Liberty file
======  ==============  ========  ===========  ===============================
tt      mos_tt          1.20 V    25 C         rampcell_tt_1p20V_25C.lib
ss      mos_ss          1.08 V    125 C        rampcell_ss_1p08V_125C.lib
======  ==============  ========  ===========  ===============================

Every input edge is a straight ramp, and its slew is the time from 20% to 80%
of the swing, so the whole ramp lasts the slew divided by 0.6. Delays are
taken between the 50% crossings of the input and the output. The table index
is given below. The slews reach 12.5 ns because a power-clock ramps for a
fifth of its period, which is 20 ns at 10 MHz.

==================  ===================================
Index               Values
==================  ===================================
Input slew          0.02, 0.1, 0.5, 2.5, 12.5 ns
Output load         1, 2, 5, 10, 20 fF
==================  ===================================

The arcs of a cell follow from its description. A pin P with a pin P_N is a
pair that switches together in opposite directions, and while a clock pin is
high a base-0 input may only rise and a base-1 input only fall. Every allowed
switch of one input or pair that changes an output is run at every slew and
load, and each table entry is the slowest side state that the arc allows.
Every other allowed switch is run at every slew with no load for the energy of
the input pins, and a switch that changes an output is run at 0.1 ns as well
for the pin capacitance alone. Every run is one ngspice process with one
thread in its own folder, with ``seed=1``, Gear integration, ``reltol=1e-4``
and a greatest time step of one hundredth of the ramp, kept between 0.2 ps and
5 ps. ``-j`` sets how many runs go at once. A run lasts 4 ns past the end of
the ramp, and an arc whose output has not come within 10% of the swing of its
rail by then is run once more for 16 ns past the ramp.

In a cell with several pairs, such as rc_tgo21ai_1 with A1, A2 and B1, more
than one side state can allow the same edge of an arc. Such an arc is written
as one timing group for each side state, with that state as its ``when``, and
the internal power of its related pin is split in the same way. A single table
of the slowest state would hide the spread, which for PC to Y of rc_tgo21ai_1
at tt, 0.1 ns and 5 fF runs from 38 ps (every pair low) to 79 ps (B1 high, so
that PC passes A1 and A2 in series), in a run on the schematic netlist. The
energy of each edge is taken in the same state as its delay, so a rise and a
fall of Y nearly cancel, as they do for rc_tginv0_1. An arc with one side
state on each edge keeps one group with no condition. This holds for every
arc of rc_tginv0_1 and for A1 and A2 to Y of rc_tgo21ai_1.

2. Figures
==========

The figures are defined in the following table.

==========================  ====================================================
Figure                      Definition
==========================  ====================================================
Delay                       input 50% to output 50%, slowest side state
                            that the arc's condition allows
Slew                        output 20% to 80%
Disable delay               input 50% until the current through the driver
                            into the output, held at 0.1 VDD (from 0) or
                            0.9 VDD (from 1) by a source, falls below 1% of
                            its value before the edge
Disable slew                80% to 20% time of that current
Energy                      energy from VDD over the run, less VDD's leakage
                            (the mean of the first and last point) over the
                            run, less C·VDD² where VDD charges a rising load
Leakage                     power from every source (VDD, VSS and each input)
                            in each static state, from an operating point
Pin capacitance             charge through the pin's source over one edge,
                            divided by VDD, the greatest over the allowed
                            states and edges that move no output (every
                            allowed one where none is quiet), at 0.1 ns with
                            no output load
Output capacitance          the same for a three-state output driven by a
                            source while its driver is off
==========================  ====================================================

The Verilog path delays are the Liberty entries at 0.5 ns and 5 fF of the tt
corner. A three-state path lists its six delays in the order 0-1, 1-0, 0-z,
z-1, 1-z, z-0, and an edge with no table takes the nearest one of its arc.
Where several arcs with conditions join the same pins, the path takes the
greatest of their entries.

A clocked output with a clamp, such as Y of rc_tgo21ai_1, is always driven. It
has the function of its description in Liberty and Verilog
(``PC & !(B1 & (A1 | A2))``), no three_state and no capacitance, and every arc
to it is combinational. A pair can only make Y fall, because it may only switch its
base-0 pin up while PC is high, so the Verilog path from a pair gives the rise
the delay of the fall.

3. What the arcs check counts
=============================

Energy and leakage drawn through a power-clock had no settled definition
before the first cell was characterised (librampcell design review, section
2.1). A first characterisation of rc_tginv0_1 was therefore run through
``signoff run signoff/rampcell.toml --only arcs -v`` before the tables were
finished. The same run after ``make``, on the layout of this release, gives
the figures quoted below, and its items show the following.

* Energy is counted from VDD and VSS only. The item
  ``rc_tginv0_1/tt/energy/Y`` reports that "the supplies give 0.001238 fJ
  beyond leakage, while PC charges the load" for a rise and a fall of Y at
  20 ps and 1 fF. The charge that PC delivers through the transmission gate
  is in no Liberty figure, and the chain_energy bench is to report it.
* Leakage is counted from every source. The item
  ``rc_tginv0_1/tt/leakage/!A&A_N&!PC`` reports "all sources in ngspice give
  23.78 pW", which is the characteriser's figure for that state, input
  drivers and PC included.
* The capacitance of PC is taken with the check's own 1 fF load on Y, from
  2.408 fF to 6.054 fF over its states. The characteriser gives 2.409 fF
  with no load, which the check accepts.
* Three-state disable arcs are not simulated ("entry types that are not
  simulated: three_state_disable"), nor is the energy of A and A_N, because
  the pair cannot switch alone. These figures are compared with second
  calculations in tests/test_characterise.py instead.

The Liberty energy of rc_tginv0_1 is therefore close to zero. It is the charge
of the well and substrate junctions, which VDD gives back on the other edge,
so a rise plus a fall sums to less than 0.001 fJ at both corners.

4. rc_tginv0_1
==============

The figures of rc_tginv0_1 at 0.1 ns and 5 fF are listed in the following
table, from ``make`` (``librampcell characterise -j 4``) with the layout of
this release. The kit's sg13g2_inv_1 is given for comparison, interpolated
from the kit's Liberty at the same slew and load.

=====================================  ===========  ===========
Figure                                 tt           ss
=====================================  ===========  ===========
PC to Y delay, rise / fall             36.7 / 37.2  53.0 / 52.9
A to Y enable delay (z to 0)           52.8 ps      68.8 ps
Leakage, mean of four states           11.3 pW      112.5 pW
Leakage, range of the states           1.3 to 23.8  1.5 to 247
sg13g2_inv_1 delay, rise / fall        56.1 / 54.3  77.3 / 74.9
sg13g2_inv_1 leakage                   63.0 pW      306.5 pW
=====================================  ===========  ===========

Delays are in ps and leakage in pW where no unit is given. The disable delays
are in the Liberty files. The characterisation of the cell takes 48 ngspice
runs and 4.8 to 5.0 s a corner on four workers.

5. rc_tgo21ai_1
===============

The figures of rc_tgo21ai_1 at 0.1 ns and 5 fF are listed in the following
table, from ``make`` (``librampcell characterise -j 4``) with the layout of
this release, beside the kit's sg13g2_o21ai_1, interpolated from the kit's
Liberty at the same slew and load. A pair of rc_tgo21ai_1 can only make Y
fall while PC is high, so its inputs have fall delays only. Where an arc has
several side states the slowest is given.

======================================  ===============  ===============
Figure                                  tt               ss
======================================  ===============  ===============
Area                                    29.03 um2        29.03 um2
PC to Y delay, rise / fall              86.9 / 80.3      122.1 / 109.6
A1 / A2 / B1 to Y delay, fall           245 / 197 / 230  423 / 333 / 396
A1 to Y energy (Liberty internal)       2.55 fJ          2.36 fJ
PC to Y energy, rise plus fall          about 0          about 0
Leakage, mean of 16 states              154.3 pW         735.9 pW
sg13g2_o21ai_1 area                     9.07 um2         9.07 um2
sg13g2_o21ai_1 A1 / A2 / B1 to Y,       125 / 118 / 68   175 / 162 / 91
rise
sg13g2_o21ai_1 A1 / A2 / B1 to Y,       93 / 82 / 72     135 / 120 / 104
fall
sg13g2_o21ai_1 A1 energy, rise plus     9.45 fJ          7.68 fJ
fall
sg13g2_o21ai_1 leakage                  126.6 pW         493.3 pW
======================================  ===============  ===============

Delays are in ps. The input delays of rc_tgo21ai_1 are those of an input that
switches while PC is high, which a power-clocked design avoids, because its
inputs settle before PC rises. In use the delay that matters is PC to Y. The
energy that PC delivers to Y is not in Liberty, as for rc_tginv0_1. The
characterisation takes 291 ngspice runs and 69.9 to 70.5 s a corner on four
workers.

6. Second calculations
======================

Figures that the arcs check does not simulate again are compared with a second
calculation by tests/test_characterise.py, at tt on the extracted rc_tginv0_1
unless the row names ss. The results on the layout of this release are listed
in the following table. ``.venv/bin/python -m pytest
tests/test_characterise.py``, run after ``make``, writes both sides of each
comparison to build/second_calculations.txt, and ``python3
doc/second_calculations.py`` fills the table and the note below it from that
file. The bounds are those that the tests hold in every CI run.

.. begin second calculations

==============================  ==============  ============================  ======
Figure                          Characteriser   Second calculation            Bound
==============================  ==============  ============================  ======
Y capacitance, driver off       2.218 fF        2.204 fF, AC at 0.6 V, 1 MHz  25%
Disable delay, PC low, 12.5 ns  2.2394 ns       2.2394 ns from a DC sweep of  10%
                                                A_N (1% current at 0.471 V)
Enable energy, 20 ps, 1 fF      0.8692 fJ       0.8691 fJ, a ramp of Y alone  30%
                                                plus the A pair alone
Enable delay, ss, 2.5 ns, 2 fF  44.794 ps at a  44.805 ps at a 1 ps step      0.5 ps
                                5 ps step
==============================  ==============  ============================  ======

The enable energy is not only the charge of Y's junctions. When A falls, VDD
also delivers the charge of the A wiring and of the pMOS gate over the well
(0.183 fJ of the 0.869 fJ), so the second calculation adds a run of the pair
alone with Y held at 0.

.. end second calculations

7. Open items
=============

The arcs items ``rc_tginv0_1/ss/delay/A_N-Y~pos/fall`` and
``rc_tginv0_1/tt/delay/A_N-Y~pos/fall`` fail and stand in signoff/pending
with reasons that start with "tool:". At a slew of 2.5 ns the check lets
ngspice take steps of up to 517 ps on the 4.2 ns ramp. The figures of the
following table are from ``signoff run signoff/rampcell.toml --only arcs -v``
after ``make``, and from the check's own deck run again by ngspice with only
the greatest step of that transient cut to 5 ps.

=========================  ===========  ===========
Figure                     tt, 5 fF     ss, 2 fF
=========================  ===========  ===========
Arcs check, 517 ps step    7.73 ps      41.90 ps
Same deck, 5 ps step       9.80 ps      44.79 ps
Liberty table              9.77 ps      44.79 ps
=========================  ===========  ===========

The step test in tests/test_characterise.py holds the characteriser's figure
at the ss point to 0.5 ps when its step is cut by five (section 6).

The setup of A and A_N against the rise of PC is not characterised yet, so the
specification row ``tg_input_setup`` stays pending.
