.. ----------------------------------------------------------------------------
.. template.rst  HUFT row template as drawn
.. ----------------------------------------------------------------------------

=====================
HUFT Row Template
=====================

Every HUFT cell is drawn on one row template, fixed in ``huft/tech.py``. The
row is 4.08 um tall, 12 pitches of 0.34 um, on the site ``huft12t`` of
0.46 x 4.08 um. Rows are flipped across their shared rails, so every number
below holds mirrored in the row above or below. All coordinates are in um,
with the origin at the lower left corner of the cell, and all drawn edges lie
on the 5 nm grid.

1. Site and rails
=================

The site and the supply rails are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Site
     - ``huft12t``, 0.46 x 4.08, CLASS CORE, SYMMETRY Y
   * - Cell width
     - a whole number of sites
   * - VGND rail
     - met1 0.48 wide centred on y = 0, li1 0.17 wide under it, mcon at
       x = 0.23 + 0.46 i
   * - VPWR rail
     - the same, centred on y = 4.08
   * - Marker
     - ``areaid.standardc`` equal to the cell boundary

2. Vertical bands
=================

The row is divided into the bands below. An nfet finger sits on the bottom of
the n row and a pfet finger on the top of the p row, so a narrower device
leaves its room on the channel side.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Band
     - y
     - Content
   * - n row
     - 0.235 to 0.885
     - nfet diffusion, at most 0.65 a finger
   * - channel
     - 0.885 to 2.845
     - gate contacts, li1 branches, met1 trunks on the tracks
       y = 1.19, 1.53, 1.87, 2.21 and 2.55
   * - p row
     - 2.845 to 3.845
     - pfet diffusion, at most 1.00 a finger

Gate contacts lie between y = 1.16 and 2.47. Below 1.16 the licon comes
within 0.19 of the n row (licon.14), and above 2.47 within 0.11 of psdm
(licon.9). A contact between two columns also keeps its li1 pad 0.17 from the
li1 of both columns, which holds from y = 1.23 next to a 0.65 nfet and up to
y = 2.505 next to a 1.00 pfet.

3. Wells, implants and threshold adjust
=======================================

nwell, hvtp and psdm lie above one height and nsdm below it, in every cell
but the tap cell, whose implants are given in Section 7. The height is
y = 2.665. The rules leave a window for it, given in the table below, and
2.665 is its top, because a higher edge leaves more room for p-gate contacts
under licon.9.

.. list-table::
   :header-rows: 1
   :widths: 15 30 55

   * - Bound
     - Value
     - Rule
   * - lowest
     - 2.405
     - licon.9, 0.11 above a poly licon centred on the 2.21 track
   * - highest
     - 2.665
     - difftap.8 and hvtp.4, 0.18 below the p row at 2.845 (psdm.5a alone
       would allow 2.72)

The layers are drawn as in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Layer
     - y
     - x
   * - nwell
     - 2.665 to 4.27
     - 0.19 beyond both sides, so that neighbours merge
   * - hvtp
     - 2.665 to 4.08
     - the cell width
   * - nsdm
     - -0.19 to 2.665
     - the cell width
   * - psdm
     - 2.665 to 4.27
     - the cell width

The n row lies 1.78 from the nwell (difftap.9 asks 0.34) and the p row 0.18
inside it (difftap.8 asks 0.18).

A pfet draws its own hvtp 0.18 beyond its diffusion (hvtp.4), and that box is
clipped at the cell sides, where the frame's hvtp continues it into the
neighbour. Unclipped, a pfet at the first column reached 0.045 past the side
below y = 4.025, and two such cells at the starts of rows that share VPWR put
their overhangs 0.11 apart, where hvtp.2 asks 0.38. Only nwell reaches past
the cell sides, which ``test_only_nwell_reaches_past_the_cell_sides`` holds
for every cell.

Neither deck that sign-off's ``drc`` runs judges licon.9. The KLayout deck
does not code it, and Magic checks only 0.235 from a poly contact to p
diffusion. ``make check`` therefore measures every poly licon against psdm in
every built cell with ``huft.rules``, and signoff/pending keeps the row
``rule:licon.9`` for it.

4. Columns and gates
====================

Contact columns and gates are placed by the rules, not on the site grid. The
table gives the distances that fix a cell's width.

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Distance
     - Value
     - Rule
   * - first contact column from the cell side
     - 0.26
     - half of difftap.3, licon.5a and half a licon
   * - gate pitch at a shared column
     - 0.42
     - poly.1a, licon.11a (0.05 inside ``areaid.standardc``) twice and a
       licon
   * - columns across a diffusion break
     - 0.52
     - difftap.3, with licon.5a and half a licon on both sides
   * - wide gate pitch
     - 0.68
     - li.3 on both sides of a gate contact's li1 pad
   * - gate pitch at a column that two finger widths share
     - 0.475
     - poly.4 from the narrower gate's end cap to the wider diffusion, and
       poly.7 beyond the wider gate
   * - poly, li1 and npc to the cell side
     - 0.105, 0.085 and 0.135 or more
     - half of poly.2, li.3 and npc.2

A cell's width is its last column plus 0.26, rounded up to whole sites.
Signal pins still lie on li1 track crossings (x = 0.23 + 0.46 i), so a
column or contact off a track reaches its pin by a li1 jog of up to 0.23 in
the channel.

At the 0.42 pitch a gate contact on its gate is 0.04 from the li1 of either
neighbouring column, so one li1 branch on either side is enough to break
li.3. The stack places each gate contact that a cell asks for by the first
of the choices below that fits. The first four cost no width.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Choice
     - Placement
   * - gate line
     - on the gate, where neither neighbouring column runs li1 into the
       channel
   * - supply column
     - at the channel x of a column whose nets are supplies, whose li1 ends in
       its row, joined to the gates by a poly strap 0.33 tall. The contact
       moves in to 0.32 from the cell side, so that its npc keeps 0.135.
   * - jog
     - on the gate, with each neighbouring branch stepped 0.34 aside in the
       channel around the contact. The step keeps 0.17 (li.3) from the
       0.33 pad of a one-cut column below or above it, so that no notch is
       left between them.
   * - met1 join
     - on the gate, with the neighbouring column's n and p contacts joined by
       met1 instead of a li1 branch, or with a net's one-row columns taken to
       its trunk on met1
   * - wide pitch
     - on the gate, after the gate takes the 0.68 pitch and the stack is
       placed again

Where a contact finds no place on a gate that has the 0.68 pitch already,
the neighbouring gate whose pad or poly it meets takes the wide pitch
instead. A gate at the 0.50 series pitch (Section 5) or with the wide
distance on one side only still counts as narrow and widens itself first. A
cell may leave out any choice but the wide pitch. ``huft__dff_1`` leaves out
the met1 join, because a signal column joined on met1 blocks every met1 trunk
that crosses it.

The plan also lists a gate contact in a column of its own. It is not built,
because an own column costs at least one gate pitch of 0.42 where the wide
pitch costs 0.26.

``huft__inv_1`` and ``huft__inv_2`` take their input contact at the supply
column. In ``huft__buf_4`` the input node's first column lies at the cell side,
where its branch can't step aside, so its n and p contacts are joined on met1
and the input contact stays on its gate. A column whose net is a pin of the
cell is never joined on met1, because its met1 would lie over the pin's own
access points.

A column that carries a signal in one row only runs li1 from that row to the
trunk of its net. The stack takes that branch to reach the nearest channel
track (1.19 from the n row, 2.55 from the p row) and keeps contacts clear of
it. The router keeps the rest of the branch clear of them. A contact that
lies within li.3 of such a branch from each row of one net (the output of a
NAND beside its inner gate) is passed by one of them whatever the net's
track, so the stack moves every one-row column of that net to met1. Each
then leaves its inner contact at an mcon and runs on met1 to the trunk. A
pin's net keeps its li1, and its contact takes the wide pitch instead.

The mcon of a met1 join or of a met1 branch keeps its met1 pad m1.2 from the
rail, so on a 0.42 finger it sits at 0.525 (3.555 in the p row) on a li1
stub from the contact.

A cell may also set the placement itself. A gate may be given its own
distances to its two columns (each 0.21 or more), and the first column may
lie further in than 0.26. A contact may be limited to the net's gates in one
row or to one gate, so that a net with gates in several places takes a
contact in each. Two gate contacts whose npc boxes lie closer than npc.2 get
one npc box over both, and boxes merge until no two are closer than npc.2. A
merged box stays in the contact band, so it keeps npc.4 (0.09) to the gates.

Pass gates are contacted by the transmission-gate part
(``huft/layout/gate.py``), and a cell never asks for their contacts. A pass
gate is a column whose nfet and pfet take different nets and whose
diffusions carry the same two nets. A column whose gates take the pair of
such a gate counts as one too, as the clocked inverter of a latch does. The
part places the contacts and crossings given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 35 15 50

   * - Item
     - y
     - Placement
   * - n gate contact
     - 1.19
     - on the nfet's gate, first channel track
   * - p gate contact
     - 2.21
     - on the pfet's gate, fourth channel track
   * - crossing
     - 1.70
     - where two neighbouring pass gates take swapped selects, the first
       gate's n select runs on a 0.15 poly strap to the second gate's p
       gate and takes its n contact only; the other select takes one
       contact on each of its gates

The stack places these contacts by the same choices as any other. A
crossing strap must keep poly.2 from the poly of every other net, end caps
and contact pads included, which with contacts on 1.19 and 2.21 leaves it
between 1.64 and 1.76.

5. Contacts
===========

A diffusion column carries as many licon as fit at a 0.34 pitch with 0.06 of
diffusion beyond the end cuts: one at W = 0.42, two at 0.65 and three at 1.00.
li1 covers the column with 0.08 beyond the end cuts along the column. Where
the column's net is not the rail's own, the cut next to the rail takes its
0.08 across the column instead (li.5), so that the strip keeps 0.17 from the
li1 rail.

That pad is 0.33 wide, so two signal columns side by side at the 0.42 pitch
leave 0.09 of li1 space where li.3 asks 0.17. Where two neighbouring
columns both carry contacted signal nets and their strips break li.3, the
stack leaves out the cut next to the rail in the column that holds more
cuts (the right one where they hold as many), and that column's strip keeps
its enclosure along the column. Where each holds one cut (W = 0.42), the
gate between them is widened until the strips keep li.3, which is a pitch
of 0.50. A series node that no other terminal uses (the node between the
two nfets of a NAND) takes no contact and no li1.

A column that two fingers of different width share takes only the cuts of
the narrower finger. Beyond the narrower finger's edge the wider diffusion
starts 0.15 from the narrower gate's centre, and the wider gate stands
0.475 from the narrower one (Section 4).

A gate contact is a licon with a poly pad of 0.27 x 0.33, npc 0.1 beyond the
licon on every side and a li1 pad of 0.17 x 0.33.

6. Pins
=======

Signal pins are on li1 (``li1.pin`` with ``li1.label``), labelled on a track
crossing. The pin shape is the whole li1 of its net. The router places each
pin as a li1 run on a vertical track over two or three horizontal tracks,
in the channel or over its net's own column in a row (y = 0.51 to 3.57), and
reserves the met1 pads of the run's two end crossings before it lays any
trunk. The LEF takes a pin net's met1 as an obstruction, so no met1 of the
cell comes within 0.14 of those pads, not even the pin's own.

Every signal pin offers at least two access points, which ``make check``
counts from the LEF with ``huft.views.access``. An access point is a crossing of x = 0.23 + 0.46 i and
y = 0.17 + 0.34 j where an mcon fits inside the pin and its met1 pad
(0.29 x 0.23) keeps 0.14 from all other met1 of the cell.

The supply pins are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 15 35 50

   * - Pin
     - Layer
     - Shape
   * - VGND
     - ``met1.pin`` with ``met1.label``
     - the VGND rail
   * - VPWR
     - ``met1.pin`` with ``met1.label``
     - the VPWR rail
   * - VPB
     - ``nwell.pin`` with ``nwell.label``
     - 0.17 square at (0.23, 4.08)
   * - VNB
     - ``pwell.pin`` with the pwell label (64/59)
     - 0.17 square at (0.23, 0)

The cell LEF lists the pins in the kit's order (inputs, VGND, VNB, VPB, VPWR,
outputs) and carries ANTENNAGATEAREA and ANTENNADIFFAREA on every signal pin
that reaches a gate or a diffusion. The areas are computed by the generator
from the gate and source-drain regions of its devices.

7. Tap cell
===========

``huft__tap_1`` is one site wide. Its p tap (0.315 to 0.845) and n tap
(3.235 to 3.765) lie inside their own rows, 0.17 wide at x = 0.23, each with
one licon and li1 to its rail. nwell and hvtp start at 2.665, as in every
other cell, because a tap nwell that started above or below the edge would
leave a notch or a tongue one site wide between two logic cells (nwell.2a,
nwell.1).

The tap's implants are the one exception to the common edge. The taps need
psdm over the p tap in the n row and nsdm over the n tap in the p row, the
opposite of the logic cells on either side. Each tap implant therefore ends
0.38 or more short of the edge, so that its corners keep psdm.1 and nsdm.1
against the neighbours' implants. The table gives the tap's implants.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Layer
     - y
     - Purpose
   * - nsdm
     - -0.19 to 0.19
     - meets the flipped row's nsdm across the ground rail
   * - psdm
     - 0.19 to 0.97
     - p tap, 1.695 below the edge
   * - nsdm
     - 3.11 to 3.89
     - n tap, 0.445 above the edge
   * - psdm
     - 3.89 to 4.27
     - meets the flipped row's psdm across the power rail

8. Channel routing
==================

Every logic cell is wired by the channel router from a list of nets, each
with its terminals: the inner contact of its columns in the n and p rows,
its gate contacts and its pin. A column with one net in both rows takes a
li1 branch across the channel (stepped aside where the stack jogged it), or
met1 where the stack joined it. Trunks run on the five channel tracks
(y = 1.19, 1.53, 1.87, 2.21 and 2.55) between the leftmost and rightmost
junction of their net. A trunk is drawn on li1 where it keeps li.3 to every
other net, and on met1 otherwise, with an mcon at each junction. A gate
contact off its trunk's track is reached along its gate line on li1 or met1.

Pins are placed first. A pin's run is ranked by its distance to its own
net's metal at that x, then by the heights of other nets' gate contacts
beside it, then by its length. Tracks are taken in left-edge order under the
vertical constraint graph. A net that enters a column from the p row lies
above a net that enters the same column, or one within 0.34, from the n row. A cycle in that graph is
broken by a dogleg, which splits one net into a left and a right trunk joined
at a gate line, a supply column or a point between two columns. The
constraints that the table below lists hold for every placed wire. An option
that breaks one is refused, and the search goes back to the latest placement
that caused the refusal. It stops with an error that names the cell and the
net after 200,000 placements.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Constraint
     - Value
   * - li1 and met1 to other nets, and mcon to every other mcon
     - li.3 0.17, m1.2 0.14, ct.2 0.19
   * - li1 and met1 to the cell side
     - 0.085 and 0.07
   * - a junction to other nets' junctions and access points on the
       neighbouring track
     - 0.38 or more apart in x (m1.2 between the pads of two mcon on
       tracks 0.34 apart)
   * - met1 to reserved access pads
     - 0.14, for every net
   * - gap between metal of one net
     - filled where the two sides face each other over the layer's width
       or more, refused otherwise

A channel whose nets overlap more than five deep at one x is an error that
names the cell and the density. So are a net listed twice, a terminal named
twice, a net with one terminal, a terminal that the stack does not hold and
a pin that no track reaches. A cell that fails leaves no GDS behind. Two runs
write the same bytes, whatever Python's hash seed.

``huft__tgmux2_1`` passes A0 and A1 to xi through two pass gates and restores
X by two inverters. Its select pair crosses, because S_N drives the n gate of
the A0 pass gate and the p gate of the A1 pass gate. The transmission-gate
part therefore crosses S_N in poly, with one contact on its n gate, and
gives S one contact on each of its gates (Section 4). Each pass-gate gate
sits between two li1 branches (A0, xi, A1) and takes 0.34 to the column on
its outer side and 0.46 to xi, so that both gates lie on vertical tracks
(0.69 and 1.61) and the select pins run along their own gate lines.

``huft__cfglat_1`` is one stack of four diffusions, listed in the table
below from left to right.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Diffusion
     - Devices
   * - gn, GATE, supply, gn, g
     - the two GATE inverters
   * - D, g, m, gn, yn, s, supply, RESET_B, x, m, s
     - the input pass gate, the clocked inverter (its gn column beside the
       pass gate, its s column at the supply) and the reset NAND
   * - Q, s, supply, s, t
     - the Q and t inverters
   * - supply, t, Q_N
     - the Q_N inverter

The pass gate and the clocked inverter's gn column are a crossed pair, so g
runs from the pass gate's nfet to the clocked inverter's pfet on the strap
at 1.70 and gn takes a contact on each of the two gates. gn's trunk crosses
m on met1, so m keeps a li1 branch 0.34 from both gates, and D, a pin,
stands 0.34 from the pass gate. The NAND's output lies on both sides of its
m gate, so s reaches its trunk on met1. x, yn and yp take no contact.

A pass gate's p contact lies over its n contact in one column, so the
router keeps the trunk of the p contact's net above that of the n contact's
net. Two pass gates whose selects stand the other way round make a cycle,
which a dogleg breaks as for columns.

``huft__dff_1`` is one stack of three diffusions, listed in the table below
from left to right. The slave latch lies left of the master and mirrored, so
that the nfet of every pass gate column with two contacts takes ckn. Both
crossed pairs then strap ckn, ckn reaches the channel near the n row only,
and the clock nets make no cycle. ckn drives one inverter for each latch
(ckm for the master, cks for the slave), so that no net but ckn crosses the
cell, and CLK still sees one minimum inverter.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Diffusion
     - Devices
   * - Q, s2, supply, m2, s2
     - the Q inverter and the slave inverter
   * - cks, ckn, supply, s2, yn2, ckn, m2, cks, s1, m1, supply, D, dn, ckn,
       m1, ckm, yn1, s1, supply, ckn, ckm
     - the cks inverter, the slave's clocked inverter and pass gate, the
       master inverter, the D inverter, the master's pass gate and clocked
       inverter, and the ckm inverter
   * - ckn, CLK, supply
     - the CLK inverter

Every signal column keeps its li1 branch, so nine of the thirteen gates take
the 0.68 pitch: the four gates of the two crossed pairs, and every other gate
with a contact beside a branch but the slave inverter's, which jogs.
CLK's contact lies on 2.21 at the supply column's x.

9. Abutment
===========

Sign-off places every pair of row cells side by side in every flip, up to
500 junctions on an ordinary run and 5,000 with ``--release``. The sixteen
cells built so far give 528 junctions, of which an ordinary run lays and
judges 500 (``signoff run signoff/huft.toml`` in the ``.ci/run`` of commit
b47990e, which added ``huft__dff_1``). The rest are judged only by the
release run. With the 19 row cells of the first release, the antenna diode
among them, there will be 741 junctions, of which an ordinary run judges 500
and the release run all.

10. Cell sizes
==============

The table below gives each cell's width beside the kit cell of the same
function and drive. HUFT widths are the SIZE lines of the LEF that ``make``
writes from this generator, and kit widths are the SIZE lines of the kit's
sky130_fd_sc_hd LEF. The HUFT row is 1.5 times as tall as the kit's, so a
cell of equal width has 1.5 times its area.

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 34 10 10

   * - Cell
     - Sites
     - Width
     - Kit cell
     - Sites
     - Area ratio
   * - ``huft__inv_1``
     - 3
     - 1.38
     - ``sky130_fd_sc_hd__inv_1``
     - 3
     - 1.5
   * - ``huft__inv_2``
     - 3
     - 1.38
     - ``sky130_fd_sc_hd__inv_2``
     - 3
     - 1.5
   * - ``huft__buf_4``
     - 6
     - 2.76
     - ``sky130_fd_sc_hd__buf_4``
     - 6
     - 1.5
   * - ``huft__spbuf_2``
     - 6
     - 2.76
     - none (the kit has no split buffer)
     - 
     - 
   * - ``huft__tgmux2_1``
     - 8
     - 3.68
     - ``sky130_fd_sc_hd__mux2_1``
     - 9
     - 1.33
   * - ``huft__cfglat_1``
     - 15
     - 6.90
     - ``sky130_fd_sc_hd__dlrbp_1``
     - 17
     - 1.32
   * - ``huft__dff_1``
     - 21
     - 9.66
     - ``sky130_fd_sc_hd__dfxtp_1``
     - 16
     - 1.97
   * - ``huft__tie_1``
     - 3
     - 1.38
     - ``sky130_fd_sc_hd__conb_1``
     - 3
     - 1.5
   * - ``huft__tap_1``
     - 1
     - 0.46
     - ``sky130_fd_sc_hd__tapvpwrvgnd_1``
     - 1
     - 1.5
   * - ``huft__fill_1``, ``_2``, ``_4``, ``_8``
     - 1, 2, 4, 8
     - 0.46 to 3.68
     - ``sky130_fd_sc_hd__fill_1``, ``_2``, ``_4``, ``_8``
     - 1, 2, 4, 8
     - 1.5
   * - ``huft__decap_4``
     - 4
     - 1.84
     - ``sky130_fd_sc_hd__decap_4``
     - 4
     - 1.5
   * - ``huft__decap_8``
     - 8
     - 3.68
     - ``sky130_fd_sc_hd__decap_8``
     - 8
     - 1.5
   * - ``huft__diode_2``
     - 2
     - 0.92
     - ``sky130_fd_sc_hd__diode_2``
     - 2
     - 1.5

``huft__tgmux2_1`` misses the aim of the multiplexer, which is no more area
than ``sky130_fd_sc_hd__mux2_1`` (11.26 um2, 6 of our sites). Its content
ends at 3.57, where 7 sites end at 3.22. At the 0.42 pitch throughout it
would end at 2.72 and fit 6 sites. Both pass-gate gates lie between two li1
branches and take the 0.68 pitch (first review, R1), which alone brings it
to 3.24. Setting the gates on vertical tracks and the first column at 0.35
adds 0.33 more but no site. signoff/pending holds the goal open with this
figure.

``huft__cfglat_1`` misses the aim of 14 sites. Its four diffusions at the
0.42 pitch with three breaks would end at 6.28, where 14 sites end at 6.44.
Four columns add the rest. m stands 0.34 from the pass gate and from the
clocked inverter's gn gate (0.26 more), D stands 0.34 from the pass gate
(0.13 more), and the two supply columns shared by a 0.42 and a 0.65 finger
take the 0.475 pitch (0.055 each). The content ends at 6.78.

``huft__dff_1`` misses both its bound of 16 sites, the width of
``sky130_fd_sc_hd__dfxtp_1``, and its aim of 13. Its thirteen gates with two
breaks would end at 7.02 at the 0.42 pitch. Nine gates take the 0.68 pitch
(Section 8), which brings the content to 9.36, 0.16 past 20 sites. A
20-site stack that widened only the side of each gate facing a branch found
no route, and neither did trials of other contact heights with that
widening, each stopped at a smaller search count than the router's.
signoff/pending holds both goals open with these figures.

The decap cells use the logic gate length of 0.15 and as many fingers as fit
at the 0.42 pitch (three in ``huft__decap_4`` and seven in
``huft__decap_8``), with the nfet gates tied to VPWR and the pfet gates to
VGND.

``huft__diode_2`` is an n+ diffusion in the p-well
(``sky130_fd_pr__diode_pw2nd_05v5``) under ``areaid.diode`` (81/23), tied to
the pin DIODE by four licon and one li1 plate. A neighbour may place
diffusion 0.135 from the cell side, so in 2 sites the diffusion is at most
0.65 wide, and the n row alone (0.65 tall) would give 0.4225 um2 against the
0.4347 um2 of ``sky130_fd_sc_hd__diode_2`` (plan's design review, P3). The
diffusion therefore rises from the bottom of the n row into the empty
channel, 0.65 x 0.69 from (0.135, 0.235) to (0.785, 0.925), which gives
0.4485 um2 and a perimeter of 2.68. The frame's nsdm covers it and reaches
0.135 beyond it at each side (nsd.5a asks 0.125). The li1 plate runs from
y = 0.325 to 0.935, so the pin offers four access points at x = 0.23 and
0.69 on y = 0.51 and 0.85. The LEF gives CLASS CORE ANTENNACELL and the drawn
area as ANTENNADIFFAREA 0.4485 on DIODE. The generator refuses a diffusion
that comes closer than 0.135 to either side or whose area falls under the
kit's 0.4347 um2.
