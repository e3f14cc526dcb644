.. ----------------------------------------------------------------------------
.. platform.rst  huft12t platform and the rowmix block
.. ----------------------------------------------------------------------------

==============================
HUFT Platform and Test Block
==============================

OpenROAD flow scripts place and route HUFT cells on the platform
``huft12t``. The platform is not committed. ``python -m huft.flow.platform``
builds it at run time in build/platform/huft12t from the sky130hd platform
of the installed flow scripts, the cell LEF and GDS in build/ and the tt
Liberty. Nothing of the flow scripts is copied into the repository, and the
files that the two platforms share are read where ``$FLOW_HOME`` holds them.
The block ``rowmix`` is flowed on it in every ``make check``, and its final
ODB and GDS are the ``[routed]`` block of sign-off.

1. Platform
===========

The platform's settings are given in the table below, with the reason for
each. The hand-written parts are in flow/platform.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Setting
     - Value
     - Reason
   * - Technology LEF
     - sky130hd's, with its sites unithd and unithddbl replaced by
       ``huft12t`` (0.46 x 4.08) from lef/huft12t_site.lef
     - layers, vias, spacing and antenna rules stay the kit's
   * - Cell LEF
     - one merged file of every catalogue cell
     - the build stops when a signal pin that reaches a gate in the
       schematic has no ANTENNAGATEAREA, because check_antennas never
       judges such a pin
   * - Liberty
     - the tt corner from build/lib
     - the block is timed at one corner; sign-off judges the cells at all
       three
   * - Tracks
     - li1 and met2 to met5 as sky130hd, met1 at 0.17 + 0.34 j in both
       directions
     - a 4.08 row is 12 met1 pitches, so every met1 track of a cell is a
       track of the block
   * - Power grid
     - met1 followpins 0.48 wide on the rails, met4 and met5 straps as
       sky130hd (1.6 wide, 27.14 and 27.2 pitch)
     - the rails are 0.48 wide in every cell
   * - Taps
     - ``huft__tap_1`` by ``tapcell -distance 14``
     - Section 3
   * - Fill and tie
     - ``huft__fill_8``, ``_4``, ``_2``, ``_1``, and ``huft__tie_1`` (HI
       and LO)
     - filler placement takes the widest fill first
   * - Buffer
     - ``huft__buf_4`` as MIN_BUF_CELL_AND_PORTS and CTS_BUF_LIST
     - repair_design and clock_tree_synthesis stop without a buffer
       (RSZ-0022, RSZ-0110). It is the only single-output buffer of the
       library, so hold repair inserts it too.
   * - Antenna repair
     - ``huft__diode_2`` alone after global routing, the flow's own repair
       after detailed routing
     - Section 2
   * - Parasitics, global routing layers, KLayout technology
     - sky130hd's setRC.tcl, fastroute.tcl, rcx_patterns.rules and
       sky130hd.lyt
     - the layers are the kit's

2. Antennas
===========

Every signal pin of a cell LEF carries ANTENNAGATEAREA or ANTENNADIFFAREA
from the generator's gate and source-drain regions, and ``huft__diode_2`` is
the platform's antenna cell (CLASS CORE ANTENNACELL, 0.4485 um2 of n+
diffusion). After global routing the flow's own ``repair_antennas`` would
first hop a long net to another layer with jumpers, so the library's diode
would never be placed. The platform therefore turns that repair off
(SKIP_ANTENNA_REPAIR) and runs ``repair_antennas huft__diode_2 -diode_only``
in its place, from flow/platform/repair_antennas.tcl. After detailed routing
the flow repairs and checks again as it does on sky130hd.

Sign-off does not judge antennas, so the project judges the final block
itself. flow/antenna.tcl runs OpenROAD's ``check_antennas`` on the final ODB
and writes the violations, the routed signal nets, every antenna cell with
its net, and the routed length of the long net. ``python -m
huft.flow.antenna`` fails the block when a violation is left, when no net
was judged, when no diode was inserted (the repair would then go untested),
when none was inserted on the long net, when the long net is shorter than
300 um, or when the report is missing or holds a line it can't read. It
prints one line, ``antenna rowmix: V violations, D diodes inserted, N nets
checked``.

3. Taps
=======

tapcell with ``-distance 14`` places a checkerboard. Inside the core, every
other row holds its first tap 13.8 um from its start and the rows between
them 27.6 um from it, and each row holds a tap every 27.6 um from there. The
nwell runs on across a VPWR rail and the substrate across a VGND rail, so a
p diffusion counts the n taps of its own row and of the row across its VPWR
rail, and an n diffusion the p taps of its own row and of the row across its
VGND rail. The worst case is a row start, where the first tap of the row
across lies 13.8 um along the row and 1.55 um across, 13.9 um in all, within
the 15 um that the specification allows. The first and last rows of a core
hold a tap every 13.8 um. tapcell leaves out a tap whose place a fixed cell
already takes, so the rows of rowmix are cut (Section 4) to keep both ends
clear of taps, and the row-end cells displace none.

Sign-off does not judge the tap distance of a routed block, so ``python -m
huft.flow.taps`` measures it. It reads the block's DEF and the GDS of each
master, finds the point of every diffusion that lies farthest from a tap of
its own well, to within 0.1 nm and never under the true distance, and fails
when that distance exceeds 15 um or when an input can't be read. Wells are
taken as continuous along a row, which holds once the row is filled.

4. Block rowmix
===============

``python -m huft.blocks.rowmix`` writes the netlist of rowmix from the cell
catalogue, with a fixed seed. The content is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Content
   * - Mixed network
     - every row cell twice, each input driven by the least loaded output
       of an earlier instance, so the network has no loop. Every tgmux2_1
       takes S and S_N from X and X_N of one spbuf_2.
   * - Row ends
     - the catalogue in order at the starts of rows 1 to n and at the ends
       of rows 2 to n + 1, so every row cell sits at a row end in both
       orientations, with the last cell repeated above and the first below
       each run, so every row-end cell meets another across its VPWR rail
       and across its VGND rail. 22 rows hold the 19 row cells of the first
       release.
   * - Sinks
     - every output that drives no cell input drives a diode's DIODE and an
       output port
   * - Long net
     - the input ``far_in`` enters at the left edge of the first row and
       drives GATE of ``far_gate`` (``huft__cfglat_1``, whose GATE is the
       smallest input gate of the library, 0.126 um2) at the right end of
       that row; its other inputs are driven like any other instance's
   * - Clock
     - the input ``clk`` drives the clock pin of every flop, taken from the
       ``clocked_on`` entry of the catalogue, and nothing else. Data inputs
       are driven like any other instance's.

The long net is driven from a port, so no driver diffusion raises its
antenna limit. Routed on met1 alone, its side area over the gate would be
about 2 x 330 x 0.35 / 0.126 = 1,830, where the technology LEF allows 400,
so antenna repair must insert a diode on it, and ``huft.flow.antenna`` fails
the block when it does not.

Two decap_8 placed at the starts of two rows that share VPWR once gave two
hvtp.2 errors in the kit's KLayout deck, because the hvtp enclosure of a
pfet at the first column reached 0.045 past the cell side and faced the
flipped row's 0.11 apart. Each device's hvtp is now clipped at the cell
sides, where the frame's hvtp carries it into the neighbour, and the row-end
cells of rowmix put that case before ``routed`` on every landing.

The netlist is mapped, so the flow skips Yosys (SYNTH_NETLIST_FILES), and
flow/rowmix/keep.tcl marks every instance set_dont_touch before the
floorplan. Ports are not buffered (DONT_BUFFER_PORTS = 1), global placement
is not timing-driven, so it removes no buffer (GPL_TIMING_DRIVEN = 0), and
tie cells are not copied (SKIP_REPAIR_TIE_FANOUT = 1). The floorplan is
given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Die
     - 337.64 x 114.24
   * - Core
     - 10.12 to 327.52 by 12.24 to 102.0, 22 rows of 317.4
   * - Row length
     - 11.5 tap pitches of 27.6, so that tapcell leaves 13.3 or more free
       at both ends of every row and no row-end cell displaces a tap
   * - Seed
     - OR_SEED = 5

The timing constraints are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Constraint
     - Value
   * - Clock
     - ``clk`` on the port ``clk``, period 10 ns
   * - Input delay
     - 2 ns against ``clk`` at every input other than ``clk``
   * - Output delay
     - 2 ns against ``clk`` at every output

4.1 Clock tree
--------------

Clock-tree synthesis runs as the flow scripts call it, with sink clustering
and clock net repair, and builds an H-tree of ``huft__buf_4`` from ``clk``
to the flops. CTS-0050 and CTS-0051 in the log name the root and sink
buffer. The root buffer is named ``clkbuf_0_clk`` and the buffers below it
``clkbuf_*`` (as ``clkbuf_1_0__f_clk``). The depth of the tree follows from
how far apart the sinks lie, as CTS-0023 to CTS-0035 in the log show, and
the platform sets none of CTS_CLUSTER_SIZE, CTS_CLUSTER_DIAMETER and
CTS_BUF_DISTANCE. Hold buffers, which the timing repair after clock-tree
synthesis or after global routing may insert, are named ``holdN`` and are
``huft__buf_4`` as well.

clock_tree_synthesis moves every clock pin onto a net of the tree, and ODB
refuses to disconnect a pin of a dont_touch instance. flow/rowmix/clock.tcl
therefore releases the flops before the step (PRE_CTS_TCL), and keep.tcl
marks every instance, the tree buffers included, again after it
(POST_CTS_TCL). The timing repair of the same step could resize or clone a
flop in between, which ``huft.flow.kept`` would report.

5. Checks of the block
======================

``make check`` flows rowmix and runs the checks below before sign-off.
Sign-off's ``routed`` then judges the final ODB and GDS for DRC (the kit's
KLayout deck and Magic's full rules) and LVS, and that every row cell is
used as now drawn.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Check
     - Fails when
   * - ``huft.flow.antenna``
     - Section 2
   * - ``huft.flow.pins``
     - the detailed router's pin access leaves a cell pin without an access
       point, finds no pin, or its log can't be read
   * - ``huft.flow.kept``
     - a netlist instance is removed or changes master, or the flow adds a
       cell other than a tap, a fill, an antenna diode or a ``huft__buf_4``
       that clock-tree synthesis (``clkbuf_*``) or hold repair (``holdN``)
       has named, or gives one of those names to another master
   * - ``huft.flow.taps``
     - Section 3

6. Figures
==========

The figures below come from the .ci/run of commit b47990e on a clean clone,
on 8 cores, and are printed by that run or read from its flow's reports.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Flow time, netlist to final GDS
     - 85 s (budget 300 s)
   * - Netlist instances
     - 69: two of each row cell in the mixed network, 36 at the row ends
       and ``far_gate``. Four of them are ``huft__dff_1``, each clocked
       from ``clk``.
   * - Instances added by the flow
     - 264 ``huft__tap_1``, 1679 ``huft__fill_8``, 80 ``_4``, 226 ``_2``,
       267 ``_1``, 11 ``huft__diode_2`` and 3 clock buffers
       (``huft__buf_4``), with no hold buffer
   * - Clock tree
     - ``clkbuf_0_clk`` and two buffers below it, two buffers on every path
       from ``clk`` to a flop
   * - Utilisation
     - 4.28% (1,218.0 um2 of cells other than fill in a core of 28,489.8 um2)
   * - Routed wire length
     - 4,636 um (met1 2,210, met2 605, met3 1,807, met4 12) with 291 vias
   * - Detailed routing violations
     - 0
   * - Antennas
     - seven violations after global routing, repaired by 8 diodes, and
       three more rounds of one each; the 11 diodes sit on ``far_in``, on
       ``clk`` and two nets of its tree, and on the outputs of a
       tgmux2_1, a cfglat_1 and a dff_1 at the row starts. On the final
       block 0 violations, 11 diodes inserted, 54 nets checked
   * - Routed length of ``far_in``
     - 325.97 um
   * - Pin access
     - 0 of 111 cell pins without an access point
   * - Worst tap distance
     - 13.897 um, the p diffusion of ``start15_decap_8`` at the start of
       ROW_15, as at every row start whose own first tap is 27.6 um away
   * - Sign-off ``routed``
     - 19 of 19 items passed: KLayout and Magic DRC, LVS, and every row cell
       used as now drawn
