=============
Design review
=============

Before any design work, the librampcell architecture was searched for
concrete failing cases, and the librampcell design review lists what was
found. A second reading of the architecture later added three cases. This
document keeps the result: each failing case, its severity, the fix or the
reason for none, and the test or run that covers it. A finding whose part is
not built yet says what it waits for and gives its row in signoff/pending.
Findings are numbered within the sections of this document, and the origin
of each one says where it was found.

1. First round
==============

The findings of the first round of the librampcell design review (its
section 2) are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 12 27 7 24 25

   * - No.
     - Origin
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1.1
     - librampcell design review, section 2.1
     - Energy and leakage drawn through PC and PCB. A Liberty energy counted
       from every source, PC included, can fall outside the factor of 1.35
       that ``arcs`` allows if ``arcs`` counts the supplies only.
     - high
     - Liberty energy and leakage follow the definition of ``arcs``, learnt
       from a run of ``--only arcs`` on the first characterised cell.
       Clock-source energy goes to the chain_energy bench.
     - The arcs items of rc_tginv0_1 at tt and ss. The first
       characterisation showed that ``arcs`` counts energy from VDD and VSS
       only and leakage from every source (characterisation report,
       section 3). The energy and leakage items pass at both corners.
   * - 1.2
     - librampcell design review, section 2.2
     - One precharge key for every cell names a PC pin that rc_tginv1_1
       lacks, and lets base-1 inputs rise during evaluation.
     - high
     - ``legal`` and ``precharge`` are set for each cell from the base of its
       inputs.
     - The logic items of rc_tginv0_1 at tt and ss, which pass with
       ``legal = "A ^ A_N"`` and ``precharge = "!PC"``. The other clocked
       cells are pending.
   * - 1.3
     - librampcell design review, section 2.3
     - Flip-flop data as a complete-inverse pair: D_N is base-1 and rises
       while the master evaluates.
     - high
     - Flip-flops take logic-inverse pairs, both base-0.
     - Not built yet: dff_sequence and the logic of rc_dff_1 (pending
       ``rampcell:spec:sequence_rc_dff_1`` and the rc_dff_1 rows).
   * - 1.4
     - librampcell design review, section 2.4
     - A single-rail RESET_B cannot switch on the other side's nMOS network.
     - high
     - Reset, set, enable and scan controls are logic-inverse pairs.
     - Not built yet: the logic of rc_dfr_1, rc_dfs_1 and rc_sdfr_1 (pending).
   * - 1.5
     - librampcell design review, section 2.5
     - A fault patch that no build carries into the layout is not caught,
       and a whole-flow build for each fault overruns CI.
     - high
     - Each ``[[fault]]`` rebuilds only its cell (``make cell CELL=...``), and
       the synthesiser draws a port with no device as a pin alone.
     - The faults items ``tginv0_pmos_removed`` (caught by logic) and
       ``pc_rail_on_vdd`` (caught by lvs), the test
       ``test_port_with_no_device_is_a_pin_alone``, and the time of the
       faults check in the signoff output that ``.ci/run`` prints.
   * - 1.6
     - librampcell design review, section 2.6
     - Liberty files with one name in build/ and another in lib/ leave
       ``rebuilt`` with no pair.
     - medium
     - Both are named ``rampcell_tt_1p20V_25C.lib`` and
       ``rampcell_ss_1p08V_125C.lib``.
     - The rebuilt items, which compare both characterised Liberty files
       with the committed ones.
   * - 1.7
     - librampcell design review, section 2.7
     - The NP domino at ss and 10 MHz, where floating nodes leak fastest.
     - medium
     - The row stays at 10 MHz. A miss is answered by a clamp, never by a
       change of frequency.
     - Not built yet: np_domino_sine at tt and ss (pending).
   * - 1.8
     - librampcell design review, section 2.8
     - Flip-flop constraint searches of some 38,000 transients overrun the
       CI budget.
     - medium
     - One search for each pair, 3 by 3 tables, neighbouring starts and many
       transients in one ngspice process.
     - Not built yet: the characterisation time of rc_sdfr_1 at ss.

2. Second reading
=================

Three more cases came from a second reading of the librampcell architecture.
Each was checked by the shortest simulation that could show it, except the
second, which needs a flip-flop. Figures below are from ``signoff run
signoff/rampcell.toml`` on the extracted rc_tginv0_1 at tt and ss, unless a
schematic run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 12 27 7 24 25

   * - No.
     - Origin
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 2.1
     - Second reading of the librampcell architecture
     - A clock scheme with PCB held high across the PC rise, which a
       flip-flop probe needed, leaves the transmission gates wrong. The case
       holds: with A at 1, Y charges through the nMOS and floats at 0.63
       VDD, and every cycle is wrong (6 of 6 at 10 MHz, 60 of 60 at
       100 MHz, at tt and ss). On complementary PC and PCB no cycle is wrong.
     - high
     - Complementary PC and PCB stay the library's only scheme, and the
       template keeps its two rails. Another scheme is accepted only when one
       bench runs a flip-flop, a transmission-gate chain and an NP domino
       chain on the same clocks at tt and ss.
     - Rows ``tg_complementary_wrong_10mhz`` and ``_100mhz`` (bench
       tg_held_pcb, binding), ``tg_held_pcb_wrong_10mhz`` and ``_100mhz``
       (stretch, a record of the rejected scheme). Still open: row
       ``clock_scheme`` is pending until the flip-flop study.
   * - 2.2
     - Second reading of the librampcell architecture. The same case is
       section 4.4 of the librampcell design review.
     - The legal rule ``D ^ D_N`` at all times excludes the return of both
       members to 0 with PC, which real data makes, so a master that needs D
       high after PC falls would pass.
     - high
     - For rc_dff_1, ``legal`` requires one member high while PC is high and
       both low while PC is low. Hold is to be measured on the return to 0,
       and dff_sequence is to be driven from another flip-flop's outputs.
     - Not built yet: the rule stands in the rc_dff_1 entry of
       signoff/rampcell.toml. Nothing was simulated, because no flip-flop
       exists. Pending with the sequence rows.
   * - 2.3
     - Second reading of the librampcell architecture
     - An input of rc_tginv0_1 that switches after PC has risen leaves Y at
       VDD where it should be 0. The case holds: Y stays at 1.01 VDD until
       PC falls. The least setup of A and A_N before the middle of the PC
       rise is 0.95 ns for a 2 ns ramp and 9.86 ns for a 20 ns ramp at tt.
     - high
     - The setup of every transmission-gate input against its power-clock
       ramp goes into Liberty and into the Verilog timing checks, so that
       timing analysis reports a late input.
     - Not built yet: row ``tg_input_setup`` is pending until the
       characteriser writes the constraint. Rows ``tg_least_setup_2ns`` and
       ``tg_least_setup_20ns`` (bench tg_late_input, stretch) record the
       measured least setup.

The control run of finding 2.1 also showed that a 0 on Y floats above VSS
after A_N falls during the PC rise. On complementary PC and PCB the highest
floating 0 is 0.381 VDD at 10 MHz and 0.342 VDD at 100 MHz at tt, and 0.375
VDD and 0.324 VDD at ss. These are rows ``tg_floating_low_10mhz`` and
``tg_floating_low_100mhz`` of bench tg_held_pcb (stretch) in ``signoff run
signoff/rampcell.toml``. The same bench drives a 1 on a second rc_tginv0_1,
whose lowest level on the flat top of PC is 0.995 VDD or more at both corners
and frequencies (rows ``tg_single_high_10mhz`` and ``_100mhz``), and it counts
a cycle wrong when either output leaves its half of the swing, so an output
stuck at 0 is wrong in every cycle. In a chain the floating 0 is the chain's
0, and at these levels it fails ``tg_driven_low`` (0.1 VDD at most).

3. Router and clamped gates
===========================

The channel router and rc_tgo21ai_1 answer four findings of the second and
third rounds of the librampcell design review (its sections 4 and 5), on the
router, the flip-flop stage and the clamped gates. They are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 12 27 7 24 25

   * - No.
     - Origin
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 3.1
     - librampcell design review, section 4.1
     - The pMOS sources of a flip-flop master lie on PCB in the pMOS row,
       and a Metal1 drop to the PCB rail below the nMOS row meets the VSS
       contact of the same column, so every flip-flop would stop in the
       router.
     - high
     - A phase terminal in the far row gets a trunk on the track next to its
       rail (PCB on the lowest), joined to the rail by a Metal2 strap.
     - The layout cases case_dff16 and case_pcb_source, built in
       ``test_flip_flop_supply_reaches_its_rail_by_a_trunk`` and
       ``test_pcb_source_in_the_far_row``. Their drc and lvs pass in
       ``make cases`` (synthesiser report, section 3.1). Still open: drc and
       lvs of rc_dff_1, pending until the flip-flop is built.
   * - 3.2
     - librampcell design review, section 4.2
     - Pin landings on trunk heights sit half a pitch off the block's
       Metal3 tracks, and a landing sized for one via is below the least
       Metal2 area of 0.144 um2.
     - high
     - The router reserves a free Metal2 landing of 0.66 um by 0.22 um on a
       track at every pin, 0.21 um from any other Metal2, and the block
       script offsets its Metal1 and Metal3 tracks by 0.21 um.
     - ``test_every_pin_has_a_free_landing`` on rc_tginv0_1, rc_tgo21ai_1
       and every layout case. Not built yet: the block script and the
       ``routed`` check (pending ``rampcell:routed``).
   * - 3.3
     - librampcell design review, section 5.2
     - Two clamp devices of 0.15 um by 1.0 um in series leave the 0 of
       rc_tgo21ai_1 too high at ss and 100 MHz with (B1, A1, A2) = (1, 1, 0).
     - high
     - The clamp network is sized on the schematic with pairs made by
       rc_ninv_1 and an rc_ninv_1 load before the layout. Of the sizes run,
       only 0.30 um by 0.3 um kept every flat-top 0 within 0.1 VDD at ss and
       100 MHz (highest 0.045 VDD), and it is the size drawn.
     - The clamp sizing study of rc_tgo21ai_1 (``python3
       studies/tgo21ai_clamp/run.py``), then logic and arcs of rc_tgo21ai_1
       at tt and ss. The study's levels for 0.15 um by 1.0 um and 0.5 um
       (0.381 and 0.235 VDD at the start of the flat top) do not match the
       0.19 and 0.08 VDD of the librampcell design review, section 5.2. Not
       built yet: o21ai_vectors on the extracted netlist (pending
       ``rampcell:spec:o21ai_wrong``).
   * - 3.4
     - librampcell design review, section 5.4
     - A clamped output modelled as three-state expects a float that the
       clamp never leaves.
     - high
     - rc_tgo21ai_1 is modelled as Y = PC & !(B1 & (A1 | A2)), always
       driven.
     - A scratch ``--only logic`` run of that model on the schematic, then
       logic, liberty and arcs of rc_tgo21ai_1 at tt and ss. rc_tginv0_1
       keeps its three-state model until its clamp is added.

4. Clocked gates on the schematic
=================================

The clocked-gate study (studies/gates/, reported in Clocked gates on the
schematic) answers five findings of the third and fifth rounds of the
librampcell design review (its sections 5 and 7), on the clamps of the
transmission gates, the pairs that feed them and the order in which their
inputs settle. They are listed in the following table. Every figure comes
from ``python -m studies.gates.run``, as that report gives it.

.. list-table::
   :header-rows: 1
   :widths: 5 12 27 7 24 25

   * - No.
     - Origin
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 4.1
     - librampcell design review, section 5.1
     - The pMOS clamp of rc_tginv1_1, the mirror of rc_tginv0_1's, is too
       weak to hold its 1 at ss and 100 MHz.
     - high
     - The clamp, returned to PC, was sized together with the gate's pMOS at
       tt and ss and 1, 10 and 100 MHz, with A from rc_ninv_1, A_N from
       rc_pinv_1 and an rc_pinv_1 load. Every clamp of 0.3 um length was
       wrong at ss and 100 MHz, and the cell takes 1.0 by 0.13 um (margin
       0.086 VDD there).
     - The sizing table of rc_tginv1_1 (Clocked gates on the schematic,
       section 4.2). Not built yet: tg_trapezoid and tg_into_np on the
       extracted netlist (pending ``rampcell:spec:tg_wrong_100mhz`` and
       ``rampcell:spec:tg_into_np_wrong``).
   * - 4.2
     - librampcell design review, section 5.3
     - A bench fed by ideal pairs hides the late complement that rc_ninv_1
       makes, which lifts the 0 of rc_tginv0_1 at ss and 100 MHz.
     - high
     - Every circuit of the study makes its pairs with rc_ninv_1 and
       rc_pinv_1 on the same clocks, and only the first stage is fed from
       the ideal base-0 source.
     - The circuits of studies/gates/run.py and every table of Clocked gates
       on the schematic. Not built yet: tg_trapezoid and tg_into_np, which
       must build their pairs the same way.
   * - 4.3
     - librampcell design review, section 7.1
     - The clock-gated gates are the paper's predischarge circuit fed with a
       base-0 input, not its transmission gates with complete-inverse
       controls.
     - high
     - The cells keep the paper's controls, and only the clamp returns to
       the opposite clock. The clamp-to-rail and clock-gated forms are study
       rows with their levels and energy.
     - The forms table (Clocked gates on the schematic, section 5), in which
       every form is right at tt and ss from 1 to 100 MHz and the clamp to a
       rail draws far more from its sources than the other two.
   * - 4.4
     - librampcell design review, section 7.2
     - A domino output settles late in the PC ramp, so a transmission gate
       that it drives on the same clock follows the clock the wrong way, and
       rc_ninv_1 into rc_tginv1_1 into rc_pinv_1 was wrong in 11 of 18
       cycles.
     - high
     - Each domino gate carries a clamp gated by its input (a pMOS from VDD
       in rc_ninv_1, an nMOS to VSS in rc_pinv_1), which mends that stage at
       tt and ss from 1 to 100 MHz. The compositions that still fail are
       listed with their figures and the changes tried on them, and the
       drive table names each of their edges.
     - The domino-clamp, composition, drive and mending tables of Clocked
       gates on the schematic (sections 3 and 6). Still failing there, at ss
       and 100 MHz only: rc_pinv_1 into rc_tginv0_1, and the four-stage
       rc_tginv1_1 chain. Not built yet: tg_into_np and tg_trapezoid on the
       extracted netlist.
   * - 4.5
     - librampcell design review, section 7.3
     - A base-0 input left floating between the rails while PC is low turns
       on a clamp returned to PCB, which conducts into Y while the gate's
       nMOS holds it at PC.
     - high
     - Every output that can drive a transmission-gate input is held at its
       base level while PC is low. The transmission and domino gates drive
       their outputs in every state, so only the flip-flop outputs remain,
       and the flip-flop study must show a last-stage clamp or keeper.
     - The parked table of Clocked gates on the schematic (section 7), with
       the PC and PCB currents of a parked rc_tginv0_1 with A at 0.42 V and
       0.48 V, and the park runs of the flip-flop study with
       transmission-gate loads (row 5.4). Not built yet: the standby bench
       (pending ``rampcell:spec:standby_rc_dff_1`` and the other standby
       rows).

5. Four-phase flip-flop on the schematic
========================================

The flip-flop study (studies/flop/, reported in Four-phase flip-flop on the
schematic) answers four findings of the fourth and fifth rounds of the
librampcell design review (its sections 6 and 7) and two of its second round
(section 4). They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 12 27 7 24 25

   * - No.
     - Origin
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 5.1
     - librampcell design review, section 6.1
     - The high output of the last stage follows PC down only until its pMOS
       cuts off, so Q or Q_N floats while PC is low, and a driven model
       that expects 0 there fails.
     - high
     - rc_dff_1 has two clamps on its last stage, nMOS of 0.15 um from Q and
       Q_N to VSS gated by PCB, and is modelled with driven outputs,
       Q = PC & IQ_OUT and Q_N = PC & !IQ_OUT, where PC's rise loads
       IQ_OUT from the bit that PC90's rise took.
     - The forms table (Four-phase flip-flop on the schematic, section 4):
       without clamps Q or Q_N floats at 0.15 to 0.38 VDD while PC is low,
       and with them at most 0.004 VDD, at tt, ss and ff from 32 kHz to 100
       MHz. The scratch model run of section 10 of that report, in which
       the driven model agreed with the schematic in all 31 judged steps
       at tt and ss. Not built yet: logic:rc_dff_1 on the extracted
       netlist.
   * - 5.2
     - librampcell design review, section 6.2
     - With ``vectors`` signoff simulates no setup or hold, so a constraint
       taken against the wrong phase, or at half its value, passes CI.
     - high
     - Constraints are taken against the rise of PC90, and the project's own
       runs check one point of every constraint table: the cell works at the
       tabulated value and fails 30% short of it.
     - Not built yet: the constraint runs, described in section 10 of
       Four-phase flip-flop on the schematic, come with the flip-flops'
       characterisation (pending ``rampcell:spec:sequence_rc_dff_1`` and the
       rc_dff_1 rows).
   * - 5.3
     - librampcell design review, section 6.4
     - With trtol = 1 and a maximum step of 1/400 of the period, a clamped
       four-phase shift at ss, 0.1 MHz and PCB 5% early showed 48 wrong bits
       that a step of 1/2000 removed.
     - high
     - Every deck of the study states its options and uses trtol = 1 and a
       maximum step of 1/2000 of the period, and one set of runs of each
       table was repeated with the step cut by five.
     - The time-step table (Four-phase flip-flop on the schematic, section
       7), and ``test_deck_step_coarser_than_2000_points_fails`` with the other deck tests
       in tests/test_flop_study.py.
   * - 5.4
     - librampcell design review, section 7.3
     - A flip-flop output floating near the pMOS threshold turns on the
       clamp of the rc_tginv0_1 that it drives, from PCB into Y.
     - high
     - The last-stage clamps of rc_dff_1 hold Q and Q_N at 0 while PC is
       low.
     - The park table (Four-phase flip-flop on the schematic, section 5):
       with each output loaded by rc_tginv0_1, the loads' PCB current is at
       most 0.072 nA at ss behind rc_dff_1, against 0.367 nA behind the
       unclamped rc_dff_4p. Not built yet: the standby bench (pending
       ``rampcell:spec:standby_rc_dff_1``).
   * - 5.5
     - librampcell design review, section 4.3
     - The deepest legs of the extended flip-flops have two or three devices
       in series, so at the widths of rc_dff_1 they may not decide in time.
     - high
     - The series devices are 0.74 um wide (two deep) and 0.88 um (three
       deep, rc_sdfr_1), the last-stage pMOS of rc_dfe_1 are 0.8 um, and
       every extended flip-flop runs in a mixed chain under the same
       corners, frequencies, skews, ramps, widths and wiring as rc_dff_1.
     - The conditions table (Four-phase flip-flop on the schematic, section
       6), with the case that rc_dfe_1 got wrong at its first size. Not
       built yet: dff_sequence of every flip-flop (pending
       ``rampcell:spec:sequence_rc_dfr_1`` and the other sequence rows).
   * - 5.6
     - librampcell design review, section 4.4
     - A logic-inverse pair is (0, 0) while PC is low, so a ``legal`` of
       D ^ D_N never lets signoff apply the real base-0 sequence.
     - high
     - The four phases step in an order that ``legal`` and ``precharge``
       cannot reach, so rc_dff_1 takes ``vectors`` with the real sequence of
       phases and pairs.
     - The scratch model run (Four-phase flip-flop on the schematic, section
       10): a model that shows the bit taken at PC90's rise at once fails
       logic from step 15, so the vectors reach the capture step. Not built
       yet: logic of every flip-flop on its extracted netlist.
