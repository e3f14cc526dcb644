.. ----------------------------------------------------------------------------
.. physical_cells.rst  Tap, fill, decap and diode cells, datasheet section
.. ----------------------------------------------------------------------------

=====================
HUFT Physical Cells
=====================

The tap, fill and decap cells and the antenna diode hold no logic, so
sign-off judges them by three testbenches and their specification rows in
``signoff/huft.toml`` in place of the ``logic`` and ``arcs`` checks. Each
cell's ``[[cell]]`` entry names its testbench and gives the reason. The
testbenches run on the netlists that ``signoff extract`` writes, at the tt,
ss and ff corners of ``signoff/huft.limits.toml``.

The antenna diode has an input, DIODE, and no output. In signoff 1.6c
``logic`` notes it as having no output and ``arcs`` as having no Liberty arc
to simulate, so without a testbench neither check would judge its pin
capacitance or leakage.

1. Cells
========

The cells are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 24 8 52 16

   * - Cell
     - Sites
     - Content
     - Testbench
   * - huft__tap_1
     - 1
     - n tap to VPWR and p tap to VGND
     - filler
   * - huft__fill_1, _2, _4, _8
     - 1, 2, 4, 8
     - rails and wells only
     - filler
   * - huft__decap_4
     - 4
     - 3 nfet_01v8 fingers (0.65/0.15) gated by VPWR and 3 pfet_01v8_hvt
       fingers (1.00/0.15) gated by VGND
     - decap
   * - huft__decap_8
     - 8
     - 7 fingers of each kind, sized as in huft__decap_4
     - decap
   * - huft__diode_2
     - 2
     - one sky130_fd_pr__diode_pw2nd_05v5, n+ diffusion to the p-well,
       0.65 x 0.69 (0.4485 um2, perimeter 2.68), from VNB to DIODE
     - diode

2. Testbenches
==============

``benches/decap.sp`` gives each decap cell its own rail source at the
corner's vdd, with VNB tied to VGND and VPB to VPWR. Capacitance is the AC
small-signal capacitance from VPWR to VGND at the rail bias, taken as
Im(I)/(2 pi f) at 1 MHz and printed in fF. Leakage is the DC power drawn from
the rail, printed in pW. ``benches/filler.sp`` measures the leakage of the tap
and fill cells in the same way.

Their leakage is printed as a magnitude. The kit's models of nfet_01v8 and
pfet_01v8_hvt hold no gate tunnelling (igcmod = igbmod = 0) and the extracted
netlists hold no nwell junction, so the rail current of every cell is zero
apart from the solver's residue, whose sign is arbitrary. The leakage rows
therefore catch a DC path between the rails, such as a wrongly wired finger,
and do not predict the leakage of silicon. The netlists are C-only
extractions, so the testbench gives no series resistance for the decap cells.

``benches/diode.sp`` measures huft__diode_2 as ``huft.characterize`` measures
an input pin. Capacitance is the charge that the DIODE source delivers over
one edge, over the swing, for a straight ramp of 53 ps from 20 to 80% (88.55
ps rail to rail) integrated to 708.55 ps, and the greater of the rising and
the falling edge is printed in fF. Leakage is the DC power from every source
with DIODE at vdd, printed in pW with its sign, since the junction's reverse
current is real. It is taken at a gmin of 1e-15 S, because ngspice's default
of 1e-12 S across the junction would carry 3.2 pW at tt, far more than the
junction.

3. Specification
================

The rows below must hold at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 28 14 58

   * - Row
     - Limit
     - Reason
   * - decap_4_capacitance
     - at least 5.5 fF
     - 0.9 of the gate oxide, W L Cox = 6.11 fF (Section 4). The margin
       covers the inversion capacitance lost at a low rail.
   * - decap_8_capacitance
     - at least 12.8 fF
     - 0.9 of the gate oxide, W L Cox = 14.25 fF
   * - decap_4_leakage, decap_8_leakage
     - at most 1 pW
     - Twice the ff figure would lie within the solver's residue
       (0.0012 pW or less). One off nfet_01v8 finger (0.65/0.15) placed
       across the rails draws 3.8 pW at ff, and the kit's
       sky130_fd_sc_hd__decap_4 lists 3.80 pW at ff_n40C_1v95.
   * - tap_1_leakage, fill_1_leakage to fill_8_leakage
     - at most 1 pW
     - The figure is 0 at every corner, so twice it can't serve. The bound
       is that of the decap cells.
   * - diode_2_capacitance
     - 0.52 to 0.88 fF
     - 0.9 of the hand figure at ff (0.584 fF) and 1.1 of that at ss
       (0.796 fF), Section 6. The extracted wiring alone, with no diode,
       gives 0.15 fF.
   * - diode_2_leakage
     - at most 17 pW
     - Twice the ss figure of 8.27 pW, the reverse current of the junction
       at 100 C. A junction wired forward reads many orders of magnitude
       more.

The 3.8 pW of an off finger was measured once with ngspice at ff, on a copy
of the huft__decap_4 netlist in which one nfet finger had its drain moved to
VPWR and its gate to VGND.

4. Gate-oxide capacitance
=========================

The capacitance bounds start from the gate oxide, C = W L Cox, with toxe read
from every bin of the two models in
``libs.tech/combined/continuous/models_fet.spice`` and
epsilon_ox = 3.9 x 8.854e-12 F/m. The hand calculation for huft__decap_4 is
given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 10 16 12 20 20

   * - Device
     - Fingers
     - W x L (um)
     - toxe (nm)
     - Cox (fF/um2)
     - C (fF)
   * - nfet_01v8
     - 3
     - 0.65 x 0.15
     - 4.148
     - 8.325
     - 2.435
   * - pfet_01v8_hvt
     - 3
     - 1.00 x 0.15
     - 4.23
     - 8.163
     - 3.673
   * - Total
     -
     -
     -
     -
     - 6.108

The testbench reads more than the gate oxide, because it also sees the gate
overlap and the wiring between the rails. The table below splits its figure
at tt.

.. list-table::
   :header-rows: 1
   :widths: 44 14 42

   * - Part
     - C (fF)
     - Source
   * - Gate oxide
     - 6.11
     - hand calculation above
   * - Gate overlap, cgso and cgdo
     - 1.31
     - model, 0.245 fF/um (nfet) and 0.059 fF/um (pfet) on each side
   * - Wiring between the rails, wells tied
     - 1.64
     - Cw of the extracted netlist
   * - Testbench
     - 8.63
     - Section 5
   * - Remaining intrinsic gate capacitance
     - 5.69
     - 0.93 of the gate oxide, lower because of the shorter effective
       length of the nfet (dlc = 9.9 nm) and the inversion charge centroid
       (capmod = 2)

``tests/test_decap.py`` runs the testbench at tt with the kit's models and
the extracted netlists, and requires the huft__decap_4 capacitance to lie
between 0.8 and 1.6 times 6.108 fF. The measured ratio is 1.41. The window
spans a factor of 2, so a testbench that reads half or twice its value
fails. The test also checks that the extracted netlist still holds the
fingers of the hand calculation, and that a missing netlist or an ngspice
error fails the run. ``make test`` extracts every cell first.

5. Measured figures
===================

The table below gives the figures of
``signoff run signoff/huft.toml --only spec,logic,arcs`` (signoff 1.6c,
ngspice-45), run on the netlists extracted from the GDS of commit 9a09bba
with the testbenches above. Every row passed at every corner.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt, 1.80 V, 25 C
     - ss, 1.60 V, 100 C
     - ff, 1.95 V, -40 C
     - Unit
   * - decap_4_capacitance
     - 8.63
     - 8.51
     - 8.73
     - fF
   * - decap_8_capacitance
     - 19.31
     - 19.04
     - 19.54
     - fF
   * - decap_4_leakage
     - 0.00010
     - 0.00006
     - 0.00004
     - pW
   * - decap_8_leakage
     - 0.00089
     - 0.00004
     - 0.00124
     - pW
   * - tap_1_leakage
     - 0
     - 0
     - 0
     - pW
   * - fill_1_leakage to fill_8_leakage
     - 0
     - 0
     - 0
     - pW

The capacitance falls with the rail voltage, as the table below gives at tt
(``signoff sim signoff/huft.toml decap --corner tt --at vdd=...``, with the
1.80 V point from the run above).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - vdd (V)
     - huft__decap_4 (fF)
     - huft__decap_8 (fF)
   * - 0.60
     - 5.93
     - 13.01
   * - 0.90
     - 7.73
     - 17.20
   * - 1.20
     - 8.41
     - 18.80
   * - 1.44
     - 8.55
     - 19.13
   * - 1.62
     - 8.60
     - 19.24
   * - 1.80
     - 8.63
     - 19.31

6. Antenna diode
================

The pin capacitance of huft__diode_2 is the charge of a reverse-biased
junction over the swing, plus the wiring on DIODE. The junction's part is
computed from the model of sky130_fd_pr__diode_pw2nd_05v5 in
``libs.tech/combined/continuous/models_diodes.spice`` by the formula below::

    C = (cj A pb / (1 - mj) ((1 + V / pb)^(1 - mj) - 1) + cjsw P V) / V

It takes A = 0.4485 um2, P = 2.68 um, mj = 0.44 and mjsw = 0.0009 (taken as
zero). cj is 1.35 fF/um2 scaled by the corner's sw_nsd_pw_cj, cjsw is
0.036 fF/um scaled likewise, and cj and pb follow the temperature by cta and
tpb from ngspice's TNOM of 27 C. The wiring is the sum of the extracted
netlist's capacitors on DIODE. The table below gives the hand figure at each
corner.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - V
     - cj (fF/um2)
     - Area part (fF)
     - Sidewall (fF)
     - Wiring (fF)
     - Total (fF)
   * - tt
     - 1.80
     - 1.348
     - 0.4405
     - 0.0963
     - 0.1517
     - 0.689
   * - ss
     - 1.60
     - 1.640
     - 0.5340
     - 0.1107
     - 0.1517
     - 0.796
   * - ff
     - 1.95
     - 1.070
     - 0.3514
     - 0.0806
     - 0.1517
     - 0.584

The table below gives the figures of ``signoff run signoff/huft.toml`` in
``make check`` (signoff 1.6c, ngspice-45) on the netlist extracted from the
GDS of the commit that added huft__diode_2, beside the pin
capacitance and the leakage in the state DIODE = 1 of the Liberty that
``huft.characterize`` wrote from the same netlist. Both rows passed at every
corner.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - tt, 1.80 V, 25 C
     - ss, 1.60 V, 100 C
     - ff, 1.95 V, -40 C
     - Unit
   * - diode_2_capacitance, testbench
     - 0.6885
     - 0.7964
     - 0.5836
     - fF
   * - DIODE capacitance, Liberty
     - 0.6893
     - 0.7973
     - 0.5844
     - fF
   * - diode_2_leakage, testbench
     - 0.0060
     - 8.27
     - 0.0038
     - pW
   * - leakage when DIODE, Liberty
     - 0.0060
     - 8.27
     - 0.0038
     - pW
   * - gmin's share of the leakage
     - 0.0032
     - 0.0026
     - 0.0038
     - pW

The testbench agrees with the hand figure within 0.1% at every corner. gmin
carries about half of the leakage at tt and all of it at ff, so only the ss
figure describes the junction. ``tests/test_diode.py`` runs the testbench at tt and
requires the capacitance within 2% of the hand figure and the committed
Liberty's pin capacitance and leakage within 5% of the testbench.
