Design review
=============

The plan for apexcml (apexcml architecture) was checked twice before any cell
was drawn. The first review worked concrete cases with the kit's npn13G2 models
at the corners and left seven findings, R1 to R7, whose fixes are now part of
the plan. The second set of cases, S1 to S5, came from reading the plan alone.
We ran each of them as a short ngspice deck and record below which held and
what we do about them. A third pass, P1 to P4, looked for failures in the changes that the
first two cells brought to the plan.

A fix is a rule of the plan or of the part it names. When the bench or cell
that tests a row is not built yet, the row names the issue that brings it, and
the row stays on the pending list until then.

First review
------------

The severities are those of the Design review of the architecture. The last
column names the test of each row, and the issue that brings it where the test
is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - In a series-gated cml_and2, the level-2 device that collects straight
       into the Y load is off when B is high. It then sees a follower Vbe plus
       a switch Vbe, 1.70 V at tt and 1.81 V at −40 °C. The NAND, OR and NOR
       wirings, cml_ao21, cml_mux2 and the demonstrator have the same return.
     - high
     - A collector that reaches a load node belongs to a top-level device or
       to a cascode with its base on VCC, so every direct return goes through
       such a cascode.
     - Breakdown rows (dc_CELL.vce_max_v at most 1.6 V, every device in every
       input state). dc_cml_and2 sets all four input states of cml_and2,
       which are also those of its NAND, OR and NOR wirings, and prints the
       return device Q4's Vce in each (return_vce_v). Q4 sees at most
       1.180 V at tt, 1.095 V at ss and 1.245 V over the 18 points of
       doc/cells.rst (wcs, −40 °C, 3.465 V), behind the cascode Q5 (at most
       0.587 V). cml_ao21, cml_mux2 and the demonstrator come with a later
       issue.
   * - R2
     - A follower's output sits one Vbe below a base that can't rise above
       VCC, so a follower-made VBB lands 0.75 V to 1.03 V below VCC. Every L1
       input is then above it, the reference device never conducts and
       ecl_nor4 sticks at Y = 0.
     - high
     - bias_vbb takes VBB straight from a replica node (a scaled tail current
       into a scaled load), decoupled to VCC by a cap_cmim, with no follower.
     - VBB position row (dc_bias_vbb.vbb_error_mv) with bias_vbb in a later
       issue, measured loaded as S4 asks. The logic check of ecl_nor4 and its
       bench dc_ecl_nor4 run on a VBB from an ideal source at VCC − 0.219 V,
       the target of ``benches/study/vbb_window.py``, and take bias_vbb into
       their fixtures in a later issue. ecl_nor2 comes with a later issue.
   * - R3
     - At ss a unit reference device needs the inputs 226 mV below VBB to
       steer 98 % of the tail. Rule 1 would then ask for a 452 mV swing, which
       the 400 mV saturation cap forbids, and at a 300 mV swing 12.8 % of the
       tail stays on the input side.
     - high
     - ECL gates are judged at 90 % steering in every input state. The
       reference device is larger than an input device (Nx = 4), VBB sits at
       the centre of the window, and the nominal swing is 360 mV.
     - ECL steering rows (dc_CELL.steer_min at least 0.90): dc_ecl_nor4
       (0.993 at tt, 0.976 at ss), ecl_nor2 with a later issue. The window
       study ``benches/study/vbb_window.py`` sets VBB and reports the 90 %
       window (doc/cells.rst, ecl_nor4). Swing rows (dc_CELL.swing_mv):
       dc_cml_buf (370.2 mV at tt, 353.1 mV at ss), dc_cml_and2 (368.8 mV
       at tt, 350.8 mV at ss), dc_ecl_nor4 (364.4 mV at tt, 335.6 mV at ss,
       the least state), cml_dff with issue 5, the rest with a later issue.
       The pair bench holds the full-switching differential under 240 mV
       (133.8 mV at tt, 173.0 mV at ss).
   * - R4
     - The fill resistor limits the tail current. Doubling cml_buf's tail
       device and halving its degeneration saturates the tail (Vce 0.07 V),
       and the swing only rises from 296 mV to 386 mV at tt and 363 mV at ss.
       The planted fault then passes every swing rule, and the fault check
       fails on a correct project.
     - high
     - The swing rows are a ±10 % band around Vsw. The fault is planted as a
       decrease (two unit tails to one, which halves the swing), and the
       tail-headroom row catches an increase, kept as an extra fault.
     - The [[fault]] entries tail_two_to_one and tail_two_to_three, both
       judged on the DC bench dc_cml_buf. With one unit the swing row fails
       (dc_cml_buf.swing_mv 189.3 mV at tt, 180.3 mV at ss), and with three
       units the tail-headroom row fails (dc_cml_buf.tail_vce_min_v 0.117 V
       at tt, 0.129 V at ss).
       The levels bench prints the tail Vce that the 4 Runit/m fill leaves a
       correct two-unit tail, 0.425 V to 0.745 V over the points of
       doc/levels.rst.
   * - R5
     - The VCS follower, with its collector on VCC and its emitter at about
       1.17 V, sees 2.13 V at tt. A second follower making L3 with its
       collector on VCC sees twice Vbe plus Vsw, 1.95 V.
     - high
     - Bias followers carry a collector resistor that takes up the rest of
       the supply. L3 is taken one diode below L2, or from a follower whose
       collector sits on the L2 node.
     - Breakdown rows over every device: dc_bias_vcs.vce_max_v (bench
       dc_bias_vcs, at most 1.334 V on Q1 up to 3.465 V, doc/levels.rst),
       dc_bias_vbb.vce_max_v with a later issue. L3 first appears in the
       three-level gates of the next release. Until then the levels bench
       makes L3 one diode below L2 and prints follower_vce_max_v (at most
       1.274 V).
   * - R6
     - Each tail returns to its own VEE while VCS is made against the bias
       cell's VEE. With a trunk sized for the paper's 1 % (33 mV), the
       sixteenth cell's VEE sits 28 mV to 33 mV above the bias cell's, its
       tail falls about 9 % and the swing at ss falls to about 273 mV, under
       the rule-1 floor. VCC droop also moves a driver's levels against VBB.
     - medium
     - A bias group is at most 16 cells with bias_vcs in the middle, and the
       VEE and VCC difference between a bias cell and its farthest client
       stays under 5 mV. ``apexcml rail`` sizes the trunk by the tighter of
       this and the 1 % criterion. S1 and S5 below sharpen both halves.
     - The bias-group row rail.bias_group_mv (at most 5 mV) of the bench rail,
       which signoff judges at tt and ss on the current of the extracted
       cml_dff at each corner and ``make rail`` at the bcs current (Power rail
       study, Sign-off), and ``tests/test_rail.py``, which holds the ladder to
       hand calculations for one and three cells and the 40-cell case of S5.
   * - R7
     - A resistor ratio fixes the degeneration voltage, but the current is
       that voltage over the absolute rppd value (234, 260 and 286 Ω/sq at
       bcs, typ and wcs). The unit tail is 9 % low at wcs and 11 % high at
       bcs, so a tight tail-current limit fails a correct design and a rail
       sized with the tt current droops 11 % more at bcs.
     - medium
     - Only the swing and the fill drop cancel the resistor corner. The
       tail-current rows allow ±15 %, and the rail study takes its current at
       the bcs corner. S3 below splits that current into two figures.
     - Tail-current rows at tt and ss: dc_cml_buf.tail_ma (2.013 mA and
       1.782 mA) and dc_bias_vcs.unit_ma (1.032 mA and 0.909 mA),
       the unit tail at the rppd corners from ``benches/study/device.py``
       (1.139 mA at bcs, 0.958 mA at wcs, 3.3 V, 27 °C, and 1.184 mA at bcs
       and 3.465 V, outside ±15 %, doc/levels.rst),
       dc_cml_and2.tail_ma (1.020 mA and 0.903 mA), dc_ecl_nor4.tail_ma
       (1.019 mA and 0.901 mA at the least), cml_dff (2.036 mA and 1.802 mA), the rest with a
       later issue. ``apexcml rail`` takes supply_ma at bcs from doc/supply_bcs.csv (3.645 mA
       for cml_dff at 3.465 V and 125 °C), which ``apexcml char`` writes.

Not judged
~~~~~~~~~~

Two items of the plan had no measured figures to work from, so the first
review made no finding on them.

* CI time on two cores. The plan (apexcml architecture, Run budget) gives CI
  60 minutes on two cores, and ``.ci/run`` prints the wall time of every stage.
  The first runs with cml_dff took 2217 s and 2366 s on two cores. The third
  review made this its row T1, and the stages before and after the changes it
  brought are given there.
* The repeater line. Nothing has run cml_buf_ef into a 700 µm line pair at
  the ring frequency yet. Its line bench comes with cml_buf_ef in a later
  issue.

Second review
-------------

These cases came from reading the plan, with nothing simulated. For each we
ran the shortest deck that would show it, on one block and at one corner where
that serves, and compared its figures with the case's own. The decks are in
``benches/review/`` and stand alone. They run on schematic stand-ins, not on
drawn cells, because bias_vcs is still being drawn and the other parts are not
built. The severities of S1 to S5 are our own rating.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 24 24 16

   * - Row
     - Failing case
     - Severity
     - Result
     - Fix
     - Status
   * - S1
     - VCS and VBB run unbroken through every abutted cell, so the bias_vcs
       outputs of a long row share one net and the bias cell with the
       highest VEE sets every tail.
     - medium
     - Held. Cell 1 of a 64-cell row runs 5.0 % high (5.9 % with follower
       collectors on VCC), against about 6 % in the case.
     - A break cell that stops VCS and VBB, and a bias-rail deck rule of one
       bias_vcs and at most 16 cells per continuous VCS track.
     - The deck's groups check (``make bias-groups``) is built and tested
       on its own cases; pending: bias_break, so no block passes it yet.
   * - S2
     - No two-level series-gated switch forms Y = (A & B) | C, and a
       three-level stack has no headroom at 3.135 V, 27 °C, wcs.
     - high
     - Held. The level-3 common emitter sits at 0.569 V, headroom3 is
       −91 mV, and a unit tail under the stack runs at Vce 0.22 V.
     - cml_ao21 is two cascaded two-level switches with a tail each.
     - Pending: cml_ao21 is not built.
   * - S3
     - The datasheet's "tail current" is the supply current, so a cell with
       followers fails the m·I_unit row, and reporting the tail alone makes
       the rail study size for too little current.
     - medium
     - Held. A unit two-level switch draws 0.989 mA in its tail and
       1.549 mA from VCC, 1.57 times as much.
     - Two figures, tail_ma for the limit row and supply_ma for the rail
       study.
     - ``apexcml char`` reports tail_ma and supply_ma apart in every
       datasheet row, but its tail figure is the VCC current plus the input
       base currents, which for cml_and2 includes the followers (1.599 mA
       at tt). dc_cml_and2 prints the tail alone, probed at the tail device
       (1.020 mA), and supply_ma (1.598 mA). ``apexcml rail`` reads supply_ma at
       the bcs resistor corner (doc/supply_bcs.csv). Pending: char's tail
       figure for cells with followers.
   * - S4
     - VBB from a resistive replica falls under the base current of its ECL
       clients, and steering at ss drops below 0.90.
     - high
     - Held. At ss, 16 clients draw 49.3 µA, VBB falls 46.3 mV and steering
       falls to 0.883.
     - vbb_error_mv is measured unloaded and under 16 ECL clients, both
       within ±10 mV.
     - Pending: bias_vbb is not built.
   * - S5
     - The bias-group droop is taken from one end-fed group, which leaves out
       the current passing through to later groups.
     - medium
     - Held, and worse than stated. Group 1 of a 40-cell row reaches
       9.26 mV (cell 1) where the case gave 8.4 mV (cell 16).
     - rail.bias_group_mv over every group of the full row, on VEE and VCC.
     - ``tests/test_rail.py`` (252·I·R in group 1 of this row) and
       rail.bias_group_mv in ``make rail``; signoff does not take the
       bench's figures yet (signoff/pending).

Running the decks
~~~~~~~~~~~~~~~~~

Each deck runs in a folder of its own with one ngspice thread (ngspice 45 and
the kit's ``.spiceinit``). From the repository root:

.. code-block:: sh

   for deck in bias_groups three_level_stack supply_current vbb_load group_droop; do
     run=/tmp/apexcml_review/$deck
     mkdir -p $run
     cp benches/review/$deck.sp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit $run/
     (cd $run && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $deck.sp > run.log 2>&1)
     grep ' = ' $run/run.log
   done

.. list-table::
   :header-rows: 1

   * - Deck
     - Row
     - Models
     - Supply and temperature
   * - bias_groups.sp
     - S1
     - typ
     - 3.3 V, 27 °C
   * - three_level_stack.sp
     - S2
     - wcs
     - 3.135 V, 27 °C
   * - supply_current.sp
     - S3
     - typ
     - 3.3 V, 27 °C
   * - vbb_load.sp
     - S4
     - wcs
     - 3.135 V, 125 °C
   * - group_droop.sp
     - S5
     - resistors only
     - 3.3 V

Nothing else was run for these cases. In particular, S1 and S3 were not run at
ss, S4 was not run at tt, and no deck ran the bcs resistor corner.

S1. Abutted bias groups share one VCS
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every cell carries the VCS and VBB tracks across its full width (apexcml
architecture, Template), so a row of 64 cells in four groups of 16 ties all
four bias_vcs outputs together. A follower can only source current, so the
bias cell whose VEE sits highest takes over the net and every tail in the row
is set against its VEE. The deck builds that row with the trunk sized so that
group 1 just meets 5 mV (I·R = 0.0119 mV a segment, fed at cell 1), once with
VCS shared and once broken between groups. bias_vcs is a beta-helper mirror
against its own VEE, with a follower output (2 kΩ collector resistor, 4 kΩ
pull-down), each client is a unit tail, and self-heating is off because the
shared rows find no operating point with it. A third row puts the follower
collectors straight on VCC, as the case assumes. That breaks R5 and is there
only for comparison.

.. list-table::
   :header-rows: 1

   * - Figure
     - Case
     - Run
   * - VEE of bias cell 56 above cell 1
     - 24 mV (1980·I·R)
     - 24.1 mV (2021·I·R, the bias cells draw 1.3 mA)
   * - followers that feed the shared VCS, collector resistor 2 kΩ
     - group 4 alone
     - group 4 (0.96 mA, saturated at Vce 0.12 V) and group 3 (0.38 mA)
   * - followers that feed the shared VCS, collector on VCC
     - group 4 alone
     - group 4 alone (1.35 mA)
   * - cell 1 tail, shared VCS
     - about 6 % high
     - 5.0 % high (collector resistor), 5.9 % high (collector on VCC)
   * - cell 1 tail, VCS broken per group
     - what 5 mV gives
     - 1.2 % high at 5.1 mV

The case held. With the collector resistor that R5 asks for, the winning
follower saturates under the pull-downs of all four bias cells and the next
one joins in, which trims the error a little but does not remove it. We add a
break cell and a group rule to the bias-rail deck. Neither is built yet, so
both are written as rules of their parts and listed as pending.

* bias_break: a cell of the template height with no devices. It carries VCC,
  VEE and their power taps across its width and stops the VCS and VBB tracks
  inside its outline. It is the only place where a row may split its bias
  groups.
* Bias-rail deck: bias_break is the only cell whose VCS and VBB tracks do not
  span its width. Along each continuous VCS track there is exactly one
  bias_vcs and at most 16 cells in all, bias_vcs included. Along each
  continuous VBB track there is at most one bias_vbb, with at most 16 ECL
  clients.

S2. cml_ao21 needs three levels
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In a two-level series-gated switch the level-2 pair tests one input X and
steers the tail into one of two top pairs, each of which tests one input. The
output is therefore Y = X ? f1 : f0, with f1 and f0 each a single input, its
complement or a constant. For Y = (A & B) | C every choice of X leaves a
two-input function on one side:

.. list-table::
   :header-rows: 1

   * - Input on level 2
     - Y when it is 1
     - Y when it is 0
   * - C
     - 1
     - A & B
   * - A
     - B | C
     - C
   * - B
     - A | C
     - C

So the gate needs a third level or a second switch. The deck builds a
three-level stack at 3.135 V, 27 °C and wcs, with every input high, B taken to
level 2 through a 0.3 mA follower and C to level 3 through the same follower
and one diode below it. It runs the stack once on an ideal 1 mA sink, for the
common emitter, and once on a unit tail whose VCS holds a replica's
degeneration at 0.36 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Case
     - Run
   * - level-3 common emitter above VEE, 1 mA
     - 0.57 V
     - 0.569 V
   * - headroom3 (common emitter − 0.3 V − 0.36 V)
     - negative
     - −91 mV
   * - unit tail Vce under the stack
     - under 0.3 V
     - 0.22 V
   * - unit tail base-collector forward bias
     -
     - 0.67 V
   * - unit tail degeneration and current
     -
     - 0.353 V, 0.910 mA (replica 0.928 mA)

The case held. The tail is saturated, with its base-collector junction 0.67 V
forward, and still carries 98 % of the replica's current, so the stack shows
no fault in its swing and only the tail-headroom row catches it. cml_ao21 is
not built, so its rule goes into its description and the cell stays on the
pending list:

* cml_ao21 is two two-level switches in one cell, each on its own unit tail
  with a fill resistor. The first forms X = A & B on internal L1 loads, as
  cml_and2 does. The second forms Y = X | C with C on level 2 through a
  follower and X on the top pair (Y = C ? 1 : X). Every return to a load goes
  through a cascode on VCC. The cell has m = 2, and the path from A or B to Y
  is two gate delays, from C one.

The planted fault that swaps the C and A gates still changes the function of
this form.

S3. Tail current and supply current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The datasheet's tail current is measured as DC supply current, but the limit
row holds it to m·I_unit within ±15 %, and ``apexcml rail`` reads the same
figure as the load on the trunk. The deck is a unit cml_and2 switch at tt, with
B on level 2 through two followers pulled down by 8.2 kΩ, and VCS made on a
supply of its own so that the cell's own current is read alone. It sweeps all
four input states.

.. list-table::
   :header-rows: 1

   * - Figure
     - Case
     - Run
   * - tail current
     - 1.0 mA
     - 0.989 mA in every state
   * - both followers
     - 0.6 mA
     - 0.561 mA
   * - supply current, worst state
     - 1.6 mA
     - 1.549 mA
   * - a 5 mV group droop sized on the tail
     - 8 mV
     - 7.8 mV
   * - a 33 mV row droop sized on the tail
     - 53 mV
     - 51.7 mV

The case held. We define two figures, and each consumer reads its own.
``apexcml char`` writes both, and the rail study reads supply_ma at bcs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Used by
   * - dc_CELL.tail_ma
     - sum of the tail collector currents
     - the tail-current row (m·I_unit within ±15 %) and the datasheet
   * - supply_ma
     - the whole cell's current from VCC in its worst input state, at tt,
       ss and the bcs resistor corner
     - ``apexcml rail`` (the bcs value) and the datasheet

S4. VBB under the base current of its clients
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

VBB comes straight from a resistive replica node, so whatever base current the
ECL reference devices draw shifts it. The deck takes the case's replica
(0.25 mA into 940 Ω, VBB at VCC − 235 mV) at ss and hangs 16 ecl_nor4 on it,
each with four unit inputs against a reference of Nx = 4, once with every
input low and once with every input high. It repeats the loaded case with a
replica of four times the current.

.. list-table::
   :header-rows: 1

   * - Figure
     - Case
     - Run
   * - reference base current per client, inputs low
     - about 3 µA
     - 3.08 µA
   * - base current of 16 clients
     - 48 µA
     - 49.3 µA
   * - VBB error, inputs low
     - −45 mV
     - −46.3 mV
   * - VBB error, inputs high
     -
     - −0.1 mV
   * - low input below VBB
     - 80 mV
     - 78.7 mV
   * - steering with inputs low
     - under 0.90
     - 0.883 (0.963 on an ideal VBB at the target)
   * - replica of 1.0 mA into 235 Ω, inputs low
     -
     - −12.5 mV, steering 0.949

The case held. The shift goes as the base current times 235 mV over the
replica current, so at ss a replica needs at least 0.58 mA when the target
sits midway between the two loads, and 1.16 mA when it sits at the unloaded
value. bias_vbb is not built, so the rule goes into its description and the
row stays pending:

* The bias_vbb bench prints vbb_error_mv twice at each corner, with VBB
  unloaded and with 16 ecl_nor4 on it with every input low. Both values must
  lie within ±10 mV of the study's target, and a bias_vbb serves at most 16
  ECL clients.

Note that ecl_nor4 is first judged on a VBB from an ideal source, which cannot
show this case.

S5. Bias-group droop with current passing through
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan's only ladder is an end-fed group, whose far-end droop is
I·R·N(N+1)/2. Sizing for 5 mV over one group of 16 gives I·R = 0.0368 mV a
segment. The deck puts that trunk under a row of 40 cells at 1 mA each, fed
at cell 1 on both rails, with bias_vcs in cells 8, 24 and 36.

.. list-table::
   :header-rows: 1

   * - Figure
     - Case
     - Run
   * - far end of one end-fed group of 16
     - 5 mV (136·I·R)
     - 5.00 mV
   * - far end of the row of 40
     - 30 mV (820·I·R)
     - 30.1 mV on VEE and on VCC
   * - group 1, cell 8 to cell 16
     - 8.4 mV (228·I·R)
     - 8.38 mV
   * - group 1, cell 8 to cell 1
     -
     - 9.26 mV (252·I·R)
   * - group 2, cell 24 to cell 17
     -
     - 5.15 mV
   * - group 3, cell 36 to cell 33
     -
     - 0.66 mV

The case held, and the worst client of group 1 is cell 1, not cell 16. The
segments between cell 1 and the bias cell carry the current of 33 to 39 cells,
more than those beyond it. Group 2 also misses 5 mV. VCC shows the same
figures as VEE. The rule went into the description of the rail study, which
now follows it (doc/rail.rst):

* ``apexcml rail`` reports rail.bias_group_mv as the largest difference, on
  VEE and on VCC, between a bias cell and any client of its group, over every
  group of the full row ladder, with every cell drawing its supply_ma at the
  bcs resistor corner and the current that passes through to later cells
  included. The trunk width is the smallest that meets both this and the 1 %
  row droop, and the ngspice ladder that checks the droops is the same full
  row. Its hand-calculated test includes this 40-cell case (252·I·R in group
  1).

Review of the plan changes
--------------------------

Building bias_vcs and cml_buf changed the plan in four places, which the Cells page states:
the fill of a one-level cell is 4·Runit/m, every load equals its cell's degeneration so that
Vsw = Vdeg, bias_vcs is a delta-Vbe loop around its follower, and the cases S1 to S5 above
became rules of the parts not built yet. One fresh pass looked for failures in the changed plan, seeing only
the requirements and the plan. It ran schematic-level decks of the two CDL netlists and of
probe cells it wrote (two-level AND, repeater, ECL NOR), over typ and wcs at −40, 27 and
125 °C and 3.135, 3.3 and 3.465 V, with VCS from a copy of bias_vcs that feeds 16 cml_buf. The
decks are in ``benches/review/plan/`` and rerun with
``benches/review/plan/run.sh RUNFOLDER [STUDY...]`` (about 5 minutes for the repeater and the
operating-point studies on one core). Nothing here ran on an extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 34 6 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A two-level cell with a fill one level shorter (2·Runit/m) keeps its tail at 0.500 V
       at tt and 0.530 V at ss, but 0.265 V (wcs) and 0.278 V (typ) at −40 °C and 3.135 V,
       because a real level costs a Vbe that rises about 0.13 V from 27 °C to −40 °C while a
       fill segment costs a fixed 2·Vdeg. Three segments fail at tt too (0.177 V).
     - medium
     - Two-level cells use 1.5·Runit/m (three segments of Runit/2m). The probe then kept
       0.436 V to 0.968 V and a 345 mV to 377 mV swing over all 18 points (study grid2).
     - Tail-headroom rows of cml_and2 (dc_cml_and2: 0.664 V at tt, 0.690 V at ss, at least
       0.421 V at wcs, −40 °C, 3.135 V) and cml_dff (issue 5). The levels bench reports the
       cold points, 0.420 V at wcs, −40 °C, 3.135 V (doc/levels.rst).
   * - P2
     - cml_buf_ef is listed as one level, but its input followers drop the switch bases one
       Vbe. With the one-level fill its tail sits at 0.096 V (tt) and 0.115 V (ss), its
       current falls to 84 % and 86 % and its swing to 299 mV and 291 mV.
     - high
     - The fill is set by the Vbe drops between VCC and the lowest common emitter, not by the
       level count. cml_buf_ef takes 1.5·Runit/m, which gave 0.436 V to 0.969 V and a 345 mV
       to 377 mV swing at five points (study ef).
     - Swing and tail-headroom rows of cml_buf_ef, with the cell in a later issue.
   * - P3
     - An ECL gate's common emitter sits 0.235 V lower than a cml_buf's with every input
       low. With 4·Runit/m its tail keeps 0.407 V at tt and 0.403 V at ss but 0.255 V at
       −40 °C and 3.135 V.
     - medium
     - ECL gates use 3.5·Runit/m. That gave 0.423 V to 0.769 V at five points with steering
       of 0.955 or more (study ecl35).
     - Tail-headroom and steering rows of ecl_nor4 (dc_ecl_nor4: tail Vce at least 0.440 V
       and steering at least 0.975 over the 18 points) and of ecl_nor2 in a later issue.
   * - P4
     - A 1 ns supply ramp to 3.465 V at −40 °C (wcs) takes bias_vcs Q1 to 1.73 V and a client
       cml_buf tail to 2.24 V. Ramps of 10 ns and 1 µs stay at or below 1.33 V.
     - low
     - The supply must ramp in 10 ns or more, and the breakdown study runs the ramp with
       client cells on VCS.
     - The breakdown study of issue 3 (study startup here). dc_bias_vcs runs the 10 ns
       ramp but prints only the bias cell's devices, so the client side is still open.

What held in the same runs:

* cml_buf with the 4·Runit/m fill: tail 0.446 V to 0.764 V and swing 344 mV to 376 mV over
  the 18 points (0.594 V at tt, 0.576 V at ss).
* Vdeg from bias_vcs: 349 mV to 378 mV, 364.6 mV at tt and 348.9 mV at ss.
* Rule 1: the full-switching differential of an Nx = 2 pair came out at 133.4 mV at tt and
  172.6 mV at ss, so the margin is 2.73 and 2.01.
* The extra fault (cml_buf tail from two units to three) leaves 0.096 V to 0.162 V on the tail
  at every point, so it fails the tail-headroom row, and its swing of 443 mV to 526 mV fails
  the swing row as well.
* DC breakdown at the 18 points: bias_vcs Q1 at most 1.18 V and Q2 at most 1.32 V, an off
  level-2 device at most 1.26 V, the off switch of cml_buf at most 0.95 V.
* The bias_vcs loop with 16 clients had 16.7 dB to 19.8 dB of loop gain and 113° to 137° of
  phase margin at four points (opened at the Q2 base, which leaves out Q2's load on sense),
  and a 50 µA step on VCS dipped it by at most 4.3 mV.
* Supply sweeps up and down and starts from VCS = 0 and from a saturated state reached the
  same operating point. Starts from a high state did not converge at tt or ss, so they show
  nothing either way.

Findings while building
-----------------------

These came up while the cells were built, not from a review pass.

.. list-table::
   :header-rows: 1
   :widths: 4 34 6 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - Magic attaches an npn13G2's collector to the node of the pin label, so in the RC
       netlist the stack from a cml_buf output strap up to its Metal4 pin sits in series with
       the load. With single cuts that was 31 Ω against 180 Ω, and the demo chain showed a
       421 mV swing at tt, outside the 324 mV to 396 mV swing row.
     - high
     - Every pin stack is a column of cuts on each level, with the label in the middle of the
       column (6.1 Ω), and the tail emitter takes four cuts. The demo chain then gave 374 mV.
     - ``make demo``, which fails on a swing outside the swing row, and the swing rows of
       every cell once their DC benches exist.
   * - B2
     - The plan takes delay at the differential zero crossing and transition
       between 20 % and 80 % of the swing. A timing tool and the arcs check
       read one pin at a time, and the single-ended edges of a CML output
       differ: at 4 ps and 10 fF, Y falls in 3.9 ps and rises in 6.1 ps, so a
       differential transition in Liberty would miss the single-ended one by
       more than 2 ps.
     - medium
     - Liberty tables are single-ended, each output at 50 % and 20 % to 80 % of
       its own settled swing. The datasheet keeps the plan's differential
       fanout-of-one delay.
     - signoff's arcs check, within 0.5 % of its own ngspice runs at both
       corners; doc/datasheet.rst.
   * - B3
     - The plan allows ±15 % on the tail current for the resistor corner and
       up to 5 % from supply and temperature. bias_vcs feeds its amplifier from
       VCC, so Vdeg rises about 13 mV at 3.465 V, and with bcs rppd the unit
       tail reaches 1.184 mA at 125 °C and 1.171 mA at −40 °C, outside ±15 %.
     - medium
     - None in this release. The tail-current rows are judged at tt and ss,
       where the unit tail stays between 0.91 mA and 1.08 mA, and the rail
       study takes its current at bcs. A supply-independent feed for the
       bias_vcs amplifier would remove most of the rise.
     - ``benches/study/device.py`` (doc/levels.rst, Unit tail at the resistor
       corners).
   * - D1
     - cml_dff divides by two up to 76 GHz at tt on its schematic, with the next divider stage
       as its load, and up to 44 GHz on the extracted layout, under the 60 GHz binding rate.
       Only the wiring capacitance on the output side counts: in the divider chain each Q node
       carries its own pin pair, the D_N pin it feeds and the next stage's CLK pin, and the
       template puts the pins of a pair on neighbouring tracks, 1.3 fF apart, a coupling that
       counts twice. With only those pins left of the wiring the divider reached 58 GHz.
     - high
     - None in this release: toggle_cml_dff stays on the pending list with its figures. A
       second floorplan (67.68 µm) reached 48 GHz, and with a free track between the pins of
       each pair 54 GHz, so the rate needs a pin rule of its own for the divider cells and
       about 3 fF less wiring on each Q node, a change to the template that the plan must make
       first.
     - ``toggle_cml_dff`` in every signoff run, confirmed at tt by ``apexcml.toggle`` in the
       crosscheck (``make crosscheck``); study runs described in doc/cells.rst, cml_dff.
   * - D2
     - At ss (125 °C) the full-switching differential widens to 173 mV, so the rule-1 swing
       that each divider point must reach is 259 mV against 200 mV at tt. On the schematic the
       divider reaches 42 GHz there while it still divides by two at the failing point.
     - medium
     - None: the rate is the specification's at every corner. The row stays pending with the
       ss figure beside the tt one.
     - ``toggle_cml_dff`` at ss.
   * - B4
     - Every cell has a 2 × 2 µm TopMetal1 tap over each rail in the middle of its width. Two
       rows that share a rail put their taps edge to edge across it, so where the taps of
       different cells line up only in part the kit's DRC finds TM1.a, and where they are
       1.60 µm apart TM1.b. The array of one part per outer row, in its first order, showed
       eight TM1.a and two TM1.b markers.
     - medium
     - The abutment array orders its outer rows so that every tap is 1.64 µm or more from the
       taps across the rail (doc/template.rst, Abutment array). No placement rule or template
       change is made yet: a block that stacks rows of different cells needs one, and the row
       library:tap_stacking of signoff/pending holds it open.
     - The kit's DRC on abut_array in every signoff run; ``tests/test_abut_array.py``.
   * - B5
     - No check judges the current density of the wiring inside a cell. The 0.5 µm Metal2 bars
       of cml_dff carry up to one collector current (about 1 mA), and the rail study judges
       only the trunks of a row.
     - medium
     - None yet: the row library:electromigration of signoff/pending holds it open until a
       current-density check of the cells' own wiring exists.
     - None yet.
   * - W1
     - The bias-group limit, not the 1 % droop, sets the trunk. A row of 20 cml_dff fed at one
       end needs 97.62 µm of TopMetal2 for 5 mV and 25.05 µm for 1 %, and fed at both ends
       34.64 µm. TopMetal2 may cover at most 70 % of a 200 µm window, so a row of 48.30 µm
       has room for two trunks of about 16.9 µm.
     - high
     - The rail study reports most_cells, the longest row that a given width serves: at
       16.9 µm, 14 cml_dff between feeds at both ends and 8 from one end (doc/rail.rst). No
       check holds a block's feeds to it yet; library:rail_feeds of signoff/pending holds it
       open until the demonstrator, the first block, is drawn.
     - ``make rail``; the runs of doc/rail.rst, Bias groups and feeds.
   * - W2
     - The technology LEF gives the metals' sheet resistance at 300 K (the upper end of the
       SG13G2 Process Specification, 2.13). At the 125 °C corner TopMetal2 is 37 % higher,
       so a trunk sized on the LEF figure droops 37 % more than planned.
     - medium
     - The study raises the LEF's figure to the hottest corner with the first-order
       coefficients of the same section (3700 and 3800 ppm/K).
     - ``tests/test_rail.py``, sheet resistance at temperature by hand.
   * - W3
     - The current-density limits of the Process Specification, 2.15, hold for 105 °C, and
       the hottest corner is 125 °C, where the limit is lower by an amount the specification
       does not give.
     - low
     - None: the trunks of doc/rail.rst use under 7 % of the 105 °C limit.
     - rail.density_pct (at most 100 %) in ``make rail``.
   * - W4
     - The plan's bias group is at most 16 cells with bias_vcs in its middle, while the
       bias-rail deck allows one bias_vcs and 16 clients on a track, 17 cells. A trunk sized
       for 16 would miss 5 mV in a legal group of 17.
     - low
     - The study takes 17 cells by default (``--group``), the largest group the deck lets a
       block build. The second review's 40-cell case, with groups of 16, is kept as a test.
     - ``tests/test_rail.py``, bias cells in the middle of each group.
   * - W5
     - The paper's width of 68 µm for 20 basic cells of 1 mA cannot be reproduced from its
       stated figures: its 1.225/w term gives 9.19 µm at 1 % of 2.8 V and 25.73 µm at 2.79 V
       on the far end, and 68 µm droops 3.78 mV.
     - low
     - None: the paper's equations did not survive in our copy, and nothing is tuned to its
       width. The study prints its width beside the paper's.
     - rail_paper_term (1.225 Ω·µm), ``tests/test_rail.py``, doc/rail.rst.
   * - W6
     - The rail bench's command read no cell netlist, so signoff discarded its figures at
       both corners, as its help says of a command that never includes $SIGNOFF_NETLIST. The
       study took its current from the datasheet at bcs, so no sign-off corner bore on it.
     - medium
     - With ``--netlist`` the command takes the current of the extracted cml_dff at the
       corner, through a deck that includes signoff's header and netlist, and the metal at
       the corner's temperature, and the bench no longer carries no_corners. signoff keeps
       its figures at tt and ss (Power rail study, Sign-off). ``make rail`` still runs the
       bcs row with ``--judge``, which compares every rail figure with its row and fails CI
       on a miss.
     - The rail rows in every signoff run; ``make rail`` in CI; the stand-in runs and the
       judge's tests in ``tests/test_rail.py``.
   * - B6
     - A clean clone held to two cores failed in char with "line 716 is not a figure:
       char.dcNote: Starting dynamic gmin stepping". ngspice writes its notes to standard
       error unbuffered and the echoed figures to a buffered standard output, and char joined
       both in one log, so a note landed inside a figure line.
     - high
     - Every runner that reads ngspice's figures (char and everything built on its session
       runner, the demo, the bench tests) keeps standard output and standard error in files
       of their own. Figures are read from standard output alone, an error line in either
       fails, and the reader still refuses a garbled line.
     - ``tests/test_char.py``: a stand-in ngspice that writes a note into the middle of every
       figure line parses whole, a spliced line fails, an error among the notes fails.
   * - B7
     - The leakage items of signoff take every source of the logic fixture, so the bias_vcs
       that makes VCS was counted with the cell: 9.338 mW against Liberty's 6.634 mW for
       cml_buf at tt, and likewise for cml_and2 and ecl_nor4.
     - medium
     - Each logic fixture feeds its bias_vcs from a source of its own, so the supply that
       signoff compares is the cell's alone (6.643 against 6.634 mW for cml_buf at tt).
     - The leakage items of the arcs check, at tt and ss, in every signoff run.
   * - B8
     - signoff's leakage run of cml_dff at tt holds the latch in its eight states at once.
       ngspice's first plain Newton attempt at that operating point failed and took about six
       minutes before gmin stepping solved it, and on two cores that run alone set the end
       of the arcs check, with one core idle.
     - medium
     - ``[spice] options = "noopiter"`` in signoff/apexcml.toml starts every operating point
       from gmin stepping, which solves the same point in 90 s. In two whole signoff runs
       with and without the option, every item of the arcs, logic and faults checks came
       out word for word the same. The spec items differed only in the state walk of
       dc_cml_dff, which those runs tried with a 50 ps largest step and which failed at ss
       with the option and at ss and 3.465 V without it. Back on its 5 ps step, the two ss
       decks gave the same figures with and without the option.
     - Every signoff run (arcs, leakage items of cml_dff).
   * - B9
     - With the load index at 140 fF, char's clock-to-Q trial took Q's fall at a second clock
       edge 240 ps after the first, before Q had settled from its rise. At ss, 16 ps and
       140 fF the falling delay came out 49.9 ps against 53.3 ps in signoff's own run, which
       starts from a settled Q (6.3 %, over the 5 % that arcs allows).
     - medium
     - The second clock edge comes 360 ps after the first. The same entry is then 51.9 ps and
       every arcs item passes (269 of 269).
     - The arcs check of every signoff run, at the grid point and bends it picks.
   * - D3
     - The first cml_dff, one unit tail a latch, divides at 44 GHz at tt and 24 GHz at ss on
       its extracted layout (D1, D2), under the 60 GHz row.
     - high
     - Each latch runs on two unit tails: tail Nx = 2 with Runit/2 degeneration, loads of
       Runit/2 and a fill of three Runit/4, switches still at Nx = 1, and follower pull-downs at
       twice the width. The cell keeps its 54.24 µm. Each load sits at the end of its collector
       strap, and one free Metal4 track separates the two pins of each pair. The wiring of Q
       falls from 7.67 to 6.85 fF, and the Q side of a divider chain (Q, the D_N it feeds, the
       next CLK) from 15.2 to 12.4 fF. With rule 1 taken on the 2 mA pair that the divider
       drives (T4) it divides up to 70 GHz at tt and 36 GHz at ss (102 and 52 GHz on the
       schematic), and against the 1 mA receiver of the first version 78 and 46 GHz. The cell
       draws 20.4 mW at tt against 10.4 mW.
     - ``toggle_cml_dff`` in every signoff run, whose ss row stays on signoff/pending;
       ``benches/study/wiring.py`` (doc/cells.rst, cml_dff).
   * - D4
     - At its 5 ps largest step the DC walk of the two-unit latches stopped with "timestep too
       small" at a clock edge at ss, on the schematic and on the extracted netlist, and one of
       the 30 mismatch samples at tt found no first operating point.
     - medium
     - dc_cml_dff reads its 5 ps grid with at most 2.5 ps between solutions (at 2.5 ps and at
       1 ps every figure agreed to five places), and a nodeset starts its operating point at Q
       low, in the segment that is not read.
     - dc_cml_dff at tt, ss and 3.465 V, and its 30 samples at tt.
   * - D5
     - signoff's arcs item cml_dff/ss/capacitance/D_N fails by 0.1 %: 12.67 fF in Liberty
       against 7.97 fF to 9.38 fF and a factor of 1.35. signoff takes a pin's charge less its
       final standing current over the whole recorded window, 0.19 ns of which lies before the
       edge, and the base current of the D pair changes by 4 µA to 10 µA with the state at
       2 mA a device. Integrated that way the same ngspice waveform gives 9.8 fF, and with the
       standing current taken on each side of the edge 12.6 fF, which char finds for 13 ps and
       83 ps edges and for 1 fF and 20 fF loads alike.
     - low
     - None in the cell. The item stands in signoff/pending as a tool row, and char's
       capacitance session, which takes the standing current on each side of the edge, stands
       in.
     - The arcs check of every signoff run, where the other capacitance items of cml_dff pass.
   * - D6
     - The locked row tail_cml_dff and the mismatch row tail_mismatch_cml_dff hold
       dc_cml_dff.tail_ma, the sum of both latch tails, to 2 × I_unit (1.7 mA to 2.3 mA). At
       two unit tails a latch the sum is 4 × I_unit: 4.033 mA at tt, 3.570 mA at ss and
       3.72 mA to 4.18 mA over the 30 samples.
     - medium
     - None to the rows here. They follow the plan, which has to state m = 4 for cml_dff first,
       and both stand on signoff/pending. The row tail_four_units_cml_dff of
       signoff/apexcml.toml holds the sum to 4 × I_unit within 15 % (3.4 mA to 4.6 mA) meanwhile.
     - tail_cml_dff, tail_mismatch_cml_dff and tail_four_units_cml_dff in every signoff run.
   * - D7
     - A cml_dff now draws 7.170 mA at the bcs point, against 3.645 mA. A row of 20 fed at one
       end needs 192.0 µm of TopMetal2 for the 5 mV bias-group limit, and 16.9 µm serves 10 cells
       between feeds at both ends and 6 from one end (14 and 8 before). The 1 µm Metal1
       collector straps and the 0.5 µm Metal2 bars carry up to 2 mA, twice the kit's average
       current density on Metal1 (1 mA/µm) and on Metal2 (2 mA/µm).
     - medium
     - None yet. library:rail_feeds and library:electromigration of signoff/pending hold both
       open, and doc/rail.rst still gives the figures of the first version.
     - ``make rail``, which passes and sizes 192.0 µm of TopMetal2 and 276.1 µm of TopMetal1.
   * - D8
     - char took 68 GHz at tt from the bisection bench at 16 periods and 40 points a period. The
       second look runs the divider at the rate and one step above for 64 periods at 160
       points, and at 70 GHz it still passed with 245.0 mV against a rule-1 swing of 244.8 mV,
       where the bench read 244.1 mV. ``make crosscheck`` exited non-zero, and ``make check``
       with it.
     - high
     - The bench judges the last 8 of 24 periods at 80 points a period (244.8 mV at 70 GHz,
       which passes), and gives 70 GHz at tt and 36 GHz at ss. The second look then confirms
       70 GHz and a miss at 72 GHz (235.4 mV). On the schematic the bench gives 102 GHz at tt,
       where the earlier second run passed 104 GHz by 0.4 mV; that point was not run again. A
       divider that clears rule 1 by a fraction of a millivolt one step above its rate can
       still split the two runs.
     - ``make crosscheck`` in every CI; ``benches/study/toggle_second.py`` at tt on the
       extracted and the schematic netlists (doc/cells.rst, Toggle bench).
   * - D9
     - Liberty bounded no clock edge, and cml_dff miscounts from 96 ps edges at ss. Its
       Verilog model powered up at Q = 0.
     - high
     - max_transition of 16 ps on CLK and CLK_N. The model is unknown until the first edge.
     - slow_clock rows in signoff; tests/test_dff_model.py.
   * - B10
     - In a block (inputs from cml_buf, four cml_buf inputs an output) ecl_nor4 swings
       318.9 mV at ss, under 324 mV.
     - low
     - None: larger devices met it but slowed the cell 40 %.
     - loaded_swing_ecl_nor4, on signoff/pending.

Third review
------------

One fresh pass read the requirements and the whole plan after the central cells were drawn and
characterised, and worked five cases by hand against the parts that had changed. The severities
are those of the Design review of the architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 34 6 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The run budget was already spent. Five cells and the abutment array took 2366 s on two
       cores against a 30-minute share for them, and at about 7 minutes a logic cell (char
       155 s, second look 54 s, signoff 220 s) four more logic cells would bring CI to about
       80 minutes.
     - high
     - CI was made cheaper before the next cell, and every check, corner, row, fault and
       table point of signoff stayed. The second look compares each kind of figure at one
       fixed point (Datasheet, Second look). char starts its longest sessions first. signoff starts
       every operating point from gmin stepping (B8). The start-up ramps of dc_bias_vcs let
       their step grow once the supply has settled, which also serves the logic stand-in of
       bias_vcs inside the dff_feedback fault. The unit tests start their simulations at the
       beginning of the session. A clean clone held to two cores went from 2087 s to
       1070 s (stages below).
     - ``.ci/run`` on a clean clone, ``env -i`` with an empty HOME and ``taskset -c 0,1``,
       which prints the wall time of every stage.
   * - T2
     - Fitted to single-ended edges, a rise and a fall capacitance per pin would make a chain
       of buffers timed rise after rise about 40 % slow. At a fanout of four the chain's
       differential delay is 11.08 ps rising and 11.05 ps falling at tt, within 10 % of the
       Liberty's 12.2 and 11.0 ps.
     - high
     - One capacitance per pin, the mean of both edges and both pins of its pair. The load
       index runs to 140 fF on five points (1, 20, 40, 80 and 140 fF), and signoff's liberty
       and arcs checks pass on it (269 of 269 arcs items). ``make paths`` times chains of every
       logic cell at fanouts of one, two and four and a mixed path through cml_and2, ecl_nor4
       and cml_dff, with OpenSTA on the Liberty against ngspice between differential
       crossings, at tt and ss. Four of the 26 chains and corners meet 10 % a stage and 5 % a
       path. The rest miss because OpenSTA times one pin of a pair and the two pins do not
       switch alike: in cml_and2 Y rises 1.5 to 2.5 ps after Y_N falls, so a chain timed rise
       after rise on Y is up to 24 % slow, and in cml_dff Q_N falls 2 to 3 ps after Q rises.
       The mean of the two pins' paths would bring 33 of the 36 cml_buf, cml_and2 and cml_dff
       paths within 5 %, so the next lever is the two outputs' edges (the loads on Y and Y_N
       of cml_and2) or the Liberty's single-pin convention, which is the plan's.
     - ``make paths`` in ``make check`` (Datasheet, Path timing). Each miss stands in
       signoff/pending as library:paths:CHAIN/CORNER with its figures, and the check fails on
       a miss without a row and on a row without a miss.
   * - T3
     - The divider's toggle rate had two rules: the datasheet took the highest frequency at
       which cml_dff divides, and the bench asked for the rule-1 swing as well.
     - medium
     - One rule everywhere, division by two and the rule-1 swing. char takes the rate from a
       run of the sign-off bench itself, so the datasheet and signoff apply the same rule. The
       bench finds the rate by bisection on its 2 GHz grid and prints the pass and the failure
       one step apart (five or six points against fourteen to twenty-six), and its rule 1 is
       taken on the pair that the divider drives, Nx = 1 switches on two unit tails (T4).
     - toggle_cml_dff in every signoff run and in ``apexcml char``, checked against its own
       points by char; the demonstrator's sweep comes with the demonstrator.
   * - T4
     - The rule-1 figure was taken at 1 mA on an Nx = 1 pair. At 2 mA, as cml_dff draws at
       two unit tails a latch, series resistance and high injection widen the full-switching
       differential to about 163 mV at tt and up to 241 mV at ss by hand.
     - medium
     - The rule-1 figure is taken at the highest current per device of any receiving pair,
       and every driver of cml_dff is judged against it. The pair bench gives 163.1 mV at tt
       and 205.2 mV at ss for Nx = 1 switches on two unit tails (210.5 mV at the widest of
       its 18 points), and the least margin of a driver at ss is 1.64 (ecl_nor4).
     - full_switch_pair_nx1_2ma and the margin_dff rows of cml_buf, cml_and2 and ecl_nor4 in
       every signoff run (doc/levels.rst). cml_dff's own margin row takes its D pair.
   * - T5
     - At ss the rail bench took the 125 °C current with the room-temperature sheet
       resistance of the LEF, so a trunk at 4.1 mV there is really about 5.7 mV.
     - medium
     - The bench takes the cell's current from the extracted netlist at the corner and the
       metal's sheet resistance at the corner's temperature (W6). ``make rail`` sizes with the
       bcs current and the metal at 125 °C.
     - The rail rows at tt and ss in every signoff run; the stand-in runs at both corners in
       ``tests/test_rail.py``.

The reviewer also noted the mismatch spread of the swing. We keep it as row T6.

.. list-table::
   :header-rows: 1
   :widths: 4 34 6 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T6
     - 30 mismatch samples of cml_buf at tt centre near 370 mV with a sigma of 9.7 mV, one
       sample over the 396 mV bound, so a ring of ten buffers has about a 3 % chance of a
       stage over rule 3's 400 mV.
     - medium
     - Every DC bench runs 30 samples at tt, every sample is judged against the swing,
       rule 3, margin, tail current, steering and unit-tail rows, and the datasheet gives the
       spread (Datasheet, Mismatch). The study found two thirds of the swing variance in
       bias_vcs, mostly in its amplifier Q2, so neither larger resistors in the cells (10.6 mV
       at four times the area) nor a centred swing (1.3 mV) answers it. The answer is in
       bias_vcs: Q2 as two and Q3 as four separate devices took the sigma from 11.7 to
       9.4 mV in the schematic study, for 0.44 mA more in each bias cell. It is not drawn
       yet (library:bias_vcs_sense of signoff/pending).
     - The sampled rows of every signoff run, with their misses on signoff/pending;
       ``benches/study/mismatch.py`` and ``benches/study/bias_mismatch.py``.

CI time on two cores
~~~~~~~~~~~~~~~~~~~~

Each run is ``.ci/run`` on a clean clone with an empty HOME, held to two cores of this machine
with ``taskset -c 0,1``. The first is main as the third review found it, the other two main after
the changes of T1, run one after the other on the same day. The machine is shared, and the same
sessions of char took about a quarter longer in the third run than in the second.

=============  ======  ======  ======
Stage          Before  After   After
=============  ======  ======  ======
tests          159 s   109 s   77 s
char           585 s   516 s   639 s
second look    213 s   61 s    67 s
signoff        1110 s  358 s   545 s
whole run      2087 s  1070 s  1350 s
=============  ======  ======  ======

The third run also had the tests that start their simulations at once. It used 2533 s of
processor time in 1350 s, so both cores were busy for nearly all of it.

In signoff, between the first and the second run, logic went from 424 s to 148 s, arcs from
817 s to 243 s, spec from 574 s to 261 s and the faults from 292 s to 97 s. The leakage run of
cml_dff at tt alone had held the arcs check for 379 s (B8). The build, bias-rail, rail and
extract stages take under 10 s each.

A further logic cell was measured as the single-core time of everything that runs for
cml_and2. Its two char sessions and its bcs supply sessions took 178 s (one session on each
core of the second run), its twelve signoff decks 37 s (logic, arcs and leakage at both
corners, dc_cml_and2 at four points and func_cml_and2 at two, each run again alone on one
core), and its drc, lvs, pex, lef and original checks 24 s (a signoff run of those checks on
cml_and2 alone, on one core). Those 239 s come to about two minutes on two cores, against the
plan's share of four. A cell of four single-ended inputs costs more in char (the sessions of
ecl_nor4 took 260 s).
