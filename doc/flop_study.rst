=====================================
Four-phase flip-flop on the schematic
=====================================

The library's flip-flops are shifts of four 2N-2N2P stages, on the phases
PC90, PCB, PC270 and PC in that order. Each stage is a pair of n-logic
precharge gates whose pMOS loads are cross-coupled, so it holds its output
after its input has returned to 0, and each stage rises inside the flat top
of the one before it. rc_dff_1 adds two clamps to the last stage, which hold
Q and Q_N at 0 while PC is low. This report confirms the form on schematics
before any flip-flop layout, fixes the sizes of the five flip-flops and the
four phases that every later bench takes, and keeps the cited pass-transistor
flip-flop and the two-phase forms as rows that fail.

Every included table of sections 4 to 11 was written by ``PYTHONPATH=.
.venv/bin/python -m studies.flop.tables`` from the records of
``PYTHONPATH=. .venv/bin/python -m studies.flop.run SWEEP``
(studies/flop/run.py), where SWEEP is the record named with each table,
except where a section names another run. The study gates nothing in CI. Its
clock, measurement, table and model code is tested by tests/test_clocks.py,
tests/test_flop_study.py, tests/test_flop_tables.py and
tests/test_flop_models.py.

1. Flip-flop
============

The devices of rc_dff_1 are given in the following table. The schematic is
studies/flop/cells/rc_dff_1.spice, every length is 0.13 um and the bodies are
tied to VDD and VSS. Stage outputs are S1 and S1_N (PC90), S2 and S2_N (PCB),
S3 and S3_N (PC270), and Q and Q_N (PC).

=========  =======================  ============  ===============  ======
Devices    Between                  Gate          Stage            W (um)
=========  =======================  ============  ===============  ======
XnP1, 2    phase and each output    other output  every stage      0.6
XnN1, 2    each output and VSS      stage input   every stage      0.5
XnX1, 2    each output and VSS      other output  every stage      0.3
XDC1, 2    Q and Q_N, and VSS       PCB           last stage (PC)  0.15
=========  =======================  ============  ===============  ======

The stages are named A to D in the device names (XAP1 is a pMOS of the first
stage).

D and D_N are a logic-inverse pair, base-0 on PC: both are 0 while PC is low,
and exactly one follows PC up while PC is high. The first stage captures D
while PC is high and PC90 rises, and Q and Q_N carry it while PC is high one
cycle later. Without the clamps, the high output of the last stage follows
PC down only until its pMOS cuts off, so it floats near the pMOS threshold
while PC is low and turns on the clamp of a transmission gate that it drives.

The extended flip-flops change only the first stage's two pull-down networks,
as given in the following table. Each control is a logic-inverse pair like D.

==========  ==================================  ==================================  =====  ===========
Cell        S1_N pulled down by (Q = 1)         S1 pulled down by (Q = 0)           Depth  Series W
==========  ==================================  ==================================  =====  ===========
rc_dfr_1    D and RESET_N                       D_N, or RESET                       2      0.74
rc_dfs_1    D, or SET                           D_N and SET_N                       2      0.74
rc_dfe_1    D and E, or Q and E_N               D_N and E, or Q_N and E_N           2      0.74
rc_sdfr_1   RESET_N and (D and SCE_N, or SCD    RESET, or D_N and SCE_N, or SCD_N   3      0.88 on the
            and SCE)                            and SCE                                    S1_N side
==========  ==================================  ==================================  =====  ===========

A single device of an extended network (RESET, SET) is 0.5 um wide, as in
rc_dff_1, and the two-device legs of rc_sdfr_1's S1 side are 0.74 um. The
last-stage pMOS of rc_dfe_1 are 0.8 um, because its Q and Q_N also drive its
own feedback legs (section 6).

2. Clocks
=========

Every phase comes from librampcell/clocks.py, which the later benches take
as well. The phases are trapezoids of 50% duty with ramps of 20% of the period
unless a table says otherwise, and PC starts its first rise at 10% of the
period. They are given in the following table.

=======  ===================  ==========================================
Phase    Rise after PC's      Stages supplied
=======  ===================  ==========================================
PC       0                    last stage, every clocked gate
PC90     a quarter period     first stage
PCB      half a period        second stage, every clocked gate
PC270    three quarters       third stage
=======  ===================  ==========================================

A skew moves one phase alone by a share of the period, later when positive.
A park holds every phase at its level of one moment and then resumes the
waveform, so that the cycles after it are moved by the park's length.

3. Testbench
============

Each run is a chain of five flip-flops fed from an ideal base-0 pair on PC
carrying 24 bits from seed 1. The first flip-flop feeds the other four, and
these four are judged (82 bits in a shift of one form). The extended forms
are run in one mixed chain: rc_dff_1, rc_dfr_1, rc_dfs_1, rc_dfe_1,
rc_sdfr_1 and rc_dff_1, each fed by the one before it and all six judged (123
bits). Their controls come from ideal base-0 pairs of their own seeds, with
reset and set asserted, and enable low, in 3 to 40% of the cycles in which
their flip-flop takes valid data.

Every output carries 2 fF and the A input of one rc_tginv0_1 of the
clocked-gate study, whose A_N is PCB. While PC is low that holds the gate's
nMOS on from PC to Y, which is the state in which a floating A opens the
clamp from PCB into Y.

A bit is right when, over PC's flat top, the output that should be high stays
at or above 0.9 VDD and the other at or below 0.1 VDD. Over PC's flat bottom
the highest level of Q and Q_N is recorded as the level while PC is low. The
margin of a run is the least distance of a judged level from its threshold.

The solver options of every deck are given in the following table. Section 7
repeats one set of runs of each table with the maximum step cut by five.

================  ==========================
Option            Value
================  ==========================
method            gear
trtol             1
reltol            1e-3
abstol, vntol     1e-12 A, 1e-6 V
maximum step      1/2000 of the period
models            cornerMOSlv.lib, mos_tt, mos_ss, mos_ff
corners           tt 1.20 V 25 C, ss 1.08 V 125 C, ff 1.32 V -40 C
================  ==========================

4. Forms
========

Six forms were run as shifts at nominal clocks, and their wrong bits are given
in the following table (record forms). The cited pass-transistor adiabatic
logic flip-flop of Oklobdzija, Maksimovic and Lin, which Pedram and Wu cite in
section V of their paper, is two cross-coupled pass-transistor buffers, the
master on PCB and the slave on PC (rc_dff_pal). The two-phase 2N-2N2P forms
have the sizes of the layout case case_dff16 (pMOS 1.0 um, input nMOS 0.15
um, cross nMOS 0.3 um), with clamps of 0.15 by 0.5 um gated by the other phase
in rc_dff_2p_clamp. The four-phase forms have the sizes of section 1:
rc_dff_4p without clamps, rc_dff_4p_clamp with two clamps on every stage gated
by the opposite phase, and rc_dff_1 with clamps on the last stage only. The
column "high while PC low" is the highest level of Q or Q_N over every flat
bottom of PC, and a failed form's margin is that of its worst bit.

.. include:: ../studies/flop/results/forms.rst

The cited flip-flop is wrong in every bit at every corner and frequency. Its
pass devices connect each output to the stage's own phase, so an output that
should be 0 is lifted with the phase. Both two-phase forms fail. Without
clamps the shift is wrong at 100 MHz at every corner and at 32 kHz, and at ff
from 0.1 MHz down. With clamps it is wrong at 0.3 MHz and below at tt, at 0.1
MHz and below at ss and at 1 MHz and below at ff, because the master's clamps
hold it low until PC has fallen far enough that its input, supplied by PC, has
gone. Every four-phase form is right in every bit at every corner from 32 kHz
to 100 MHz, with at least 0.081 VDD of margin.

Only the clamps decide the level while PC is low. Without them Q or Q_N
floats at 0.15 to 0.38 VDD, higher at higher frequency because the output has
less time to leak down. The last-stage clamps of rc_dff_1 keep both at or
below 0.004 VDD, as do the clamps of rc_dff_4p_clamp, at 6 more devices.
rc_dff_1 is therefore the library's flip-flop.

5. Park and leakage
===================

A chain of rc_dff_1 was parked for 1 ms at each quarter of the cycle at 32 kHz,
with the bench's maximum step, and resumed. rc_dff_4p was parked at the
quarter just before a PC rise for comparison. The following table gives the
wrong bits over the whole run, the mean power that each source delivered to
one flip-flop over the second half of the park (the mean of the four judged
flip-flops), its ratio to the least and greatest parked leakage of
sg13g2_dfrbp_1 at the same corner, and the PC and PCB currents of the
rc_tginv0_1 loads of one flip-flop (record park). A park at 0 is just before a
PC rise, with PCB and PC270 high, and each later quarter moves the pair of
high phases on by one.

.. include:: ../studies/flop/results/park.rst

Every park kept the state. rc_dff_1 leaks 167 to 174 pW at tt, 0.30 to 0.42
times sg13g2_dfrbp_1, and 1239 to 1764 pW at ss, 0.40 to 0.78 times. The
least leakage at both corners is the park at three quarters of the cycle,
with PC90 and PCB high, and the park just before a PC rise is within 4% of
it.

At ss the leakage splits into about 625 pW from VDD, the same at every park
point, and 300 to 840 pW from each of the two high phases. VDD supplies only
the n-wells, so its share is the junction leakage of the pMOS sources and
drains, which sit at 0 under an n-well at VDD; it is 0.3 pW at tt. The phase
shares flow through the nMOS of the two supplied stages, which are off. Two
changes would lower it and have not been run: smaller pMOS diffusions for the
VDD share, and longer nMOS in the pull-down networks for the phase share.

The clamps of rc_dff_1 keep the loads quiet. With Q at 0, the PCB current of
each output's rc_tginv0_1 is at most 0.072 nA at ss, against 0.367 nA behind
the floating outputs of rc_dff_4p. By the second half of a 1 ms park the
floating outputs of rc_dff_4p have leaked down, so this is well below the 336
nA that design review finding 7.3 gives for an input held at 0.42 V. The
remaining PC current of the loads is the junction leakage of rc_tginv0_1
itself.

The chain was also parked for 1 s at 32 kHz at the best park point, in three
runs: up to the park at the bench's step, through the park with every phase
held and a maximum step of 10 us (nothing switches while parked), and on from
the park at the bench's step, each run starting from the node voltages that
the one before it ended with. The bits after the park are given in the
following table (``PYTHONPATH=. .venv/bin/python -m studies.flop.longpark
--quarter 0.75``).

.. include:: ../studies/flop/results/longpark.rst

The same three runs parked at 0 (``--quarter 0``) also kept every bit at tt
and ss, and their table was not committed.

The kit flip-flop's parked leakage comes from the netlist that ``signoff
extract signoff/kitref.toml sg13g2_dfrbp_1`` wrote, run by
``PYTHONPATH=. .venv/bin/python -m studies.flop.kitref`` in each of its eight
parked states (CLK, D and Q each at 0 and 1) and reported in
studies/flop/results/kit_leakage.rst. It leaks 410.2 to 559.9 pW at tt and
2252.5 to 3131.6 pW at ss, all from VDD, and the kit's Liberty gives 1.16 to
1.27 and 1.01 to 1.02 times these figures for the same states. Neither
netlist contains the n-well to substrate diode.

6. Conditions
=============

The two-phase forms were run at 1 MHz at tt and ss with PCB moved by -5, -2,
+2 and +5% of the period, with ramps of 10% and 30% of the period, with every
device 20% narrower and wider, and with the wiring of the next paragraph. Their
wrong bits are given in the following table (record two_phase).

.. include:: ../studies/flop/results/two_phase.rst

The cited flip-flop is wrong in every bit under every variation. The
two-phase shift without clamps is right at 1 MHz in every variation, which
lies inside the range where section 4 found it right, and it still fails at
100 MHz and at 32 kHz. With clamps the shift is wrong at tt with PCB moved by
2% or 5% of the period either way (15 to 47 bits), with 30% ramps (15 bits)
and with narrower devices (47 bits), and at ss with PCB moved by -5%, -2% or
+5% (15 to 39 bits). No two-phase form holds over the conditions of this
section.

The mixed chain of section 3 (rc_dff_1, rc_dfr_1, rc_dfs_1, rc_dfe_1,
rc_sdfr_1 and rc_dff_1) was run at tt, ss and ff at six frequencies under 18
variations: the nominal clocks, each of PC90, PCB and PC270 moved alone by
-5, -2, +2 and +5% of the period, ramps of 10% and 30%, every device 20%
narrower and wider, and 3 fF added from every internal net of every
flip-flop to VSS. The 3 fF stands for the wiring that extraction is expected
to add. The extracted rc_tgo21ai_1 carries 1.68 fF on its internal net mid,
and a flip-flop is about twice as wide, so its trunks are expected to carry
about twice as much. The wrong bits of the chain are given in the following
table (record conditions), with the least margin over the six frequencies and
the flip-flops that were wrong.

.. include:: ../studies/flop/results/conditions.rst

The chain is right in every bit in every variation at every corner from 32
kHz to 100 MHz, so the five flip-flops keep the sizes of section 1. The
least margin is 0.070 VDD at tt, 0.023 VDD at ss and 0.082 VDD at ff, each
with 10% ramps, and at least 0.068 VDD in every other variation.
At ss the least level is the high Q_N of rc_dfs_1 (0.923 VDD), which drives
the 0.74 um D_N legs of rc_dfe_1.

The first run of this sweep had the 0.6 um last-stage pMOS of rc_dff_1 in
rc_dfe_1 as well (record conditions_dfe_0p6). It was wrong in one case, in 6
bits of rc_dfe_1, whose Q also drives its own feedback legs and the 0.88 um D
input of rc_sdfr_1, and so rose too late for the start of PC's flat top. With
pMOS of 0.8 um the whole sweep was run again, and the case is compared in the
following table (written from both records).

.. include:: ../studies/flop/results/mend.rst

The lowest and highest frequency of each corner at which the chain is right
in every variation are given in the following table (record conditions).

.. include:: ../studies/flop/results/ranges.rst

The skews at which the chain is right at every corner and frequency, and the
tolerance of each phase, are given in the following table (record
conditions).

.. include:: ../studies/flop/results/skews.rst

Every phase is right at every skew that was run, so each tolerates at least
5% of the period either way at every corner and frequency. Each phase was
also moved alone by 10% either way at tt and ss at 32 kHz and 100 MHz, the
ends of the range, and the chain was right in every case, as given in the
following table (record skew_edge). Skews beyond 10%, and 10% at ff or at the
middle frequencies, were not run.

.. include:: ../studies/flop/results/skew_edge.rst

7. Time step
============

One set of runs of each table was repeated with the maximum step cut by five,
to 1/10000 of the period, and the wrong bits at both steps are given in the
following table (record fine).

.. include:: ../studies/flop/results/fine.rst

Every count holds at the finer step, including the failures of the
two-phase forms. The repeated runs cover each table of sections 4 to 6, the
1 ms parks at both park points of section 5, and the clock scheme of section
11. The second's park of section 5 was not repeated.

8. Sizes against the kit
========================

The transistor counts of the five flip-flops, with the sizes of section 1,
are given in the following table against their nearest kit cells, counted in
the kit's SPICE netlist.

.. include:: ../studies/flop/results/sizes.rst

9. Clock delivery
=================

PC90 and PC270 are clock pins drawn like signal pins, with Metal2 landings,
and the block routes them on Metal3 and above, as it routes any clock net. A
row with four rails would take two of the six trunk tracks from every cell.
The 24-device netlist (rc_dff_4p) and the 26 devices of rc_dff_1 were built
by the present router as the layout cases case_dff24 and case_dff26, each on
3 of the 6 tracks without a dogleg, and ``signoff run
tests/cases/layout/scratch.toml --only drc,lvs`` passed both. Their sizes are
given in the following table (synthesiser report, section 3).

===============  =========  ==========  ==========================
Cell             Width      Area        Against sg13g2_dfrbp_1
===============  =========  ==========  ==========================
case_dff24       13.92 um   70.16 um2   same width, 1.33 times the area
case_dff26       15.84 um   79.83 um2   1.92 um wider, 1.52 times the area
sg13g2_dfrbp_1   13.92 um   52.62 um2   kit row of 3.78 um
===============  =========  ==========  ==========================

A large block would want PC90 and PC270 as rails, and that would need a row
template of its own.

10. Model on the schematic
==========================

The model of rc_dff_1 has the pins D, D_N, PC, PC90, PCB, PC270, Q and Q_N.
PC90's rise takes D into an internal state IQ, PC's rise loads IQ into a
second state IQ_OUT, and the outputs are Q = PC & IQ_OUT and
Q_N = PC & !IQ_OUT. Both are driven in every state, because the last-stage
clamps hold the low side at or below 0.004 VDD while PC is low (section 4).
The delays and slews from PC to Q and Q_N over 13 slews (0.1 to 11.2 ns)
and 8 loads (1 to 20 fF), and the pin capacitances, were measured from
ngspice runs of the schematic at tt and ss by ``PYTHONPATH=.
.venv/bin/python -m studies.flop.models``, which writes the Verilog and
Liberty under build/studies/flop/models/. The slews reach 11.2 ns because a
power clock ramps for a fifth of its period.

The model was tried on the schematic by signoff's ``logic``, ``liberty`` and
``arcs`` checks with the scratch configuration studies/flop/models.toml,
which is of kind models and gives the vectors of the following paragraph.
The run and its items are given in studies/flop/results/models.rst, which is
included below.

The vectors step the phases in the order PC, PC90, PCB, PC270, each step
moving one phase up and the one opposite down, so that two neighbouring
phases are high at every step. D and D_N are base-0 on PC and move only with
it. The first cycle is not judged, because the stages first evaluate inputs
that are both low. ``legal`` and ``precharge`` cannot give this order, since
a pair must stay at (0, 0) while PC is low and the capture happens at PC90's
rise while PC is high.

.. include:: ../studies/flop/results/models.rst

The pipelined model agrees with the schematic in all 31 judged steps at tt
and ss, and its delay, slew and capacitance items pass. The sampled model
fails from step 15, the first step at which the bit taken at PC90's rise
differs from the one that Q shows, so the vectors reach the capture step.
The liberty check notes that the library has no setup or hold of D, which
the paragraph below answers.

Two figures of the model are weaker than the items show. The tables were
also compared with ngspice halfway between every pair of grid points by
studies/flop/models.py. At tt they are within 93% of the arcs check's bound
everywhere, but at ss the fall of Q_N at a slew of 9.6 ns and 12.5 fF is 4.1
ps off (table -13.61 ps, ngspice -9.50 ps), 206% of the bound, because the
delay bends between the slews of 8.0 and 11.2 ns. signoff chose other
points. The charge over swing of PC, PC90 and PCB depends on the state
(PC 2.1 to 4.9 fF at tt, PCB 3.3 to 6.1 fF at ss), so no single capacitance
lies within 1.35 times of every state. The stated figure is the geometric
mean of the least and greatest, and signoff's check, which notes that it
compares capacitance only roughly, passed it. A slew point between 8.0 and
11.2 ns would mend the first; the second belongs to the phase pins of a
power-clocked cell and is not mended here.

Constraints are taken against the rise of PC90, the clock of the first stage.
With ``vectors`` signoff's arcs check simulates no setup or hold, so the
flip-flops' constraint tables will be checked by runs of the project. For
every constraint table of every flip-flop (D and each control pair, setup and
hold) one point is run at tt and ss: the middle entry of the table, on the
extracted netlist, with the other pins driven as in the vectors above. The
pair's edge is placed at the tabulated value from PC90's 50% point, before it
for a setup (the pair's rise) and after it for a hold (the pair's fall), and
the cell must take the new level or keep the old one, judged on Q and Q_N over
the next flat top of PC. The same run with the edge 30% short of the
tabulated value must give the wrong level. A table that is too long passes
its short run, and one that is too short fails at its own value, so a
constraint taken against PC instead of PC90, or at half its value, fails.
Where the tabulated value is within 10 ps of 0, the short run moves the edge
by 10 ps, because 30% of such a value is shorter than the 5 ps step at 100
MHz. These runs come with the characterisation of the flip-flops and are not
built yet.

11. Clock scheme
================

One deck runs all three kinds of circuit on the same four phases: the rc_dff_1
shift of section 3, a chain of four rc_tginv0_1 whose complements come from
rc_ninv_1, fed by the last flip-flop's Q, and a four-stage NP domino chain
(rc_ninv_1, rc_pinv_1, rc_ninv_1, rc_pinv_1) fed by its Q_N, with the gates of
the clocked-gate study and 2 fF on every gate output (studies/flop/scheme.py).
The flip-flops give 82 bits and the eight gate outputs 152, and the wrong bits
are given in the following table (record scheme).

.. include:: ../studies/flop/results/scheme.rst

The scheme is right at tt from 32 kHz to 100 MHz and at ss up to 10 MHz. At ss
and 100 MHz the third and fourth transmission gates are wrong in 10 cycles
each (lowest 1 at 0.721 VDD, highest 0 at 0.215 VDD), while the flip-flops,
the first two gates and the domino chain are right. The same chain fed from
an ideal source was right at ss and 100 MHz in the clocked-gate study, so the
input that the flip-flop delivers is the difference. Behind the unclamped
rc_dff_4p the same 20 bits are wrong (record scheme, case rc_dff_4p), so the
last-stage clamps are not the cause. Which part of the flip-flop's output
does it (its rise late in the PC ramp, or its load) was not isolated. This
composition is listed with the failing ones of the clocked-gate study, and the
row ``rampcell:spec:clock_scheme`` stays pending with these figures.

12. Failed cases and limits
===========================

The following cases failed and stay in the tables above.

- The cited pass-transistor flip-flop (rc_dff_pal) is wrong in every bit at
  every corner, frequency and variation that was run (sections 4 and 6).
- The two-phase 2N-2N2P shift without clamps (rc_dff_2p) is wrong at 100 MHz
  at every corner, at 32 kHz, and at ff from 0.1 MHz down (section 4).
- The two-phase shift with clamps (rc_dff_2p_clamp) is wrong at 0.3 MHz and
  below at tt, at 0.1 MHz and below at ss and at 1 MHz and below at ff
  (section 4). At 1 MHz it is wrong with PCB moved by 2% or 5% of the period
  either way at tt and by -5%, -2% or +5% at ss, and at tt with 30% ramps and
  with narrower devices (section 6).
- rc_dfe_1 with last-stage pMOS of 0.6 um was wrong in 6 bits at ss, 100 MHz
  and 10% ramps (section 6). Its pMOS are 0.8 um, and the sweep at that size
  is right.
- The clock scheme is wrong in 20 of 234 bits at ss and 100 MHz, in the
  third and fourth rc_tginv0_1 stages (section 11).
- The model's fall of Q_N at ss is 206% of the arcs check's bound halfway
  between the slews of 8.0 and 11.2 ns, and no single capacitance of PC,
  PC90 or PCB lies within 1.35 times of every state (section 10).

The following were not run.

- No flip-flop netlist was extracted. The wiring capacitance of section 6 is
  an estimate, and the layout cases of section 9 were checked only by DRC and
  LVS.
- No frequency below 32 kHz or above 100 MHz was run. The ff corner was
  left out of the park runs, the clock scheme and the two-phase variations,
  and every run used one seed and no mismatch.
- Phases were skewed one at a time, and PC itself was never moved. Sine
  clocks were not run.
- The extended flip-flops were run only in the mixed chain, each fed by the
  one before it, and their controls were not swept on their own.
- The second's park ran with a maximum step of 10 us while every phase was
  held, and was not repeated with a finer step. The 1 ms park at the same
  point was, at ss (section 7).
- The changes that would lower the leakage at ss (section 5) and the part of
  the flip-flop's output that fails the clock scheme at ss and 100 MHz
  (section 11) were not run.
- Setup and hold were not measured (section 10).
