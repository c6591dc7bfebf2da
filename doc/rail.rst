Power rail study
================

A row of apexcml cells draws its current from a VCC trunk and returns it into a VEE trunk,
both TopMetal2 wires along the row above the cells' own rails. We model each trunk as the
paper's ladder ("A large scale SiGe FPGA built from current-mode logic basic cells", section
IV-C): one segment of R = Rs·L/w per cell, where L is the cell's width and w the trunk's, and
each cell drawing its current I at the end of its segment. Fed at one end, cell k sits
I·R·(N + (N − 1) + … + (N − k + 1)) below the feed, and the far end I·R·N(N+1)/2. Fed at both
ends, the trunk has one segment more and the current splits between the two feeds.

``python3 -m apexcml rail`` solves the ladder in closed form and then again in ngspice, on a
deck of both trunks with each cell a current source between its VCC and VEE taps (one thread,
run folder given by ``--run``). Every droop of both trunks must agree within 1 %
(rail.agreement_pct), and so must the bias-group difference below. In every run on this page
they agreed within 0.0005 %, about the six digits that ngspice prints.

Sizing
------

The command returns the least trunk width, on a 0.01 µm step, that meets four conditions:

==========================  ==========================================================
Condition                   Figure
==========================  ==========================================================
row droop                   the largest droop of either trunk, at most ``--droop-pct``
                            of the 3.3 V supply (1 % is 33 mV)
bias group                  the largest VEE or VCC difference between a bias cell and
                            a client of its group, over every group of the row, at
                            most rail.bias_group_mv (5 mV)
current density             the current into the trunk at its feed, over the width, at
                            most the limit of the SG13G2 Process Specification, 2.15
least width                 the layer's WIDTH in the technology LEF
==========================  ==========================================================

A bias group is 17 cells, a bias_vcs in the middle and the 16 clients that the bias-rail deck
allows on a VCS track, laid one after the other from the first feed. Every cell of the row,
the bias cells included, draws the same current and takes the same length of trunk. bias_vcs
is narrower than cml_dff and draws less, so for a row of cml_dff this overstates the droop a
little.

The inputs come from the kit and the datasheet, not from this page:

==========================  ==========================================================
Input                       Source
==========================  ==========================================================
sheet resistance            RESISTANCE RPERSQ of the kit's technology LEF, 21 mΩ/sq for
                            TopMetal1 and 14.5 mΩ/sq for TopMetal2 (the upper ends of the
                            SG13G2 Process Specification, 2.13, at 300 K)
temperature                 the LEF's figure raised to the hottest corner, 125 °C, with
                            the first-order coefficients of the Process Specification,
                            2.13 (3700 and 3800 ppm/K), which gives 28.63 and 19.91 mΩ/sq
current density limit       DCCURRENTDENSITY AVERAGE of the same LEF, 15 mA/µm for
                            TopMetal1 and 16 mA/µm for TopMetal2, the figures of the
                            Process Specification, 2.15 (11 years at 105 °C)
cell current                supply_ma at the bcs resistor corner from doc/supply_bcs.csv
                            (3.645 mA for cml_dff, doc/datasheet.rst)
segment length              the cell's width from its LEF (54.24 µm for cml_dff)
==========================  ==========================================================

Without ``--cell`` the command takes the characterised cell with the largest current times
width, which is cml_dff. ``--current-ma``, ``--length-um`` and ``--celsius`` override the
inputs, ``--feed both`` feeds the trunk at both ends, and ``--width-um`` judges a given width
instead of sizing one. Every run also prints most_cells, the longest row of the same cells
that still meets the droop and the bias-group limit at the width it reports.

The paper's case
----------------

The paper's metal table gives its thick aluminium 7.0 mΩ/sq, and its basic cells sit 175 µm
apart, so a segment is 0.0070 × 175 / w = 1.225/w Ω (rail.paper_term_ohm_um). The paper puts
20 basic cells of 1 mA on the rail and arrives at 68 µm. Its own figures give other widths:

================================================  ==========  ==========================
Criterion                                         Width       Command
================================================  ==========  ==========================
1 % of 2.8 V (28 mV)                              9.19 µm     ``--droop-pct 1``
2.79 V at the far end (10 mV)                     25.73 µm    ``--droop-mv 10``
the paper's width                                 68 µm       (3.78 mV at ``--width-um 68``)
================================================  ==========  ==========================

Each command is ``python3 -m apexcml rail --paper --cells 20 --layer AM`` with the option in
the last column. The paper states both criteria, and at 68 µm the ladder droops only 3.78 mV,
a seventh of 1 % and under half of 10 mV. The paper's equations for the resistance and the
droop (its Table 4) did not survive in our copy of the text, so we cannot tell whether the
difference lies in the ladder sum, the current or the criterion. The term 1.225/w itself comes
out exactly. The tool is not tuned to 68 µm and reports the comparison as it comes out.

The kit's thick metals
----------------------

The README's example is a row of 20 cells at 1 %, which for cml_dff is
``python3 -m apexcml rail --cells 20 --droop-pct 1 --layer TopMetal2``:

==========  =======  ========  ==========  ==========  ==========  =========  ========
Layer       Feed     Width     For 1 %     For 5 mV    Droop       Group      Density
==========  =======  ========  ==========  ==========  ==========  =========  ========
TopMetal2   one      97.62 µm  25.05 µm    97.61 µm    8.47 mV     5.00 mV    4.7 %
TopMetal2   both     34.64 µm  6.56 µm     34.64 µm    6.25 mV     5.00 mV    6.6 %
TopMetal1   one      140.36    36.02       140.36      8.47        5.00       3.5 %
TopMetal1   both     49.81     9.43        49.80       6.25        5.00       4.9 %
==========  =======  ========  ==========  ==========  ==========  =========  ========

The columns "For 1 %" and "For 5 mV" are the widths that each condition alone would need.
The droop and group columns are the ngspice figures at the chosen width, and the density is
the current at the feed against the 2.15 limit. TopMetal1 rows come from ``--layer
TopMetal1`` and the rows fed at both ends from ``--feed both``. The 20 cells draw 72.9 mA.

The bias group sets the width everywhere, at about four times what 1 % needs, and the current
density is far from its limit. signoff judges the TopMetal2 row of one feed as the bench rail
(see below), and ``make rail`` runs both thick metals.

Bias groups and feeds
---------------------

A bias group is short, but the segments between a bias cell and its clients also carry the
current of every cell beyond them. In a row fed at one end, the worst client is the first cell
of the group nearest the feed. For 20 cml_dff on TopMetal2, the first group's bias cell sits in
cell 9 and cell 1 is 5 mV away at 97.62 µm. The second review's 40-cell case (groups of 16,
252·I·R from cell 8 to cell 1) is a test of the tool.

A trunk of that width does not fit the row. The row is 48.30 µm tall and carries two trunks,
and TopMetal2 may cover at most 70 % of any 200 µm window (MAXIMUMDENSITY in the LEF, TM2.d in
the kit's rules), so a trunk can be about 16.9 µm wide. At that width the number of cells
between feeds is what must be chosen. ``python3 -m apexcml rail --cells 60 --cell CELL --layer
TopMetal2 --feed both --width-um 16.9`` gives most_cells:

==========  ============  =============  ===========================
Cell        Fed at one    Fed at both    Between feeds, both ends
            end           ends
==========  ============  =============  ===========================
cml_dff     8             14             759 µm
cml_and2                  29             793 µm
ecl_nor4                  31             1250 µm
cml_buf                   34             620 µm
==========  ============  =============  ===========================

The one-end figure of cml_dff comes from the same command without ``--feed both``, and those
of the other cells were not run. A block of cml_dff must therefore feed its TopMetal2 trunks
from TopMetal1 straps at least every 14 cells, or every 8 where a trunk is fed from one side
only.

What the model leaves out
-------------------------

* The resistance of the straps, vias and taps between a feed and the trunk, and that of the
  cells' own Metal1 and Metal2 rails, which lie in parallel with the trunk.
* bias_break, which is not drawn yet and will add its width to the trunk between groups.
* The current of each cell falls a little with its supply, which the model holds fixed.
* The current density limit is the Process Specification's at 105 °C. The hottest corner is
  125 °C, where the limit is lower, and the specification gives no figure for it. The trunks
  above use under 7 % of the 105 °C limit.

Sign-off
--------

The study is the bench rail of signoff/apexcml.toml, a TopMetal2 row of 20 cml_dff fed at one
end. Its rows are rail_paper_term, rail_agreement and rail_bias_group of the specification and
rail_droop (at most 1 %) and rail_density (at most 100 % of the limit) of our own
configuration. signoff runs the bench at tt and ss, and each corner bears on the study in
three ways:

* The cell current is that of the extracted cml_dff at the corner, not the datasheet figure.
* The trunk metal is taken at the corner's temperature (27 °C or 125 °C).
* The droop limit is 1 % of the corner's supply (3.3 V or 3.135 V).

With ``--netlist`` the command first writes an ngspice deck in ``supply/`` under its run
folder. The deck includes signoff's header of the corner (models, .temp and vdd), the extracted
cml_dff that signoff hands over, and the extracted bias_vcs from ``make extract``, which makes
VCS as in every other fixture. It walks the cell through its DC states exactly as the supply
table of ``apexcml char`` does, and the study takes the greatest current through the cell's own
VCC source over those states. The bias cell is fed from the fixture's supply, so its current is
not counted. The command prints this current as cell_ma and names the state it came from
(c1d0q0 is CLK high with D and Q low). It exits with status 1 when ngspice fails, when a figure
is missing or unreadable, or when the header sets a temperature or vdd other than the values
given with ``--celsius`` and ``--supply-v``. The configuration runs::

    python3 -m apexcml rail --cells 20 --droop-pct 1 --layer TopMetal2 --cell cml_dff \
        --netlist $SIGNOFF_NETLIST --header $SIGNOFF_HEADER --supply-v $SIGNOFF_VDD \
        --celsius $SIGNOFF_TEMP --fixture build/extracted/bias_vcs.spice --run $SIGNOFF_DIR

``signoff sim signoff/apexcml.toml rail``, run after ``make extract``, printed these figures.
The state and the sheet resistance are from the command's own lines in the log of each run.

======  ========  =========  ========  =========  ========  ==========  =========  ========
Corner  Current   State      Sheet     Width      Droop     Droop       Group      Density
                             (mΩ/sq)              (mV)      (% of VCC)  (mV)
======  ========  =========  ========  =========  ========  ==========  =========  ========
tt      3.140 mA  c1d0q0     14.51     61.28 µm   8.467     0.257       4.9995     6.40 %
ss      2.760 mA  c1d0q0     19.91     73.92 µm   8.467     0.270       4.9998     4.67 %
======  ========  =========  ========  =========  ========  ==========  =========  ========

The currents equal the datasheet's supply currents of cml_dff at tt and ss, which come from the
same walk on the same layout. The ladder agreed with the closed form within 0.0002 % at tt and
0.0003 % at ss. The ss trunk is the wider of the two although its cell draws 12 % less, because
its metal is 37 % more resistive.

Both widths are narrower than the 97.62 µm of the kit's row above, because neither corner has
the bcs resistors and the 3.465 V supply at which the cell draws most (3.645 mA in the supply
table). ``make rail`` keeps that bound. It runs the bcs row at 125 °C on both thick metals with
``--judge``, which compares every figure with its row and fails CI on a miss.
