.. ----------------------------------------------------------------------------
.. design_review.rst  Review findings and what covers each
.. ----------------------------------------------------------------------------

==============================
HUFT Design Review Findings
==============================

The HUFT plan was reviewed before any cell was drawn, and a second set of
cases was raised later from the plan and the specification. This document
lists each finding with its failing case, its severity, the fix that the
plan took, and the test or run that covers it today. A finding whose part is
not built yet names the row of signoff/pending that holds it open.

1. First review
===============

The table below lists the findings of the first review, most serious first.
"CI run" means ``make check`` as run by .ci/run, whose ``signoff run`` judges
the drawn checks of every listed cell.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A gate contact on a 0.46 pitch between two li1 branches that cross
       the channel is 0.06 from each (li.3 asks 0.17). A complementary pair
       that crosses needs a free column.
     - blocks the release
     - The gate pitch widens to 0.68 there, or the contact moves to a free
       column. Since the template change the stack chooses among the
       remedies of Section 3, T1.
     - ``test_wide_gate_keeps_contact_clear_of_branches``,
       ``test_contact_between_two_pin_branches_gets_the_wide_pitch``,
       ``test_every_gate_contact_keeps_li3_to_the_routed_li1`` (every routed
       cell, ``huft__tgmux2_1`` among them); drc on every cell in the CI
       run. The select pair of ``huft__tgmux2_1`` crosses in poly instead
       of in a free column (template document, Section 8). The one-hot
       multiplexers and the storage cells stay under ``plan:cell:`` rows.
   * - R2
     - Junctions of two nets on adjacent channel tracks of one column are
       0.17 apart (ct.2 asks 0.19), their met1 pads 0.11 (m1.2 asks 0.14).
     - blocks the release
     - The router's junction blocks the neighbouring tracks of its column;
       at most three junctions in a column.
     - ``test_junction_blocks_neighbouring_tracks_of_its_column`` (one
       column, two tracks apart, and 5 nm inside and at the 0.38 reach),
       ``test_junction_blocks_a_neighbouring_access_point``,
       ``test_routed_cells_keep_junctions_of_two_nets_off_neighbouring_tracks``
       on the six routed cells; drc on them in the CI run
   * - R3
     - Without a buffer cell OpenROAD stops in repair_design (RSZ-0022) and
       clock_tree_synthesis (RSZ-0110).
     - blocks the release
     - ``huft__buf_4`` is built with the first cells.
     - ``huft__buf_4`` is MIN_BUF_CELL_AND_PORTS and CTS_BUF_LIST of the
       huft12t platform (platform document, Section 1). In the rowmix flow
       of the CI run of 34e31f6, repair_design and repair_timing ran with
       no RSZ-0022, and clock_tree_synthesis took it as root and sink
       buffer. rowmix has no clock yet, so no clock tree is built
       (CTS-0083) until ``huft__dff_1`` (``plan:cell:huft__dff_1``).
   * - R4
     - The stock flow synthesises the mapped netlist and removes or adds
       cells and buffers.
     - blocks the release
     - Yosys is skipped, every instance is dont_touch, ports are not
       buffered, no timing-driven buffer removal.
     - flow/rowmix/config.mk and keep.tcl (platform document, Section 4);
       ``huft.flow.kept`` in ``make check``, which fails a removed,
       resized or added instance other than a tap, fill or antenna diode
       (``tests/test_kept.py``); ``routed`` finds every row cell in the CI
       run
   * - R5
     - A tap centred on a rail is 0.15 from the flipped row's diffusion
       (difftap.3 asks 0.27).
     - blocks the release
     - Tap diffusion lies inside its own row. ``huft__tap_1`` draws its taps
       from 0.315 to 0.845 and from 3.235 to 3.765.
     - drc and abutment (every pair and flip, with the tap) in the CI run
   * - R6
     - A port order of inputs, outputs, supplies ties a bench's Q to a
       supply; lvs fails port_order when LEF and schematic differ.
     - degrades the studies' figures
     - The kit's order (inputs, VGND, VNB, VPB, VPWR, outputs) in every
       schematic and LEF. Benches read the order from each netlist.
     - ``test_inverter_abstract_has_kit_port_order_and_antenna``; lvs and
       lef in the CI run; ``test_deck_follows_each_subckt_port_order``
       for the ``clk_cap`` bench; other benches under the ``plan:study:``
       rows
   * - R7
     - One-hot multiplexers fail ``logic`` with two selects set, select
       moves need handover steps, and two selects set draw 67 to 353 uA.
     - blocks the release
     - One-hot legal states, x outside them in Verilog, handover vectors,
       RESET_B on cfglat_1 and the tile wiring rule.
     - ``plan:cell:huft__ohmux4_1``, ``plan:cell:huft__ohmux6_1``; the
       reset of cfglat_1 by the ``cfglat_reset`` spec rows in the CI run
   * - R8
     - The read-path study with ideal sources favours the transmission-gate
       multiplexer.
     - degrades a figure
     - Both multiplexers are driven by an inv_1 stage.
     - ``plan:study:read-path``
   * - R9
     - 7 x 7 constraint grids need about 35,000 transients a pin and corner.
     - degrades the CI budget
     - 3 x 3 grids, warm starts, side states at the corners, a 5 ps step,
       runs split per pin and table.
     - ``plan:budget:characterisation``
   * - R10
     - A CLK capacitance target against the kit's plain SPICE fails at every
       corner while dff_1 beats the extracted reference.
     - breaks use case 2
     - Extracted against extracted in one run, and against the kit's
       Liberty; the plain figure is reported beside them.
     - the ``clk_cap`` bench with the spec rows ``dff_1_clk_cap_ratio``
       (every corner) and ``dff_1_clk_cap`` (tt, 1.877 fF), judged in the
       CI run; the plain figure and dffe_1 wait in
       ``plan:study:clock-load``
   * - R11
     - With 18 row cells an ordinary run judges 500 of 666 junctions.
     - note
     - Written down in the template document, Section 9.
     - doc/template.rst; the sixteen cells built so far give 528
       junctions, of which ``make check`` judges 500; the 19 row cells of
       the first release, the antenna diode among them, will give 741

2. Second review
================

The cases below were raised from the plan and the specification without
simulation. Each is entered with what was done about it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The cell LEF carries no antenna data and the library has no antenna
       diode. A minimum input gate of 0.126 um2 on a long met2 net breaks
       the kit's ratio, and the router sees no gate area, so it repairs
       nothing.
     - blocks a routed tile
     - Every signal pin of the LEF now carries ANTENNAGATEAREA and
       ANTENNADIFFAREA from the generator's gate and source-drain regions.
       The antenna diode ``huft__diode_2`` (CLASS CORE ANTENNACELL,
       0.4485 um2 of n+ diffusion) was added after the review of the
       platform and the diode (plan's design review, P3). check_antennas on
       every routed block waits for the platform.
     - ``test_antenna_areas_match_hand_calculation`` (``huft__inv_2`` A:
       2 x 1.65 x 0.15 = 0.495 um2) for the LEF data;
       ``tests/test_diode.py`` (drawn area, LEF class and ANTENNADIFFAREA,
       access points, a diffusion 5 nm too wide) and drc, abutment, lvs and
       the diode's spec rows in ``make check``; check_antennas on the
       routed rowmix with ``huft.flow.antenna`` in ``make check``
       (``tests/test_antenna.py``; platform document, Section 2)
   * - S2
     - Select arcs of the multiplexers are characterised with ideal data
       sources. In the slice the data pin is a latch output whose resistance
       adds about 20 ps at ss, which static timing never sees, and ``arcs``
       re-simulates the same optimistic condition.
     - degrades timing
     - The characteriser drives A0 and A1 of tgmux2_1 with inv_1 while S
       and S_N are timed. ``arcs`` drives them from ideal sources and finds
       the select arcs 5 to 41% faster, so those items stand on two
       ``tool:`` rows. ``huft.characterize.path`` compares the tables with
       ngspice at every corner, and times one spbuf_2 to tgmux2_1 path of
       a slice against them.
     - ``make check`` (``huft.characterize.path``, and
       ``tests/test_path.py`` for its limits); the one-hot multiplexers on
       ``plan:rule:select-arc-drivers``

3. Template change
==================

After the first cells the template was changed so that columns are placed
by the rules and nwell and the implants share one edge. The change had its
own design review, whose findings are below with what covers each today.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At the 0.42 pitch a gate contact is 0.04 from the li1 of a
       neighbouring column, so one branch blocks it. ``huft__buf_4`` has no
       legal place for A's contact with only the wide pitch and an own
       column, and would be 7 sites wide.
     - degrades a figure
     - The stack checks each contact against both neighbouring columns and
       takes the first fitting choice of gate line, supply column, jog, met1
       join and wide pitch (template document, Section 4).
     - ``test_inverter_contact_moves_to_the_supply_column``,
       ``test_branches_jog_around_a_contact_between_them``,
       ``test_branch_at_the_cell_side_moves_to_met1``,
       ``test_contact_between_two_pin_branches_gets_the_wide_pitch``,
       ``test_contact_beside_a_one_row_column_keeps_li3_to_its_end``;
       ``test_cell_is_no_wider_than_the_kit_cell`` (``huft__buf_4`` 6 sites);
       drc and lvs on ``huft__buf_4`` in the CI run
   * - T2
     - A tap nwell off the common edge leaves a notch or a tongue one site
       wide between two logic cells.
     - blocks the release
     - The tap keeps nwell at the edge, and only its implants keep 0.38
       clear of it.
     - ``test_nwell_and_implants_meet_at_one_height``,
       ``test_tap_implants_keep_clear_of_the_edge``; abutment with the tap in
       every pair and flip in the CI run
   * - T3
     - licon.9 is judged by neither deck, so an edge at 2.30 with a contact
       at 2.21 passes ``drc``.
     - note
     - The project measures every poly licon against psdm in every built
       cell, and signoff/pending keeps a ``tool:`` row.
     - ``huft.rules`` in ``make check``;
       ``test_poly_licon_keeps_licon9_in_every_cell``,
       ``test_licon_5nm_inside_limit_fails``; ``rule:licon.9`` in
       signoff/pending
   * - T4
     - A clock-path pfet_01v8 beside a pfet_01v8_hvt at 0.43 leaves 0.28
       between gates where hvtp.3 and hvtp.4 ask 0.36, and neither deck
       reports it.
     - note
     - 0.51 pitch or a diffusion break between flavours, and an own check
       once such a pair is drawn.
     - ``plan:check:hvtp-flavour-pitch``; no pfet_01v8 is drawn yet
   * - T5
     - Magic applies 0.05 from a diffusion contact to a gate inside
       ``areaid.standardc``, and at 0.43 a stack of 13 to 17 shared gates is
       a site wider than at 0.42.
     - note
     - Gate pitch 0.42, from licon.11a.
     - ``test_columns_and_gates_of_a_shared_stack``; drc (KLayout licon.11a
       and Magic) on every cell in the CI run

4. Checks that held
===================

The first review also worked the cases below and found no fault. The drawn
template keeps each of them, and drc and abutment in the CI run judge them.
The n row lies 1.78 from the nwell and the p row 0.18 inside it, at the
edge of the template change. Poly end caps meet the mirrored row's at
exactly 0.21 (poly.2). Gate contacts are centred between 1.16 and 2.47, the
band that licon.14 and licon.9 allow at that edge, and the generator refuses
a contact outside it. The
kit's nfet_01v8 has no model below W = 0.42, and the transistor primitive
refuses a narrower nfet.

5. Channel router and multiplexer
=================================

The channel router, the stack's new placement options and the first
multiplexer had their own design review. One reviewer got only the plan, the
issue and the design decisions, and worked the cases below on the kit's
decks and on test cells built with the generator. The table lists each
finding with what the project did and what covers it today.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Two signal columns 0.42 apart (n row ``c [g] b [g] VGND``, p row
       ``b [g] b [g] VPWR``) put the li1 pads of their licon next to the
       rail 0.09 apart (li.3 asks 0.17). No built cell has two signal
       columns side by side, but every series stack (latches, flip-flops,
       NAND) will.
     - blocks the release of the storage cells
     - Neighbouring signal columns whose strips break li.3 lose the cut
       next to the rail in the column with more cuts, or, with one cut
       each, the gate between them widens to 0.50. A series node that no
       other terminal uses takes no contact (template document, Section 5).
     - ``test_one_cut_signal_columns_keep_the_series_pitch`` (0.495 widened,
       0.50 kept), ``test_two_cut_signal_columns_leave_out_the_cut_by_the_rail``,
       ``test_column_with_more_cuts_leaves_out_its_cut`` (both orders),
       ``test_review_case_trims_the_n_row_and_leaves_one_net_alone``,
       ``test_series_node_of_a_nand_takes_no_contact``,
       ``test_series_node_that_another_terminal_uses_keeps_its_contact``,
       ``test_spacing_for_a_gate_the_rows_lack_is_an_error``
   * - V2
     - Pins placed first ranked their spans by length and by other nets'
       contact heights anywhere in the cell before their own net's reach.
       A pass-gate stack with 13 pins found no route in 200,000 placements
       (101 s).
     - blocks the one-hot multiplexers
     - A pin span is ranked by its distance to its own net's metal at that
       x first, and only other nets' contacts within li1 reach of the pin
       count against it. The 13-pin stack routed in 305 placements when
       the test's stack was built once with this generator.
     - ``test_thirteen_pins_route_within_two_thousand_placements``
   * - V3
     - Two npc boxes merged into one box that lies 0.18 from a third
       contact's box (npc.2 asks 0.27).
     - blocks the release of a cell with a stepped run of contacts
     - Boxes merge until no two, merged ones included, are closer than
       npc.2. A merged box stays in the contact band, so it keeps npc.4 and
       licon.13.
     - ``test_merged_npc_box_keeps_npc2_to_a_third_box``,
       ``test_close_contacts_share_one_npc_box``
   * - V4
     - ct.2 was checked only between cuts of two nets, so a dogleg leg on
       li1 between two met1 sides on neighbouring tracks could place two
       cuts of one net 0.17 apart (ct.2 asks 0.19).
     - blocks the release of a cell that takes such a dogleg
     - ct.2 holds between every two cuts, of one net or two, and between
       the cuts of one option.
     - drc on every routed cell in the CI run; no unit test builds such a
       dogleg (the reviewer could not make the search choose one either)
   * - V5
     - Access pads are reserved at the size of an mcon's met1 pad. A
       via to met2 stacked on an access point has a larger pad, which comes
       0.121 from a junction 0.38 away on the next track. Access points of
       two pins are not judged against each other.
     - degrades the pin access figure
     - Judged by OpenROAD's pin access once the platform exists.
     - OpenROAD's pin access on rowmix, where every row cell sits in both
       orientations: ``huft.flow.pins`` found 0 of 70 cell pins without an
       access point in the CI run of 34e31f6, detailed routing ended with no
       violation, and ``routed`` ran the kit's KLayout deck and Magic on
       the block with no error
   * - V6
     - A poly crossing strap over another net's gate line was accepted.
     - blocks the release of a cell that does it
     - The stack refuses a crossing strap within poly.2 of other poly.
     - ``test_poly_crossing_over_another_gate_is_an_error``,
       ``test_poly_crossing_keeps_poly2_to_the_contact_pads``
   * - V7
     - A notch fill between two shapes of one net that face each other
       over 0.055 left a li1 neck narrower than li.1.
     - note
     - A fill narrower than the layer's width is refused, and the router
       tries another option.
     - ``test_gap_facing_over_less_than_the_width_is_refused``,
       ``test_routed_li1_of_each_net_has_no_notch_under_li3``

The reviewer also worked these cases and found no fault. The crossing
strap of ``huft__tgmux2_1`` lies 0.27 from S's poly pads (poly.2 asks 0.21).
Contacts on the 1.19 track keep npc 0.12 from the n gates and licon 0.22
from the n diffusion. The LO contact of ``huft__tie_1`` lies exactly 0.11
from psdm. The extracted ``huft__tgmux2_1`` holds eight devices, and its
strap adds 0.11 fF from S_N to xi. The junction reach of 0.38 covers every
orientation of two mcon pads on neighbouring tracks (0.361 to 0.377). Access
pads on the row tracks keep 0.155 from the rails. Side clearances add up to
the rules across every flip. ``huft__tie_1`` has no stable wrong state; with
four gates on each output it settles within 8.1 us at tt and 5.4 us at ff
after a 10 ns supply ramp. ``huft__spbuf_2`` driving eight multiplexers at
tt puts X 60 ps behind X_N for a rising A and 20 ps for a falling A.
Real OpenROAD pin access, latch and flip-flop stacks and the skew at ss and
ff were not checked.

6. Platform and antenna diode
=============================

The platform, the antenna diode and the storage cells had their own design
review before they were built, with one reviewer who got only the
requirements and the changed plan. The table lists the findings that the
platform and the diode raised, with what covers each today. Of the storage
cells, ``huft__cfglat_1`` is drawn and ``huft__dff_1`` is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - tapcell places a checkerboard, so a row's own taps leave its first
       diffusion 27.6 from a tap at d = 14.
     - degrades a figure
     - A diffusion counts a tap of its own well in its own row or in the
       row across that well, and the test of the placed taps judges the
       row ends.
     - ``huft.flow.taps`` on rowmix in ``make check`` (13.897 um in the CI
       run of 34e31f6, at a row start), ``tests/test_taps.py`` with a hand
       calculation of the checkerboard
   * - P2
     - A 300 um net driven by a cell output stays under the antenna limit,
       so no diode goes in and a test of the repair passes untested.
     - degrades a figure
     - The long net runs from an input port, a block with no repaired net
       fails, and a gate pin without ANTENNAGATEAREA fails the platform
       build.
     - ``far_in`` of rowmix (329.89 um routed, one diode inserted in the CI
       run of 34e31f6); ``huft.flow.antenna``; ``huft.flow.platform``;
       ``tests/test_antenna.py``, ``tests/test_platform.py``
   * - P3
     - The kit's diode area does not fit the n row in 2 sites.
     - note
     - The diffusion rises into the channel, 0.65 x 0.69 um (0.4485 um2).
     - ``tests/test_diode.py``; drc, lvs, lef and abutment of
       ``huft__diode_2`` in the CI run
   * - P4
     - With the diode as a nineteenth row cell, side-by-side junctions
       number 741, not 666.
     - note
     - The template document gives 741.
     - doc/template.rst, Section 9

The reviewer also confirmed that the met1 tracks of the platform are the
sky130hd tracks, and that OpenROAD snaps rows to whole 4.08 um heights.
The rowmix floorplan of the CI run lies on that grid, with its core snapped
to 12.24 um from the die origin.
