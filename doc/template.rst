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

Gate contacts are centred on the tracks from 1.19 to 2.21. Below 1.19 the
licon comes within 0.19 of the n row (licon.14). Above 2.21 the next track,
2.55, puts the licon within 0.11 of psdm (licon.9).

3. Wells, implants and threshold adjust
=======================================

The edges below are the same in every cell but the tap cell, whose implants
are given in Section 7. They were first drawn at one height of 2.04. psdm
was then raised to 2.72 so that gate contacts on the track at 2.21 keep
licon.9, and 2.72 is the lowest edge that still encloses the p row by 0.125
(psdm.5a).

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Layer
     - y
     - x
   * - nwell
     - 2.04 to 4.27
     - 0.19 beyond both sides, so that neighbours merge
   * - hvtp
     - 2.04 to 4.08
     - the cell width
   * - nsdm
     - -0.19 to 2.04
     - the cell width
   * - psdm
     - 2.72 to 4.27
     - the cell width

The n row lies 1.155 from the nwell (difftap.9 asks 0.34) and the p row
0.805 inside it (difftap.8 asks 0.18).

4. Columns and gates
====================

Contact columns sit on the site boundaries, x = 0.46 i, and gates on the
vertical tracks between them, x = 0.23 + 0.46 i. The first column of a cell
is at x = 0.46. The table gives the distances that fix a cell's width.

.. list-table::
   :header-rows: 1
   :widths: 55 15 30

   * - Distance
     - Value
     - Rule
   * - diffusion beyond a contact column
     - 0.125
     - licon 0.085 and licon.5a
   * - diffusion to the cell side
     - 0.135 or more
     - half of difftap.3
   * - poly to the cell side
     - 0.105 or more
     - half of poly.2
   * - li1 to the cell side, rails aside
     - 0.085 or more
     - half of li.3
   * - column gap across a diffusion break
     - 0.92
     - difftap.3 on the column grid
   * - gate pitch with a contact on the gate line between two branches
     - 0.68
     - li.3

A cell's width is its last column plus 0.125 plus 0.135, rounded up to whole
sites. A one-finger inverter is 3 sites wide, and every further finger adds
one site.

A gate contact is never placed on a gate line next to a column whose li1
branch crosses the channel, because the two li1 shapes would be 0.06 apart
where li.3 asks 0.17. The contact goes to a free column instead (the column
position of a supply net, whose li1 does not enter the channel), with its
poly pad joined to the gate by a strap 0.33 tall, or the branch steps aside
in the channel, as the input node of ``huft__buf_4`` does.

5. Contacts
===========

A diffusion column carries as many licon as fit at a 0.34 pitch with 0.06 of
diffusion beyond the end cuts: one at W = 0.42, two at 0.65 and three at 1.00.
li1 covers the column with 0.08 beyond the end cuts along the column. Where
the column's net is not the rail's own, the cut next to the rail takes its
0.08 across the column instead (li.5), so that the strip keeps 0.17 from the
li1 rail.

A gate contact is a licon with a poly pad of 0.27 x 0.33, npc 0.1 beyond the
licon on every side and a li1 pad of 0.17 x 0.33.

6. Pins
=======

Signal pins are on li1 (``li1.pin`` with ``li1.label``), labelled on a track
crossing. The pin shape is the whole li1 of its net. Every signal pin offers
at least two access points, which ``make check`` counts from the LEF with
``huft.views.access``. An access point is a crossing of x = 0.23 + 0.46 i and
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
one licon and li1 to its rail. Across the ground rail the tap keeps an nsdm
band from -0.19 to 0.19, which meets the flipped row's nsdm. psdm covers the
p tap from 0.19 to 0.97, nsdm covers the n tap from 3.11 to 3.89, and psdm
runs from 3.89 to 4.27 across the power rail. nwell and hvtp are the same as
in every other cell.

8. Abutment
===========

Sign-off places every pair of row cells side by side in every flip, up to
500 junctions on an ordinary run and 5,000 with ``--release``. The nine cells
of the first build step give 171 junctions in 17 rows, so an ordinary run
judges all of them. With the 18 row cells of the first release there will be
666 junctions, of which an ordinary run judges 500 and the release run all.

9. Cell sizes
=============

The cells of the first build step have the widths below, from the generator.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Cell
     - Sites
     - Width
   * - ``huft__inv_2``
     - 4
     - 1.84
   * - ``huft__buf_4``
     - 7
     - 3.22
   * - ``huft__tap_1``
     - 1
     - 0.46
   * - ``huft__fill_1``, ``_2``, ``_4``, ``_8``
     - 1, 2, 4, 8
     - 0.46 to 3.68
   * - ``huft__decap_4``
     - 4
     - 1.84
   * - ``huft__decap_8``
     - 8
     - 3.68

The decap cells use the logic gate length of 0.15, one finger a track, with
the nfet gates tied to VPWR and the pfet gates to VGND.
