Datasheet
=========

Every logic cell is characterised on the netlist that ``signoff extract`` writes, with wire
resistance and capacitance, at the two corners of the specification (tt: typ models, 3.3 V,
27 °C; ss: wcs models, 3.135 V, 125 °C). ``python3 -m apexcml char CELL`` runs one ngspice
session for each cell and corner, one thread each, in build/char/CELL/CORNER, with the cell's
VCS made by an extracted bias_vcs and VBB held at VCC − 0.18 V (VCC − 0.219 V for ecl_nor4, the
target of its window study in doc/cells.rst). It writes Liberty under
build/lib and the datasheet rows below under build/char. The committed copies are lib/ and
doc/datasheet.csv, and ``signoff run`` compares lib/ with the rebuilt files.

Figures
-------

The rows below are doc/datasheet.csv, from ``python3 -m apexcml char cml_buf cml_and2 ecl_nor4``,
which ``make char`` runs, on the current layouts.

=========  ======  ==========  ========  ===========  =========  ======  =========  ==========  =========
Cell       Corner  Swing (mV)  Tail      Supply (mA)  Full       Margin  FO1 delay  Toggle      Input
                               (mA)                   switching          (ps)       rate (GHz)  (fF)
                                                      (mV)
=========  ======  ==========  ========  ===========  =========  ======  =========  ==========  =========
cml_buf    tt      370.2       2.013     2.010        133.4      2.78    4.58       51.9        19.5
cml_buf    ss      353.1       1.782     1.774        172.5      2.05    5.94       26.8        21.9
cml_and2   tt      368.8       1.020     1.598        133.4      2.76    7.21       25.5        13.1
cml_and2   ss      350.8       0.903     1.402        172.5      2.03    9.11       13.6        14.3
ecl_nor4   tt      364.5       1.019     1.022        133.4      2.73    10.85      19.9        8.4
ecl_nor4   ss      335.7       0.901     0.902        172.5      1.95    13.73      9.1         9.4
=========  ======  ==========  ========  ===========  =========  ======  =========  ==========  =========

The supply current of cml_and2 is its tail and its two followers (0.58 mA at tt, 0.50 mA at ss).

NAND, OR and NOR are cml_and2 wired as in doc/cells.rst (Wirings), and their rows are the
cml_and2 row with the same figures. Every wiring puts the same devices through the same four
states, so the swing, the currents and the input capacitance cannot differ. The delay, the
toggle rate and the full switching are taken on the A pair with the B pair conducting, which is
the same circuit in every wiring. In OR and NOR a rising output is the AND's falling one, so
only rise and fall trade places, and the row gives their mean.

========  ================================  ============
Function  Inputs fed                        Row
========  ================================  ============
AND       A, B (Y taken)                    cml_and2
NAND      A, B (Y_N taken)                  cml_and2
OR        A_N, B_N (Y_N taken)              cml_and2
NOR       A_N, B_N (Y taken)                cml_and2
========  ================================  ============

The figures are taken as follows.

* Swing is the settled differential output, \|V(Y) − V(Y_N)\|, in each input state. The table
  gives the least state, and doc/datasheet.csv the greatest too. For cml_buf and cml_and2 the
  greatest lies within 0.3 mV of the least, and for ecl_nor4 it is 370.4 mV at tt and
  351.7 mV at ss, with every input high. The tail current is given the same way (ecl_nor4: up
  to 1.023 mA and 0.905 mA).
* Tail current is the collector current of the tail device. Supply current is the cell's own
  VCC current in its worst state, followers included, which ``apexcml rail`` will use.
* Full switching is the input differential at which 98 % of the tail current flows on one side,
  taken from the load drops of an unloaded cml_buf, the receiver, in a DC sweep. The margin is
  the least swing over it, and rule 1 of the plan asks for 1.5.
* The fanout-of-one delay runs a cml_buf driver, the cell and a cml_buf load. The driver gets
  an 8 ps (20 % to 80 %) ramp, and the delay runs from the zero crossing of the cell's
  differential input to that of its differential output, as the mean of the rising and falling
  edges. It is taken on the cell's first input (A of cml_and2, with B high). The B input of
  cml_and2 is slower (doc/cells.rst, Timing).
* The toggle rate is the highest input frequency at which the output still reaches the rule-1
  swing (1.5 times full switching). A differential sine of the full level-1 swing drives the
  cell, which has a cml_buf load, for six periods at each step of 5 GHz from 5 GHz, and the
  amplitude is taken over the last two. The sweep stops at the first miss, and the figure is
  the linear crossing between that step and the one before.
* The input capacitance is the charge that an input source delivers over an 8 ps edge into a
  10 fF load, less its settled base current, over the 0.36 V swing.

The toggle rate at ss is half that at tt. The output loses amplitude the same way at both
corners, but rule 1 asks for more at ss, 259 mV of a 353 mV swing against 200 mV of 370 mV at tt.

Liberty
-------

lib/apexcml_tt.lib and lib/apexcml_ss.lib hold 5 × 5 tables of delay and transition against
input transition (2 to 32 ps) and load (1 to 40 fF on each output). A timing tool reads a
single pin, so the tables are single-ended. Delays run from 50 % of the input swing to 50 %
of the output's own settled swing, and transitions from 20 % to 80 % of it. Both inputs of a
pair ramp together over the level-1 swing, and both outputs carry the load. The single-ended
edges are not alike. At 4 ps and 10 fF, Y falls in 3.9 ps and rises in 6.1 ps, because the
switch pulls the falling side down with its whole tail current while the load resistor lifts
the rising side. The plan's differential zero crossing therefore stands only in the datasheet.

``signoff run`` simulates the tables again at a grid point and at their bends. In the last
whole run the delays and transitions agreed within 0.6 % (tt) and 0.7 % (ss) for cml_buf, 0.7 %
for cml_and2 and 1.5 % (tt) and 3.1 % (ss) for ecl_nor4, against the 5 % or 2 ps it allows (arcs,
258 of 273 items, every miss a leakage item, below). It holds the input capacitance within a
factor of 1.35 of the charge over the swing in its own runs, which span the input states:

=========  ====  ======================  ======================
Cell       Pin   tt: ours, signoff (fF)  ss: ours, signoff (fF)
=========  ====  ======================  ======================
cml_buf    A     19.5, 18.3 to 18.4      21.9, 18.9 to 19.0
cml_and2   A     13.0, 9.8 to 12.5       14.2, 10.5 to 12.8
cml_and2   B     10.5, 10.3 to 10.5      10.8, 10.6 to 10.7
ecl_nor4   A     7.9, 6.2 to 7.4         9.0, 6.6 to 7.9
=========  ====  ======================  ======================

char takes the charge in the side state that lets the pin switch the output, where the pair
under it carries current. The low end of signoff's range is a state where it carries none (B low
for A of cml_and2), so our figure sits at the high end, and for A of cml_and2 and ecl_nor4 at
ss it is about 1.36 times the lowest state.

The leakage power of a CML cell is its static power, the VCC current times the supply: for
cml_buf, cml_and2 and ecl_nor4, 6.634, 5.272 and 3.370 mW at tt and 5.562, 4.390 and 2.823 mW at
ss (the mean over the input states). signoff counts every source of the logic fixture,
including the bias_vcs that makes VCS, and so finds 9.338 mW, 7.966 mW and 6.051 mW at tt. Those
items stay on signoff/pending with their reason, and the cells' own currents are held by the
dc_CELL rows and the second look below.

The Verilog models carry one delay for each arc, from the tt table at 8 ps and 20 fF.
``python3 -m apexcml verilog`` writes them from lib/apexcml_tt.lib, and a test checks that the
committed models equal what it writes.

Second look
-----------

signoff does not simulate the datasheet's swing, tail current or toggle rate again, so
``python3 -m apexcml.crosscheck build`` repeats each at one point, and ``make char`` fails if it
disagrees. It measures one degeneration-sized rppd (w = m µm, l = 1.12 µm) on 1 mA and holds the
tail current in every input state within 5 % of the cell's degeneration voltage over that
resistance. It holds the swing within 5 % of the tail current times the same resistance plus
6.1 Ω of pin stack, in the state of the greatest swing. The hand figure takes the whole tail on
one side, which holds where the cell switches completely, and the other states are printed with
their difference. It then runs the toggle sine 5 % below and 5 % above the reported rate, for
20 periods with 400 points each, and the rule-1 swing must lie between the two amplitudes. The
last ``make char`` printed:

=========  ======  ======================  =====================  ==============================
Cell       Corner  Tail (mA), by hand      Swing (mV), by hand    Toggle: rule-1 swing between
=========  ======  ======================  =====================  ==============================
cml_buf    tt      2.013 against 2.063     370.4 against 374.2    207.5 and 192.9 mV (200.1 mV)
cml_buf    ss      1.782 against 1.833     353.2 against 357.0    266.2 and 251.2 mV (258.8 mV)
cml_and2   tt      1.020 against 1.036     369.1 against 371.2    209.6 and 191.3 mV (200.1 mV)
cml_and2   ss      0.903 against 0.921     351.0 against 354.6    266.9 and 251.0 mV (258.8 mV)
ecl_nor4   tt      1.019 against 1.034     370.4 against 372.7    209.1 and 191.8 mV (200.1 mV)
ecl_nor4   ss      0.901 against 0.919     351.7 against 355.4    266.2 and 253.2 mV (258.8 mV)
=========  ======  ======================  =====================  ==============================

The tail column gives the state with every input low. The rppd measured 179.7 Ω (w = 2 µm) and
357.8 Ω (w = 1 µm) at tt, 194.2 Ω and 386.5 Ω at ss. The hand figures run high. The tail current
is up to 2.5 % high because the degeneration voltage is taken at the tail emitter, ahead of the
wiring to the resistor, and the swing about 1 % high because the extracted loads carry
postsim = 1, which takes the contact share of the head resistance off each load.

The states that steer less are printed, not held. In the four states of ecl_nor4 with one input
high at ss the swing is 336.8 mV against 354.9 mV by hand, 5.1 % under, because the gate steers
0.977 of its tail there (doc/cells.rst, ecl_nor4), which leaves (2 × 0.977 − 1) of I·R. A factor
of 2 in either current or swing, or a toggle rate off by more than 5 %, fails the check.

Against the kit's cells
-----------------------

The kit has only CMOS cells. Its smallest buffer, sg13g2_buf_1, takes 7.26 µm², loads its input
with 2.3 fF, and has 50 ps of delay at its smallest grid point (18.6 ps input, 1 fF load) and
115 ps at 23 fF, with 110 pW of leakage (the kit's typical Liberty at 1.20 V and 25 °C). cml_buf
takes 881 µm², 121 times the area, and 6.6 mW at any frequency. It switches a fanout of one in
4.6 ps with a 370 mV swing, about a tenth of the kit buffer's delay at its lightest load, and
keeps the rule-1 swing up to 51.9 GHz at tt.
