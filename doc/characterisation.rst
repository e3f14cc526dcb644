.. ----------------------------------------------------------------------------
.. characterisation.rst  Liberty and Verilog of the HUFT cells
.. ----------------------------------------------------------------------------

======================
HUFT Characterisation
======================

The Liberty of every HUFT cell is measured by ``huft.characterize`` with
ngspice on the netlists that ``signoff extract`` writes (Magic, C only). The
device models are the kit's combined models (``libs.tech/combined``,
sky130.lib.spice), which are also the models that sign-off simulates with.
The Verilog models take their function from the cell catalogue and their
specify delays from the tt Liberty.

1. Corners
==========

The corners are the specification's, with the kit's corner names, so HUFT and
sky130_fd_sc_hd figures compare at equal conditions.

.. list-table::
   :header-rows: 1
   :widths: 15 15 15 20 35

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Liberty
   * - tt
     - tt
     - 1.80
     - 25
     - lib/huft__tt_025C_1v80.lib
   * - ss
     - ss
     - 1.60
     - 100
     - lib/huft__ss_100C_1v60.lib
   * - ff
     - ff
     - 1.95
     - -40
     - lib/huft__ff_n40C_1v95.lib

2. Conditions
=============

Delays are taken between the 50% points of the input and the output, and
transitions between 20% and 80% of VDD. The input is a straight ramp from
rail to rail, so a table slew of 10 ps is a ramp of 16.7 ps. Inputs that do
not move sit at a rail on an ideal source, except in the select arcs of
Section 4. The swept output is loaded by a capacitor, and any other output of
the cell by the smallest table load.

Every transient starts from the operating point of its input state and runs
until all outputs have settled within 2% of VDD. A transient that ends
unsettled, a crossing that does not happen, a record that ngspice did not
write, a value that is not a finite number and any ngspice error stop the
characterisation with the cell, corner and arc named, and no Liberty file is
written. ngspice runs with gear integration, a relative tolerance of 1e-4 and
a time step of at most 1/200 of the ramp or the settling time, whichever is
longer.

One ngspice process serves one cell at one corner for one group of inputs
that move together (A, or S with S_N), and loops over every side state, edge
and table point after loading the models once. It runs single-threaded in its
own folder, build/char/CORNER/CELL/GROUP. The leakage of every cell at one
corner is one more run. A pool with one worker for each core runs them all,
and the Liberty files are written only after every run has succeeded.

A cell with an input and no output (huft__diode_2) gets one run for each
input, with one rising and one falling edge at the third slew (53 ps) and no
load, which gives the pin capacitance alone. Its Liberty holds the pin and
the leakage of both states, no timing or power group, and the cell
attributes ``antenna_diode_type : "ground"``, ``dont_touch`` and
``dont_use``, so that neither synthesis nor the resizer takes it for a logic
cell.

3. Tables
=========

Delay, transition and internal energy tables are 7 x 7. The slew index is the
kit's (0.01 to 1.5 ns). The load index runs geometrically from 0.5 fF to
0.18 pF for each unit of drive, the largest load of the kit's inv_1, as
listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Cell
     - Drive
     - Largest load (pF)
   * - inv_1, tgmux2_1
     - 1
     - 0.18
   * - inv_2, spbuf_2
     - 2
     - 0.36
   * - buf_4
     - 4
     - 0.72

Every table entry is the greatest over the side states that its arc allows.
The tables of a delay and of its transition are taken separately, so both can
come from different side states. A select pin that moves both ways (S and S_N
of tgmux2_1) gets two timing groups, positive and negative unate, as the
kit's mux2 does. S and S_N are one legal pair (``S ^ S_N``), so they move
together in every transient, and each pin's delay is taken from its own
crossing.

The other figures are defined as follows.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - Pin capacitance
     - charge delivered by the input source over the whole transient, over
       VDD, at the third slew (53 ps) and the least load, in the worst side
       state; rise and fall separately, and ``capacitance`` as the greater
   * - Internal energy
     - energy from VPWR and VPB over the transient, less the leakage of the
       starting state over the same time and less C VDD\ :sup:`2` of every
       load that the output charges; an output of spbuf_2 carries the energy
       of both paths, because both switch with A
   * - Leakage
     - power from every source (supplies and inputs) at the operating point
       of each legal input state, with gmin of 1e-15 S, so that ngspice's
       default 1e-12 S does not add to it; ``cell_leakage_power`` is the mean.
       A cell with no off device (tie_1, decap, tap, fill) reads within
       1e-4 nW of zero either way, and a figure below zero is written as 0;
       one further below stops the run
   * - Largest load
     - ``max_capacitance`` of an output is the load at which its slowest
       transition table reaches 1.5 ns, ``default_max_transition``, by
       linear interpolation in load, and never more than the largest table
       load

4. Select arcs
==============

In a slice the data pins of a multiplexer are driven by cell outputs, and the
charge that the select switch draws from them slows the select arc (second
review, case 2). The select arcs of tgmux2_1 are therefore measured with A0
and A1 driven by inv_1, whose inputs sit at the opposite level on their own
supply. The data arcs (A0 and A1 to X) keep ideal sources.

Sign-off's ``arcs`` drives every side input from an ideal source, so it finds
the select delays faster than the tables. These items stay open in
signoff/pending with a ``tool:`` reason, and ``huft.characterize.path``
stands in for them in ``make check``. At every corner it simulates, in one
deck:

- a tgmux2_1 on ideal S and S_N ramps at the third slew, with A0 and A1
  driven by inv_1 and X loaded by the fourth table load, whose delay and
  transition from S and from S_N must lie within 5% or 2 ps of the table
  entry, as ``arcs`` asks of any arc;
- a slice-like path of spbuf_2 driving S and S_N, inv_1 on A0 and A1 and an
  inv_1 on X, whose delay from spbuf_2's input to X must not exceed the sum
  of the table delays through the later of S and S_N by more than that
  tolerance.

The figures of the run named below are listed in Section 7.

5. Sequential cells
===================

A latch (huft__cfglat_1) and a flip-flop (huft__dff_1) are characterised by
``huft.characterize.sequential`` from the catalogue's ``latch`` or ``flop``
entry, which names the attributes of Liberty's storage group. The latch's
Liberty holds a ``latch ("IQ", "IQ_N")`` group with enable, data_in and
clear, and the flip-flop's an ``ff ("IQ", "IQ_N")`` group with clocked_on
(CLK) and next_state (D). Q and Q_N are the functions IQ and IQ_N, and the
clock (GATE, CLK) is declared ``clock : "true"``. The arcs are listed in the
table below. Each takes the slowest side state that it allows, on the 7 x 7
tables of Section 3.

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - Arc
     - Timing type and sense
     - States measured
   * - D to Q, D to Q_N (latch)
     - combinational, positive and negative unate
     - GATE = 1, RESET_B = 1
   * - GATE to Q, GATE to Q_N (latch)
     - rising_edge, non_unate
     - GATE rising with D opposite to the stored level, RESET_B = 1
   * - RESET_B to Q, RESET_B to Q_N (latch)
     - clear (positive unate) and preset (negative unate)
     - RESET_B falling from a stored 1 (GATE = 0 with D at either level, or
       GATE = 1 with D = 1); RESET_B rising with GATE = 1 and D = 1
   * - CLK to Q (flip-flop)
     - rising_edge, non_unate
     - CLK rising with D opposite to the stored level

D of the flip-flop moves no output, so it has no arc. Its edges give its pin
capacitance and its internal energy (below).

A stored level is set by the inputs, never by an initial condition. Each
transient starts from the operating point of a vector and walks to the timed
state one input at a time, 1 ns a step, on ramps of the third slew, so no
output moves before the timed edge. The latch starts from a vector that
determines its level (GATE = 1, or RESET_B = 0). No vector determines the
flip-flop's level, because its slave latch holds while CLK = 0, so it starts
from CLK = 0 with D at the level to be stored and takes a rising CLK edge
first. That edge may move Q, so it is followed by the settling time of the
record, at the transient's load, before the next edge. The record itself
starts the same settling time after the last step of the way, because the
flip-flop's first clock inverter drives every clocked gate and is slow to
settle at ss, and the leakage that the internal energy leaves out is read
at the start of the record. The record runs 1.2 ns past
the timed ramp at the least load, and 60 ns more per pF of load, because
GATE to Q_N passes six stages and takes 0.64 ns at ss after extraction,
while the time step stays that of a combinational arc.

The constraints are found by search, each on a 3 x 3 table over the related
and the constrained pin's transition (0.01, 0.5 and 1.5 ns, the kit's index),
and the pulse widths on three related-pin transitions. A gap is measured
between the 50% points of the two edges, and every output carries the least
table load. A gap passes when the outputs end at the level that the function
gives, each output that switches does so within 1.1 times its reference
delay from the edge that moves it, and each output that must stand moves by
no more than 10% of VDD. The reference delay is taken at a far gap, half of
each ramp plus 1 ns. The constraints are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Constraint
     - Liberty group (pin)
     - Gap
     - States searched
   * - Setup (latch)
     - setup_falling (D), rise and fall
     - D edge to GATE falling
     - GATE = 1, RESET_B = 1; Q moves with D
   * - Hold (latch)
     - hold_falling (D), rise and fall
     - GATE falling to D edge
     - GATE = 1, RESET_B = 1; Q stands
   * - Recovery (latch)
     - recovery_falling (RESET_B), rise
     - RESET_B rising to GATE falling
     - D = 1
   * - Removal (latch)
     - removal_falling (RESET_B), rise
     - GATE falling to RESET_B rising
     - D = 1
   * - GATE high pulse
     - min_pulse_width (GATE), rise
     - GATE rising to GATE falling
     - D opposite to the stored level
   * - RESET_B low pulse
     - min_pulse_width (RESET_B), fall
     - RESET_B falling to RESET_B rising
     - a stored 1
   * - Setup (flip-flop)
     - setup_rising (D), rise and fall
     - D edge to CLK rising
     - CLK = 0, either stored level; Q moves at CLK or stands
   * - Hold (flip-flop)
     - hold_rising (D), rise and fall
     - CLK rising to D edge
     - CLK = 0, either stored level; Q moves at CLK or stands
   * - CLK high pulse
     - min_pulse_width (CLK), rise
     - CLK rising to CLK falling
     - CLK = 0, D opposite to the stored level
   * - CLK low pulse
     - min_pulse_width (CLK), fall
     - CLK falling to CLK rising
     - CLK = 1, D opposite to the stored level

A search first brackets the edge, starting from the neighbouring table
point's result (from three found points where they form a parallelogram)
with a first step of 8 ps, or of 32 ps from a distant point, that doubles at
most 12 times, and then bisects to
1 ps in at most 14 steps. The time step is at most 5 ps. A search that does
not bracket its edge, or would need more than 14 steps, stops the
characterisation with the cell, corner and constraint named. Side states
(the level of D in a latch's pulse, the stored level of the flip-flop) are
searched at the table's four corner points, and the rest of the table takes
the state that was worst there. The table value is the greatest over the
states searched.

Each run of a latch or flip-flop (one corner and one pin's arcs, or one
constraint table) keeps one ngspice process open through its pipe
(``ngspice -p``), loads the circuit once and sends one transient at a time,
because a search decides its next gap from the last record. The runs share
the worker pool of the combinational cells. The characteriser prints the
transients of each corner and, apart, those of the constraint searches.
``--cells`` limits a run to the named cells, whose Liberty alone is then
written.

The clock carries internal energy for the edges that move no output, as
rise_power and fall_power over its transition. A held RESET_B = 0 changes
what GATE drives, so the latch's GATE has one group for ``RESET_B`` and one
for ``!RESET_B``, each the greatest over its states. CLK of the flip-flop has
one group, the greatest over the edges of both senses with D held at the
stored level, so that neither latch changes. A falling edge with D against
Q moves no output either, but it flips the master, and is left out, as the
``clk_cap`` bench leaves it out. D of the flip-flop moves
no output, so it carries a group of the same form, the greatest over all
eight states. Leakage is given for every input vector, and for both stored
levels where the cell holds (GATE = 0 and RESET_B = 1 for the latch, every
vector for the flip-flop), with ``when`` naming the outputs. Each such state
is reached by its input sequence and then held for 1 ms before the supply
current is read.

The constraints of the latch were checked once against a separate batch
ngspice sweep, outside the characteriser, on the schematic at tt with both
slews at 10 ps: setup of a rising D found 14 ps, and the sweep at 1 ps steps
put the 10% push-out of Q_N between 13 ps (10.4%) and 14 ps (7.5%). At 7 ps Q
never rose, and at 28 ps the push-out was 0.2%.

6. Verilog
==========

verilog/CELL.v holds one module for each cell, with the ports in the order
of the LEF and the schematic. The function comes from the cell catalogue,
never from the layout or from Liberty's function text. Outside the legal
states (tgmux2_1 with S equal to S_N) the output is x. Each arc's specify
delay is the tt Liberty's ``cell_rise`` and ``cell_fall`` at the third slew
(53 ps) and the third load, and a select pin takes the greater of its two
timing groups. The point is written in the first lines of every file.
A cell with no output (huft__diode_2) gets a module with its ports only.

A latch (huft__cfglat_1) takes its state from the ``latch`` entry of the
catalogue, which names Liberty's enable, data_in, clear and preset, each as one
input pin or its inverse. The state is held in IQ and IQ_N, and Q and Q_N are
Liberty's functions of them. Clear is stronger than the enable, and clear and
preset together give x. An unknown control gives x unless both of its levels
would leave the same state, as in the kit's latch primitives, and a failed
timing check sets the state to x through a notifier.

A flip-flop (huft__dff_1) takes its state from the ``flop`` entry, which names
Liberty's clocked_on and next_state in the same way. The model keeps the
clock's last level, and IQ takes D when the clock moves from 0 to 1. An edge
through x (0 to x, or x to 1) gives x unless D already equals the state, as
in the kit's flip-flop primitives. The clock's edge is the one edge path
(``posedge CLK => (Q +: D)``), and D has no path.

The paths take the delay point above. The data pin is a level path
(``D +=> Q``), the enable an edge path (``posedge GATE => (Q +: D)``), and a
clear or preset a level path with the sense of its Liberty group, so that a
clear released while the latch is open takes its ``cell_rise``. The timing
checks are listed below. Each is taken at the second slew of the related pin
and the second slew of the constrained pin, and the point is written in the
first lines of the file.

.. list-table::
   :header-rows: 1

   * - Check
     - Liberty group (pin, related pin)
     - Table
   * - ``$setuphold(negedge GATE, D, ...)``
     - setup_falling, hold_falling (D, GATE)
     - the larger of rise_constraint and fall_constraint
   * - ``$recrem(posedge RESET_B, negedge GATE, ...)``
     - recovery_falling, removal_falling (RESET_B, GATE)
     - rise_constraint
   * - ``$width(posedge GATE, ...)``
     - min_pulse_width (GATE, GATE)
     - rise_constraint
   * - ``$width(negedge RESET_B, ...)``
     - min_pulse_width (RESET_B, RESET_B)
     - fall_constraint
   * - ``$setuphold(posedge CLK, D, ...)``
     - setup_rising, hold_rising (D, CLK)
     - the larger of rise_constraint and fall_constraint
   * - ``$width(posedge CLK, ...)``
     - min_pulse_width (CLK, CLK)
     - rise_constraint
   * - ``$width(negedge CLK, ...)``
     - min_pulse_width (CLK, CLK)
     - fall_constraint

A negative hold or removal is written as read, while the function uses the
undelayed inputs. The first four checks are the latch's, the last three the
flip-flop's. Icarus Verilog ignores timing checks, so neither sign-off
nor the tests exercise the notifier.

7. Figures
==========

The figures below come from ``.ci/run`` on a clean clone of commit b47990e,
on 8 cores, with the Liberty that is committed.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Runs
     - 33
     - 33
     - 33
   * - Transients
     - 3,435
     - 3,538
     - 3,326
   * - Of which constraint searches (cfglat_1 and dff_1)
     - 1,301
     - 1,404
     - 1,192
   * - ngspice time, summed over runs (s)
     - 1,102
     - 1,160
     - 1,231
   * - Select delay and transition on ideal ramps, table against ngspice
     - +0.0 to +0.9%
     - -0.0 to +0.4%
     - +0.1 to +1.0%
   * - Slice path, tables against ngspice
     - +4.3 to +33.1%
     - +5.2 to +33.2%
     - -0.1 to +33.4%

The whole characterisation took 459 s on 8 workers, against the plan's budget
of 10 minutes, and the constraints took 3,897 transients at the three
corners, against 7,000 for the library. The constraint tables of dff_1 are
the longest runs, so they set the time.

The table below gives the main figures of ``huft__dff_1`` from the committed
Liberty. CLK to Q is read at the point that the Verilog model takes (53 ps
on CLK, 3.56 fF on Q). Setup and hold are given at 10 ps on both pins.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - CLK to Q, rise and fall (ps)
     - 402, 447
     - 693, 767
     - 276, 304
   * - Setup, D rising and falling (ps)
     - 143, 122
     - 250, 232
     - 97, 80
   * - Hold, D rising and falling (ps)
     - -38, -29
     - -74, -33
     - -23, -26
   * - CLK high and low pulse at 10 ps (ps)
     - 184, 358
     - 346, 632
     - 115, 239
   * - CLK capacitance, rise and fall (fF)
     - 1.859, 1.855
     - 1.813, 1.804
     - 1.897, 1.894

In sign-off's ``arcs`` every delay, transition, capacitance, leakage and
energy item passed except the select delays and one select transition of
tgmux2_1, which lie 5 to 41% above the ideal-source figures (Section 4). All
126 items of cfglat_1 and all 56 of dff_1 passed, their setup, hold,
recovery, removal and pulse widths among them: at each, the cell worked at
the table value plus the tolerance and was disturbed 30% short of it. dff_1's
CLK energy at tt reads 55.0 fJ in Liberty against 54.0 fJ in sign-off's
ngspice.

The ``clk_cap`` bench of the same run gives dff_1 a worst-edge CLK
capacitance of 1.858 fF at tt, 0.915 of the extracted dfxtp_1's at the worst
corner, under the kit's tt Liberty value of 1.877 fF. At ss dff_1 misses the
target, with 1.813 fF in its Liberty against 1.718 fF for dfxtp_1 in the
kit's ss Liberty. At ff it meets it, with 1.897 fF against 1.937 fF.
``huft.characterize.clockcap`` finds the tt Liberty within 0.1% of the bench
on both edges.

The extracted dff_1 is also above the kit's plain dfxtp_1 netlist,
re-simulated, at every corner. That netlist gives 1.331, 1.288 and 1.365 fF
at tt, ss and ff in the runs of the HUFT Design Review (Section 5, finding
C2), against 1.859, 1.813 and 1.897 fF in dff_1's Liberty. The plain
netlist holds no wiring, so this comparison is not like for like and is not
a target. The like comparison, dff_1's schematic against the plain netlist,
belongs to the clock-load study, which has not been run.

The slice tables overstate the path because they add the later select's
delay. spbuf_2 drives S through two stages and S_N through one, so S_N
arrives first, and its pass transistors start the switch before S does.
