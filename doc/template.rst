Cell template
=============

Every apexcml cell is a block of height H = 48.30 µm (115 tracks of 0.42 µm on Metal1 and
Metal3) whose width is a multiple of 0.48 µm. Cells are placed by abutment, and a row of them
shares its rails and bias tracks without any routing. The template is drawn by
``layout/template.rb``; the kit devices are placed by ``layout/devices.rb``.

Layers
------

================  ===================================================================
Layer             Use in the cell
================  ===================================================================
Metal1, Metal2    device wiring; VEE rail at y 0 to 2.00 µm and VCC rail at y 46.30
                  to 48.30 µm, both 2.00 µm on both layers and joined by a row of Via1
Metal3            VCS track at y 6.92 to 7.72 µm and VBB track at y 29.45 to 30.25
                  µm, across the whole width; otherwise only via landings
Metal4            signal pins, 0.26 µm wide, vertical, on x = 0.24 + 0.48 k µm, from
                  y 35.50 to 41.50 µm (the pin band); a differential pair takes
                  neighbouring tracks
Metal5            the power-tap landings and, in bias cells, the bottom plates of MIM
                  capacitors; otherwise left to block routing
TopMetal1         one VCC and one VEE tap, 2.00 × 2.00 µm over each rail in the middle
                  of the cell, fed from the Metal2 rail through a Via2 to TopVia1
                  stack; in bias cells also the MIM top plates
TopMetal2         not used in cells; block trunks along the row
prBoundary        the cell outline (189/4), which the LEF's SIZE is taken from
================  ===================================================================

The VCS track lies at the height of the tail bases, so a tail reaches it with one Via1 and one
Via2 at the end of its base strip. The VBB track lies at the height of the level-1 bases, where
the reference device of an ECL gate sits. Neither track shares a layer and a position with a
rail, and a cell that has no use for VBB still draws its track.

Device rows
-----------

An npn13G2 PCell of the kit is 6.70 µm wide and 7.11 µm tall including its pSD and substrate
frame (8.55 µm wide at Nx = 2). Frames may abut but not overlap, and a frame must keep 0.31 µm
from the pSD of a resistor (pSD.b). The template fixes the rows below, bottom to top. The
heights are those of the npn13G2 origin (the emitter centre) and of the bottom edge of an rppd
body.

=============  =========  ==================================================
Row            y (µm)     Holds
=============  =========  ==================================================
degeneration   3.00       tail degeneration rppd, bottom head on VEE
tail           8.46       tail npn13G2, base at the VCS track
level 3        15.97      third gating level, or fill in a cell with fewer
level 2        23.48      second gating level, or fill
level 1        30.99      top switching pair, collectors to the loads
load           43.00      load rppd, top head on VCC
=============  =========  ==================================================

Followers that make the level-2 and level-3 inputs sit beside the switch pairs in their row.
The 7.6 µm between the level-1 frames and the loads holds the output straps, the input risers
and the Metal4 pin band.

Height study
------------

The tallest column the plan asks for is three series-gated levels over a tail, with loads and
degeneration. ``layout/studies/stack3.rb`` draws exactly that column with the kit's PCells at
unit size (Nx = 1 pairs, rppd w = 1 µm, l = 1.12 µm) on the rows above, inside the template's
rails, tracks and taps. It was built and checked with::

    klayout -b -rm layout/kit.py -r layout/build.rb -rd cells=stack3 -rd out=build/study
    signoff run signoff/template_study.toml --only drc

The build printed the rows below, and the kit's DRC passed on the column (signoff 1.6c, drc
1 of 1 items passed; density and antenna rules not run, as for every cell).

=============  ==================  ===========================
Row            Frame, y (µm)       Gap to the row below (µm)
=============  ==================  ===========================
degeneration   2.39 to 4.73        0.39 above the VEE rail
tail           5.13 to 12.24       0.40
level 3        12.64 to 19.75      0.40
level 2        20.15 to 27.26      0.40
level 1        27.66 to 34.77      0.40
loads          42.39 to 44.73      7.62
=============  ==================  ===========================

The column leaves 1.57 µm under the VCC rail and 7.62 µm between level 1 and the loads, so
the three-level stack fits in H = 48.30 µm with a wiring channel of 7.6 µm. H is confirmed and
does not change from here on. The study column is not wired and is not a library cell. The
wiring over the frames and between the rows is shown by cml_buf, which uses the degeneration,
tail, level-1 and load rows and fills the level-2 and level-3 rows with its fill resistor, and
passes the kit's DRC and LVS in the full signoff run.

Abutment array
--------------

abut_array places the library's cells side by side so that the kit's DRC sees the junctions a
block will have. There are ten oriented parts (cml_buf, cml_and2, ecl_nor4, bias_vcs and cml_dff,
each upright and flipped left to right). The middle row is upright and walks every ordered pair
of them, which takes 101 cells. The bottom row is mirrored onto the middle row's VEE rail and the
top row onto its VCC rail. The left-right junctions of a mirrored row are those of the middle
row mirrored, so each outer row holds every oriented part once. A Metal2 strap at the left end
joins the top row's VEE rail to the shared one. The array holds 121 cells and is 3399.36 ×
144.90 µm, and every row keeps its own VCS and VBB tracks (VCS_B, VCS_M, VCS_T and the same for
VBB).

The outer rows are ordered so that no part stands over or under its own kind, and each shared
rail sees 22 pairs of oriented parts. The order also keeps every TopMetal1 tap at least 1.64 µm
clear of the taps across the rail. The taps of two rows that share a rail meet at the rail's
edge, and with the first order tried for the outer rows the kit's DRC (signoff 1.6c) found
eight TM1.a markers where taps overlapped in part and two TM1.b markers where a tap was 1.60 µm
clear of the one across the rail. A block that stacks rows of different cells must keep the
same clearance wherever two taps across a rail do not line up exactly.

Bias-rail deck
--------------

``decks/bias_rail.drc`` is our own check of the template, written in KLayout's DRC language. It
reads a cell or a block from GDS and cuts its prBoundary into rows of 48.30 µm. A single cell is
one upright row. In a block, every placed cell with a prBoundary of its own must fill one row,
upright (R0, M90) or mirrored (M0, R180), and the abutted cells of a row form one stretch of
track. The track heights are taken from the bottom of the row, or from its top in a mirrored
row. Each stretch of track must pass the rules below.

====  ==========================================================================================
Rule  What the deck requires
====  ==========================================================================================
1     The VCS and VBB tracks are Metal3 drawing (30/0) at the heights in the layer table above,
      and no Metal3 joins a track outside those heights.
2     Each track runs the whole width of the cell, or of the row's abutted cells in a block.
3     Each track carries a Metal3 label (30/25) of the top cell: VCS or VBB in a cell, and VCS
      or VCS_x, VBB or VBB_x in a block. A track holds one name only, no name is given to two
      tracks, and every VCS or VBB label of the top cell lies on its track.
4     Neither track is on the net of a VCC or VEE label or of a Metal1 rail, and VCS is not on
      the net of VBB. Metal1 to TopMetal2 are connected through their vias, with pin shapes
      counted as metal. A TopVia1 over a MIM joins TopMetal1 to the top plate and not to
      Metal5, as in the kit's LVS. The cell must carry a VCC and a VEE label on metal and both
      rails.
S1    On each VCS net there is exactly one bias_vcs and at most 16 other cells (design review,
      S1). This is the separate ``groups`` check, and it only runs on blocks.
====  ==========================================================================================

``make bias-rail`` runs rules 1 to 4 on every cell of the library in one klayout session, and
``make check`` runs it before sign-off. ``make bias-groups`` runs the S1 check on the blocks.
The markers go to build/bias_rail/ as KLayout report databases. To run the deck by hand::

    klayout -b -r decks/bias_rail.drc -rd input=build/gds/cml_buf.gds -rd report=cml_buf.lyrdb
    klayout -b -r decks/bias_rail.drc -rd checks=groups -rd input=build/gds/abut_array.gds

``input`` takes several files separated by commas or spaces, ``top_cell`` picks the cell in a
file with several top cells, and ``checks`` is ``template`` (the default), ``groups`` or both.
The deck prints one line per input and one per violation. It exits with 0 when every input is
clean, 1 on a violation, and 2 when an input can't be checked (a missing file, a file that is
not GDS or can't be read, no single top cell, no rectangular prBoundary, a height that is not a
whole number of rows) or the report can't be written.

KLayout takes about 4 s to start, and the checks themselves take under 0.1 s on cml_buf and
bias_vcs and about 1.5 s on abut_array. On the library as drawn, rules 1 to 4 are clean on every
cell and on abut_array. The S1 check fails on abut_array because bias_break is not drawn yet.
The middle row holds twenty bias_vcs and 81 logic cells on one VCS track, and each outer row
holds two bias_vcs and eight logic cells.
