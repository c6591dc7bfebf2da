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

The rows below are doc/datasheet.csv, from ``python3 -m apexcml char cml_buf cml_and2 ecl_nor4
cml_dff``, which ``make char`` runs, on the current layouts. The swing of ecl_nor4 in
parentheses is its least swing in a block, with its inputs from cml_buf cells and four cml_buf
inputs on each output, from the bench loaded_ecl_nor4 (``signoff sim signoff/apexcml.toml
loaded_ecl_nor4 --corner tt,ss`` at 8afef9b). At ss it lies under the 324 mV of the swing row,
and loaded_swing_ecl_nor4 stands on signoff/pending (doc/cells.rst, ecl_nor4).

=========  ======  ===============  ========  ===========  =========  ======  =========  ==========  =========
Cell       Corner  Swing (mV)       Tail      Supply (mA)  Full       Margin  FO1 delay  Toggle      Input
                                    (mA)                   switching          (ps)       rate (GHz)  (fF)
                                                           (mV)
=========  ======  ===============  ========  ===========  =========  ======  =========  ==========  =========
cml_buf    tt      370.2            2.013     2.010        133.4      2.78    4.59       51.9        19.5
cml_buf    ss      353.1            1.782     1.774        172.5      2.05    5.94       26.8        21.9
cml_and2   tt      368.8            1.020     1.598        133.4      2.76    7.21       25.5        13.0
cml_and2   ss      350.8            0.903     1.402        172.5      2.03    9.11       13.6        14.2
cml_dff    tt      370.0            4.033     6.186        163.2      2.27    8.85       70.0        11.2
cml_dff    ss      348.7            3.570     5.426        205.0      1.70    11.79      36.0        12.7
ecl_nor4   tt      364.5 (361.4)    1.019     1.022        133.4      2.73    10.85      19.9        8.4
ecl_nor4   ss      335.7 (318.9)    0.901     0.902        172.5      1.95    13.73      9.1         9.4
=========  ======  ===============  ========  ===========  =========  ======  =========  ==========  =========

The supply current of cml_and2 is its tail and its two followers (0.58 mA at tt, 0.50 mA at ss),
and that of cml_dff its two tails and its two clock followers (2.15 mA at tt, 1.86 mA at ss). The
cml_dff row is described under cml_dff below: its delay is clock to Q, its toggle rate is the
divide-by-two rate, and its full switching is that of the pair the divider drives, an Nx = 1
pair on two unit tails (doc/cells.rst, Toggle bench).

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
  VCC current in its worst state, followers included. ``apexcml rail`` takes it at the bcs
  point below.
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
  20 fF load, less its settled base current, over the 0.36 V swing. Each pin is given the mean
  of its rising and falling edge and of both pins of its pair, so that a pair loads its driver
  alike in either direction and a chain can be timed between differential crossings.

The toggle rate at ss is half that at tt. The output loses amplitude the same way at both
corners, but rule 1 asks for more at ss, 259 mV of a 353 mV swing against 200 mV of 370 mV at tt.

Supply current at the bcs corner
--------------------------------

The rail study sizes the power trunks for the greatest current that a cell can draw. That is at
the bcs corner of rppd and the highest supply, where the unit tail runs about 14 % above its tt
value (doc/levels.rst, Unit tail at the resistor corners). For each cell, char therefore runs
two short sessions more, with typ HBT and capacitor models, bcs rppd and 3.465 V, one at −40 °C
and one at 125 °C, in build/char/CELL/bcs. They repeat the DC states of the table session, and
for cml_dff the walk through its eight states, and nothing else. The figure is the greatest VCC
current over every state and both temperatures, followers included. char writes it to
build/char/supply_bcs.csv with the temperature and the state where it was found, and
``signoff run`` compares that file with the committed doc/supply_bcs.csv.

The table below is doc/supply_bcs.csv from ``python3 -m apexcml char cml_buf cml_and2 ecl_nor4
cml_dff`` (``make char``), beside the tt supply current of doc/datasheet.csv. A state lists the
inputs in order (A, B, and so on), and for cml_dff gives CLK, D and the stored Q.

=========  ===========  ===========  ======  ===========
Cell       bcs supply   Temperature  State   tt supply
           (mA)         (°C)                 (mA)
=========  ===========  ===========  ======  ===========
cml_buf    2.280        125          0       2.010
cml_and2   1.859        125          00      1.598
cml_dff    7.170        125          c1d1q1  6.186
ecl_nor4   1.161        125          1111    1.022
=========  ===========  ===========  ======  ===========

Every cell draws 13 % to 16 % more than at tt, and its most at 125 °C, 1 % to 2.3 % above
−40 °C. At one temperature the states of a cell differ by less than 0.5 %, so the worst state is
named only to make the figure traceable. cml_buf, which has no followers, draws 3.7 % under twice the unit tail of the device
study at the same point (2 × 1.184 mA), much as at tt (2.010 against 2 × 1.041 mA, 3.5 % under),
and a test holds it within 6 % of that.

Liberty
-------

lib/apexcml_tt.lib and lib/apexcml_ss.lib hold 5 × 5 tables of delay and transition against
input transition (2, 4, 8, 16 and 32 ps) and load (1, 20, 40, 80 and 140 fF on each output).
The load index reaches four inputs of the largest pin in the library (cml_buf's A, 19.5 fF at
tt) with about 50 fF of wiring, because a CML output in a block drives up to four inputs. Over
that range the delay is close to linear in the load (cml_buf at 8 ps: 2.8, 5.0, 7.5, 12.3 and
19.9 ps at tt), so five points serve a timing tool's interpolation. A timing tool reads a
single pin, so the tables are single-ended. Delays run from 50 % of the input swing to 50 %
of the output's own settled swing, and transitions from 20 % to 80 % of it. Both inputs of a
pair ramp together over the level-1 swing, and both outputs carry the load. The single-ended
edges are not alike. At 4 ps and 10 fF, Y fell in 3.9 ps and rose in 6.1 ps, because the
switch pulls the falling side down with its whole tail current while the load resistor lifts
the rising side. The plan's differential zero crossing therefore stands only in the datasheet.

``signoff run`` simulates the tables again at a grid point and at their bends. In a
``signoff run --only liberty,arcs,rebuilt`` on the 140 fF grid the delays and transitions
agreed within 0.9 % (tt) and 2.2 % (ss) for cml_buf, 2.6 % and 1.4 % for cml_and2, 1.2 % and
2.8 % for ecl_nor4 and 1.2 % and 0.9 % for cml_dff, against the 5 % or 2 ps it allows (arcs).
signoff holds the input capacitance within a factor of 1.35 of the charge over the swing in its
own runs, which span the input states:

=========  ====  ======================  ======================
Cell       Pin   tt: ours, signoff (fF)  ss: ours, signoff (fF)
=========  ====  ======================  ======================
cml_buf    A     19.5, 18.3 to 18.4      21.9, 18.9 to 19.0
cml_and2   A     13.0, 9.8 to 12.5       14.2, 10.5 to 12.8
cml_and2   B     9.6, 10.3 to 10.5       9.9, 10.6 to 10.7
cml_and2   B_N   9.6, 8.7 to 8.7         9.9, 8.9 to 9.0
ecl_nor4   A     7.9, 6.2 to 7.4         9.0, 6.8 to 8.1
cml_dff    D     11.2, 10.0 to 10.2      12.7, 9.2 to 10.1
cml_dff    D_N   11.2, 9.6 to 9.6        12.7, 8.0 to 9.4
cml_dff    CLK   6.1, 5.6 to 5.7         6.5, 5.8 to 5.9
=========  ====  ======================  ======================

char takes the charge in the side state that lets the pin switch the output, where the pair
under it carries current. The low end of signoff's range is a state where it carries none (B low
for A of cml_and2), so our figure sits at the high end, and for A of cml_and2 and ecl_nor4 at
ss it is about 1.36 times the lowest state.

D_N of cml_dff at ss misses the factor by 0.1 % (12.67 fF against at most 9.376 fF) and stands
in signoff/pending. signoff subtracts the pin's final standing current over its whole recorded
window, which starts 0.19 ns before the edge, and the base current of the D pair changes with
the state by 4 µA to 10 µA at 2 mA a device. The same ngspice waveform integrated that way gives
9.8 fF, and with the standing current taken on each side of the edge, as char takes it, 12.6 fF
(design review, D5).

The leakage power of a CML cell is its static power, the VCC current times the supply: for
cml_buf, cml_and2 and ecl_nor4, 6.634, 5.272 and 3.370 mW at tt and 5.562, 4.390 and 2.823 mW at
ss (the mean over the input states). signoff compares it with every source of the logic fixture,
so each fixture feeds its bias_vcs from a source of its own and the cell's supply is what is
compared. In a ``signoff run --only arcs`` with those fixtures every leakage item passed, for
example 6.643 against 6.634 mW for cml_buf at tt and 5.587 against 5.562 mW at ss. For cml_dff
signoff notes that its operating point loses the latch states. It compares none at tt and one
figure for the cell at ss, 17.02 mW in ngspice against 16.99 mW in Liberty.

The Verilog models carry one delay for each arc, from the tt table at 8 ps and 20 fF.
``python3 -m apexcml verilog`` writes them from lib/apexcml_tt.lib, and a test checks that the
committed models equal what it writes.

cml_dff
-------

cml_dff is characterised in one ngspice session per corner as well, with the same fixture, but
as a sequential cell (apexcml/flipflop.py). Every transient starts with Q held low, the state
that its signoff entry gives with ``start``.

* The DC figures come from a transient that walks CLK and D through all eight combinations of
  CLK, D and the stored Q, reading each figure 5 ps before the end of its 100 ps step. Swing and
  tail current are given as for the other cells. The tail current is the sum of the two latch
  tails.
* Clock to Q is a 5 × 5 table against the clock transition (2 to 32 ps) and the load on each
  output (1 to 140 fF). In each run D is high before the first rising clock edge, where Q rises,
  and low before the second, 360 ps later, where Q falls. Q must settle between the two: with
  the second edge 240 ps after the first, the fall at 140 fF and ss came out 3.4 ps (6 %) under
  the delay that signoff simulates from a settled Q. The delay runs from 50 % of the clock swing to 50 %
  of the output's settled swing, and the transition from 20 % to 80 %, as in the other tables.
* Setup and hold of D are 3 × 3 tables against the clock and the data transition (4, 8 and
  16 ps). Each entry is a bisection over the time between the 50 % points of D and the clock.
  A trial passes when Q ends within 30 % of its swing from the stored level and crosses its
  middle for the last time no more than 10 % later than in a trial with D moved 100 ps away
  from the clock, so the limit is where the clock-to-Q delay has pushed out by 10 %. The first
  entry of a table is searched from −40 ps to 60 ps in seven steps (0.78 ps), each later one
  within 4 ps of its neighbour in three steps (1 ps), and the passing end is kept. A search
  that never passed or never failed stops the characterisation.
* The pin capacitances come from one 8 ps edge into 20 fF, as for the other cells, with the
  master tracking (CLK low) for D and with D held for CLK.
* The fanout-of-one delay is clock to Q: a cml_buf drives CLK, D comes from a source, and a
  cml_buf loads Q. The delay runs between the differential zero crossings, as the mean of the
  rising and the falling output.
* The toggle rate is the max_ghz of the sign-off bench toggle_cml_dff, which char runs on the
  same netlists after the session (doc/cells.rst, Toggle bench): the highest input frequency
  on a 2 GHz grid, found by bisection, at which the divider still divides by two with the
  rule-1 swing at its output.

A latch pair that carries no current keeps the voltage of its common emitter for nanoseconds.
In the first version, after a clock pulse Q rose about 2.2 ps later than from the operating point (9.9 ps against
7.7 ps at tt, 4 ps clock and 1 fF), and the difference had decayed only to 1.8 ps 1.5 ns
later. The clock-to-Q table takes Q's rise at the first clock edge of its transient and its
fall at the second, as the shortest input sequence from that start does. The setup and hold trials
all start with a clock pulse, and their reference trial has the same one.

``python3 -m apexcml char cml_buf cml_and2 ecl_nor4 cml_dff`` at 9aff1bb gave the figures below
for the latches on two unit tails, beside those of the first version (one unit tail a latch)
as this page gave them at 0804ad4:

=============================================  ==============  ==============  ==============  ==============
Figure                                         tt              ss              tt, first       ss, first
=============================================  ==============  ==============  ==============  ==============
Clock to Q rise / fall, 2 ps and 1 fF (ps)     5.0 / 7.1       6.9 / 9.8       7.5 / 10.8      10.1 / 14.6
Clock to Q rise / fall, 8 ps and 20 fF (ps)    8.6 / 9.5       10.7 / 12.3     14.1 / 14.8     17.2 / 19.0
Clock to Q rise / fall, 32 ps and 140 fF (ps)  25.4 / 25.9     28.9 / 29.5     45.3 / 45.8     51.5 / 52.1
Setup of D rising (ps)                         4.3 to 7.3      6.9 to 8.9      10.0 to 12.0    14.7 to 16.7
Setup of D falling (ps)                        1.8 to 4.8      2.5 to 5.5      6.4 to 9.4      9.2 to 11.8
Hold of D rising (ps)                          1.4 to 3.4      2.2 to 4.2      −0.2 to 1.8     0.6 to 2.6
Hold of D falling (ps)                         1.4 to 2.4      2.2 to 4.2      −0.2 to 1.8     0.6 to 3.6
D, CLK input capacitance (fF)                  11.2, 6.1       12.7, 6.5       12.3, 7.8       13.4, 8.1
Static power (mW)                              20.39 to 20.41  16.96 to 17.01  10.34 to 10.36  8.62 to 8.65
=============================================  ==============  ==============  ==============  ==============

Twice the current drives the output nodes about 1.8 times as fast at a heavy load (clock to Q
at 32 ps and 140 fF), and setup shrinks by 5 ps to 8 ps, while hold grows by about 1.6 ps. The
cell draws twice the power.

CLK and CLK_N need edges of at most 16 ps (20 % to 80 %). With slower edges both latches
conduct at once while the clock crosses and the cell miscounts, so an L1 sine clock below
12.8 GHz, whose edges take 0.205 of a period, must first be squared up to such edges. Both
Liberty files carry this bound as max_transition on CLK and CLK_N, the top of the setup and hold
tables, and a timing tool holds the driving stage's transition to it. On the slow-clock bench
(doc/cells.rst, Slow-clock bench) the extracted cell still counts right with 64 ps edges at tt and ss.

The Verilog model stores D at the rising edge of CLK. Its Q is unknown until the first rising
edge, because the cell has no reset and powers up with Q at random. It carries the tt
clock-to-Q delays at 8 ps and 20 fF and a ``$setuphold`` check with the larger of the rise and
fall limits at 8 ps clock and 8 ps data transition.

The divider reaches 70 GHz at tt and 36 GHz at ss. The 60 GHz row of the specification holds
at tt and misses at ss, where it stays on signoff/pending (doc/cells.rst, cml_dff, and design
review D3).

Path timing
-----------

A timing tool reads the Liberty tables pin by pin, while a CML stage switches where its
differential input crosses zero. ``make paths`` (``python3 -m apexcml paths``) therefore times
short chains of cells twice, with OpenSTA on lib/ and a Verilog netlist of the chain, and with
ngspice on the extracted cells between differential crossings, and compares the two. Each stage
must agree within 10 % and each whole path within 5 %, both against ngspice.

Every chain starts with an ideal differential ramp (8 ps from 20 % to 80 %, as in char's
chains) into a cml_buf that shapes the edge. Three stages of the cell under test follow. The
pair of each stage drives N receivers of the same cell, the next stage among them, and the last
stage drives N receivers as well, for N = 1, 2 and 4 (chains CELL_fo1, CELL_fo2 and CELL_fo4).
The side loads have their outputs open in both tools.

============  ============================  =========================  =============================
Cell          Input of a stage              Other inputs               Output that goes on
============  ============================  =========================  =============================
cml_buf       A, A_N                        none                       Y
cml_and2      A, A_N                        B high                     Y
ecl_nor4      A                             B, C and D low             Y_N
cml_dff       CLK, CLK_N                    D from Q_N, D_N from Q     Q
============  ============================  =========================  =============================

ecl_nor4 takes a single pin against VBB, so N receivers go on each output, each on its A
input (at N = 4, Y_N drives the next stage and three side gates, and Y four side gates). We
let Y_N, the OR output, go on so that the chain keeps the edge of its input. The shaper of the
ecl_nor4 chains drives stage 1 from Y and one side gate from Y_N.

The cml_dff chain is a ripple divider. Each stage divides by two and clocks the next one from
its Q and Q_N, so every stage is a clock-to-Q arc. Every flip-flop starts with Q low, set as in
char's sessions. The first rising input edge then ripples a rising Q through all three stages,
but a falling Q at stage k needs input edge 2^(k−1) + 1 and the rising Q of every stage before
it. The input therefore gives five rising edges, and the falling path is the fifth, where
stages 1 and 2 rise and stage 3 falls. After each falling input edge the clock stays low for
240 ps, as in char's clock-to-Q table, because the latch remembers its last state (cml_dff
above) and a shorter low time takes up to 0.7 ps off the next delay at tt.

The mixed path is cml_and2 on its B pair (A high), ecl_nor4 and cml_dff, each driving one
receiver, with one cml_buf on Q. Y of cml_and2 drives A of the ecl_nor4 and Y_N the A of a side
gate. Y_N of the ecl_nor4 drives CLK and Y drives CLK_N, so a rising input clocks the divider.

OpenSTA reads the corner's Liberty file and the chain's netlist, which uses the cells' own
module names and ports. The input ports get the 8 ps transition that the library's 20 % and
80 % slew thresholds give the ramp, and no load is set, because every load in ngspice is a
cell. A stage's delay is the timing-edge property (``delay_max_rise`` or ``delay_max_fall``)
of its arc from the input pin to the output that goes on, as the delay calculator found it with
the slews carried along the chain. Without a clock OpenSTA carries no arrival through a
clock-to-Q arc, and the divider's stages clock each other, so a chain with cml_dff adds its
arcs up to a path. For a chain of gates one ``report_checks`` from the input port through every
stage gives the path, and the check fails unless it equals the sum of the arcs. A warning from
sta, anything on its standard error or a line that cannot be read fails the run.

ngspice simulates each chain and corner in a run folder of its own under build/paths, with one
thread, VCS from an extracted bias_vcs for every 16 cells and VBB at VCC − 0.219 V from an ideal
source. A chain of gates takes its rising and its falling edge in two transients, each from the
operating point, as the Liberty tables do, because a stage that has just switched keeps a slow
tail. Taken 221 ps after the rising edge, the falling path of ecl_nor4_fo4 at ss came out 2.0 ps
shorter. A stage's delay is the zero crossing of its output pair less that of the pair that
drives it, the shaper's for stage 1, and the path runs from the shaper's crossing to the last
stage's. The run fails where a pair crosses first on the other edge, before the pair that
drives it, or later than 60 % into the window before the next input edge.

The decks use ngspice's KLU solver, which runs the divider chains ten times faster than
Sparse 1.3. The kit's .spiceinit leaves KLU off because it does not serve every simulation, so
we ran every chain at both corners under both solvers once (the divider chains then with the
clock low for 100 ps at tt and 130 ps at ss), and every delay agreed to the digits that the
runs print.

Figures
~~~~~~~

The tables below are build/paths/paths.csv from ``make paths`` at commit dacfbf1, on the
Liberty files with the 140 fF load index. The cml_dff and mixed rows come from ``make paths`` at
79cb96e, on the Liberty of the latches with two unit tails, and the other rows of that run were
the same to the digit. Each entry gives OpenSTA and ngspice in ps and the
error in % of ngspice, and * marks a miss. The edge is that of the output that goes on. In the
divider chains the falling stages come from the events named above, and the falling path has
stages 1 and 2 rising.

At tt:

============  ====  ======================  ======================  ======================  ======================
Chain         Edge  Stage 1                 Stage 2                 Stage 3                 Path
============  ====  ======================  ======================  ======================  ======================
cml_buf_fo1   rise  4.99 / 4.64 (+7.7)      5.01 / 4.71 (+6.3)      5.01 / 4.77 (+5.0)      15.01 / 14.12 (+6.3*)
cml_buf_fo1   fall  4.65 / 4.60 (+1.1)      4.70 / 4.68 (+0.5)      4.69 / 4.72 (−0.6)      14.04 / 13.99 (+0.3)
cml_buf_fo2   rise  7.39 / 6.55 (+12.7*)    7.57 / 7.27 (+4.1)      7.60 / 7.38 (+3.0)      22.56 / 21.20 (+6.4*)
cml_buf_fo2   fall  6.81 / 6.47 (+5.3)      7.34 / 7.24 (+1.4)      7.28 / 7.32 (−0.5)      21.43 / 21.02 (+1.9)
cml_buf_fo4   rise  12.15 / 10.87 (+11.8*)  12.83 / 12.89 (−0.5)    12.89 / 12.99 (−0.8)    37.87 / 36.75 (+3.1)
cml_buf_fo4   fall  11.66 / 10.75 (+8.4)    12.59 / 12.87 (−2.2)    12.49 / 12.95 (−3.5)    36.74 / 36.58 (+0.4)
cml_and2_fo1  rise  7.62 / 5.96 (+27.7*)    8.01 / 6.55 (+22.3*)    8.05 / 6.63 (+21.4*)    23.68 / 19.15 (+23.7*)
cml_and2_fo1  fall  6.46 / 6.09 (+6.1)      7.04 / 6.73 (+4.6)      7.01 / 6.82 (+2.9)      20.52 / 19.64 (+4.5)
cml_and2_fo2  rise  10.63 / 8.61 (+23.4*)   11.40 / 10.07 (+13.3*)  11.46 / 10.11 (+13.3*)  33.49 / 28.79 (+16.3*)
cml_and2_fo2  fall  9.60 / 8.75 (+9.7)      10.64 / 10.19 (+4.5)    10.54 / 10.26 (+2.7)    30.78 / 29.19 (+5.4*)
cml_and2_fo4  rise  16.95 / 14.63 (+15.9*)  18.31 / 17.37 (+5.4)    18.38 / 17.42 (+5.5)    53.64 / 49.43 (+8.5*)
cml_and2_fo4  fall  16.40 / 14.72 (+11.4*)  17.73 / 17.49 (+1.3)    17.57 / 17.56 (+0.1)    51.70 / 49.77 (+3.9)
ecl_nor4_fo1  rise  8.71 / 7.60 (+14.5*)    9.67 / 10.66 (−9.2)     9.91 / 10.60 (−6.6)     28.28 / 28.86 (−2.0)
ecl_nor4_fo1  fall  9.84 / 8.70 (+13.1*)    8.80 / 9.13 (−3.6)      8.79 / 8.87 (−0.9)      27.43 / 26.70 (+2.7)
ecl_nor4_fo2  rise  10.55 / 8.90 (+18.5*)   12.08 / 13.65 (−11.5*)  12.35 / 13.53 (−8.7)    34.99 / 36.08 (−3.0)
ecl_nor4_fo2  fall  11.90 / 10.41 (+14.3*)  10.72 / 10.86 (−1.3)    10.74 / 10.59 (+1.4)    33.36 / 31.86 (+4.7)
ecl_nor4_fo4  rise  14.37 / 11.74 (+22.4*)  16.99 / 19.98 (−15.0*)  17.42 / 19.71 (−11.6*)  48.77 / 51.43 (−5.2*)
ecl_nor4_fo4  fall  15.96 / 13.86 (+15.1*)  14.80 / 14.61 (+1.3)    14.85 / 14.27 (+4.1)    45.62 / 42.74 (+6.7*)
cml_dff_fo1   rise  8.13 / 9.05 (−10.2*)    8.73 / 9.54 (−8.5)      8.82 / 9.55 (−7.7)      25.67 / 28.14 (−8.8*)
cml_dff_fo1   fall  9.17 / 8.66 (+5.9)      9.76 / 9.18 (+6.3)      9.85 / 9.26 (+6.4)      26.71 / 27.05 (−1.3)
cml_dff_fo2   rise  8.96 / 9.77 (−8.2)      9.62 / 10.46 (−8.0)     9.71 / 10.45 (−7.1)     28.29 / 30.68 (−7.8*)
cml_dff_fo2   fall  9.83 / 9.41 (+4.4)      10.58 / 10.13 (+4.4)    10.69 / 10.18 (+5.0)    29.27 / 29.62 (−1.2)
cml_dff_fo4   rise  10.52 / 11.19 (−6.0)    11.38 / 12.30 (−7.5)    11.44 / 12.25 (−6.7)    33.33 / 35.74 (−6.7*)
cml_dff_fo4   fall  11.15 / 10.90 (+2.3)    12.24 / 12.04 (+1.7)    12.32 / 12.04 (+2.3)    34.21 / 34.77 (−1.6)
mixed         rise  7.86 / 9.86 (−20.3*)    9.39 / 7.67 (+22.4*)    10.64 / 10.83 (−1.8)    27.88 / 28.36 (−1.7)
mixed         fall  9.32 / 8.18 (+14.0*)    8.40 / 8.10 (+3.8)      11.53 / 10.44 (+10.4*)  28.77 / 28.00 (+2.8)
============  ====  ======================  ======================  ======================  ======================

At ss:

============  ====  ======================  ======================  ======================  ======================
Chain         Edge  Stage 1                 Stage 2                 Stage 3                 Path
============  ====  ======================  ======================  ======================  ======================
cml_buf_fo1   rise  6.31 / 5.98 (+5.4)      6.35 / 6.15 (+3.2)      6.36 / 6.20 (+2.5)      19.01 / 18.34 (+3.7)
cml_buf_fo1   fall  6.00 / 5.95 (+0.9)      6.01 / 6.13 (−1.8)      6.01 / 6.18 (−2.7)      18.02 / 18.25 (−1.2)
cml_buf_fo2   rise  9.17 / 8.39 (+9.3)      9.47 / 9.45 (+0.2)      9.53 / 9.61 (−0.8)      28.17 / 27.44 (+2.6)
cml_buf_fo2   fall  8.44 / 8.32 (+1.4)      9.26 / 9.42 (−1.7)      9.20 / 9.57 (−3.9)      26.89 / 27.32 (−1.5)
cml_buf_fo4   rise  14.99 / 13.70 (+9.4)    15.91 / 16.58 (−4.1)    16.02 / 16.74 (−4.3)    46.91 / 47.03 (−0.2)
cml_buf_fo4   fall  14.32 / 13.61 (+5.2)    15.70 / 16.59 (−5.4)    15.60 / 16.73 (−6.7)    45.61 / 46.92 (−2.8)
cml_and2_fo1  rise  9.21 / 7.48 (+23.1*)    9.76 / 8.32 (+17.4*)    9.84 / 8.41 (+17.1*)    28.81 / 24.21 (+19.0*)
cml_and2_fo1  fall  7.78 / 7.60 (+2.4)      8.64 / 8.52 (+1.4)      8.60 / 8.61 (−0.1)      25.02 / 24.73 (+1.2)
cml_and2_fo2  rise  12.78 / 10.58 (+20.9*)  13.83 / 12.68 (+9.1)    13.96 / 12.75 (+9.5)    40.57 / 36.01 (+12.7*)
cml_and2_fo2  fall  11.48 / 10.73 (+7.1)    12.82 / 12.80 (+0.2)    12.73 / 12.90 (−1.3)    37.04 / 36.43 (+1.7)
cml_and2_fo4  rise  20.28 / 17.66 (+14.8*)  22.14 / 21.68 (+2.1)    22.28 / 21.78 (+2.3)    64.70 / 61.12 (+5.9*)
cml_and2_fo4  fall  19.52 / 17.76 (+9.9)    21.24 / 21.78 (−2.5)    21.09 / 21.90 (−3.7)    61.85 / 61.44 (+0.7)
ecl_nor4_fo1  rise  11.34 / 9.87 (+14.9*)   13.19 / 14.35 (−8.1)    13.66 / 14.95 (−8.6)    38.18 / 39.16 (−2.5)
ecl_nor4_fo1  fall  11.83 / 10.68 (+10.7*)  10.22 / 11.48 (−10.9*)  10.18 / 11.05 (−7.9)    32.23 / 33.21 (−2.9)
ecl_nor4_fo2  rise  13.60 / 11.61 (+17.1*)  16.43 / 18.27 (−10.1*)  17.14 / 19.15 (−10.5*)  47.17 / 49.03 (−3.8)
ecl_nor4_fo2  fall  14.33 / 12.83 (+11.7*)  12.45 / 13.78 (−9.7)    12.40 / 13.30 (−6.7)    39.18 / 39.91 (−1.8)
ecl_nor4_fo4  rise  18.29 / 15.34 (+19.2*)  23.17 / 26.63 (−13.0*)  24.19 / 28.07 (−13.8*)  65.66 / 70.04 (−6.3*)
ecl_nor4_fo4  fall  19.28 / 17.15 (+12.4*)  17.02 / 18.59 (−8.5)    16.98 / 17.92 (−5.2)    53.27 / 53.66 (−0.7)
cml_dff_fo1   rise  10.59 / 11.88 (−10.8*)  11.33 / 12.61 (−10.1*)  11.46 / 12.59 (−9.0)    33.39 / 37.08 (−10.0*)
cml_dff_fo1   fall  12.27 / 11.67 (+5.1)    13.00 / 12.37 (+5.0)    13.11 / 12.41 (+5.7)    35.04 / 36.43 (−3.8)
cml_dff_fo2   rise  11.52 / 12.77 (−9.8)    12.34 / 13.71 (−10.0)   12.42 / 13.68 (−9.2)    36.29 / 40.16 (−9.6*)
cml_dff_fo2   fall  13.03 / 12.57 (+3.6)    13.89 / 13.51 (+2.8)    13.96 / 13.51 (+3.4)    37.83 / 39.54 (−4.3)
cml_dff_fo4   rise  13.35 / 14.51 (−8.0)    14.29 / 15.91 (−10.2*)  14.39 / 15.81 (−9.0)    42.03 / 46.22 (−9.1*)
cml_dff_fo4   fall  14.55 / 14.35 (+1.4)    15.64 / 15.77 (−0.8)    15.77 / 15.69 (+0.5)    43.41 / 45.64 (−4.9)
mixed         rise  10.48 / 12.73 (−17.7*)  12.72 / 10.46 (+21.6*)  13.67 / 14.19 (−3.7)    36.87 / 37.38 (−1.4)
mixed         fall  12.04 / 11.10 (+8.5)    10.05 / 10.12 (−0.7)    15.08 / 14.08 (+7.1)    38.28 / 37.26 (+2.7)
============  ====  ======================  ======================  ======================  ======================

23 of the 26 chains and corners miss somewhere, and each stands in signoff/pending as
``library:paths:CHAIN/CORNER`` with its figures. The check fails on a miss without its row, on a
row that quotes a figure more than 0.2 points away or a miss that is not there, and on a row
under which nothing misses. The misses fall into three groups.

* OpenSTA follows one pin of each pair, and the single-ended edges of a pair are not alike
  (Liberty above). In cml_and2, Y rises 1.5 ps to 2.5 ps after Y_N falls, so the pair crosses
  before Y's 50 % point and every rising stage is slow on Y. In cml_dff, Q_N falls 1 ps to 2 ps
  after Q rises, so the pair crosses after Q's 50 % point and every rising stage is fast on Q,
  which adds up past 5 % over three stages.
* ecl_nor4 and the mixed path hand a single pin to the next stage. ngspice puts the boundary
  between two stages at the crossing of the driving pair and OpenSTA at the 50 % point of the
  pin (in ecl_nor4_fo1 at tt, Y_N of stage 1 passes 50 % 1.3 ps after its pair crosses), so one
  stage gains what the next loses. The paths agree within 5 % except ecl_nor4_fo4.
* Stage 1 of cml_buf, which the shaper drives alone, is slow at tt on both pins of its pair
  (12.15 and 11.63 ps against 10.87 ps at fanout 4). Stages 2 and 3 agree within 6.7 %.

The partner output of each stage (Y_N, Q_N, and Y of ecl_nor4) moves the other way, and its arc
is carried in the CSV as partner_ps without being judged. For the chains of cml_buf, cml_and2
and cml_dff, the mean of the two pins' paths lies within 5 % of ngspice on 33 of the 36 paths,
against 22 of 36 for the pin that goes on alone. The worst is cml_and2_fo1 rising at tt,
8.1 % slow. For the differential cells the misses therefore come from timing one pin of a
pair, and a fix would start with the Liberty's convention, for example tables that carry the
mean of the two pins. The stage boundary of ecl_nor4 would stay as it is.

``make paths`` builds and extracts the cells first and then runs the 26 ngspice decks and 26 sta
runs, one to a core. On two cores (``taskset -c 4,5``) it took 1 min 59 s to 2 min 31 s over
four runs, of which the path stage took 110 s to 139 s. The divider chains at fanouts two and
four take most of it. The largest time step is 0.5 ps, as in char.

Mismatch
--------

Every DC bench also runs 30 mismatch samples at tt on the extracted netlists. signoff draws them
from the mismatch sections of the kit's corner libraries (res_typ_mismatch, hbt_typ_mismatch and
the like) with fixed seeds, sample k with seed k, so every run draws the same samples. The rows
that judge them are in signoff/apexcml.toml under names such as swing_mismatch_cml_buf. They
carry the bounds of the specification's swing, margin, steering, tail current and unit tail rows,
and swing_rule3_mismatch_CELL holds the swing to rule 3's 400 mV. Every sample must hold every
row. The rows of one bench share its 30 runs, so a bench adds 30 runs however many of its figures
are judged. dc_bias_vcs runs its samples with ``op_only = 1``, which stops the deck after the
operating point, because the unit tail is the only figure that a sample reads.

``make signoff`` prints the table after ``signoff run`` with ``python3 -m apexcml spread build``,
which reads build/signoff/apexcml/spec/values.csv. Each input state of a sample is one value, so
cml_buf has 60 swing values and ecl_nor4 up to 480. signoff keeps each distinct number of a sample
once, so states that print the same tail current count once (72 of the 120 for cml_and2). Sigma is
the sample standard deviation (n − 1) over those values, the figure that ``signoff sim`` prints.

The table below is from ``signoff run signoff/apexcml.toml --only spec`` at commit d566048, with
the dc_cml_dff rows from ``signoff sim signoff/apexcml.toml dc_cml_dff --corner tt --samples 30``
at c7b2bf7, on the latches with two unit tails:

===========  =========  ======  ==========  =======  ========  =======  ========
Bench        Figure     Values  Row         Least    Greatest  Mean     Sigma
===========  =========  ======  ==========  =======  ========  =======  ========
dc_cml_buf   swing_mv   60      324 to 396  349.44   397.00    366.56   9.71
dc_cml_buf   tail_ma    60      1.7 to 2.3  1.8843   2.1287    1.9755   0.0478
dc_cml_buf   margin     30      ≥ 1.5       2.5023   2.9392    2.6642   0.0843
dc_cml_and2  swing_mv   120     324 to 396  339.74   397.87    363.62   11.8
dc_cml_and2  tail_ma    72      0.85 to     0.93317  1.0716    0.99031  0.0336
                                1.15
dc_cml_and2  margin     30      ≥ 1.5       2.3721   2.8735    2.5447   0.108
dc_ecl_nor4  swing_mv   478     324 to 396  334.05   389.40    360.94   12.8
dc_ecl_nor4  tail_ma    465     0.85 to     0.94128  1.0543    0.99326  0.0277
                                1.15
dc_ecl_nor4  margin     30      ≥ 1.5       2.3571   2.7750    2.5677   0.0983
dc_ecl_nor4  steer_min  30      ≥ 0.90      0.99079  0.99427   0.99298  0.000747
dc_cml_dff   swing_mv   299     324 to 396  339.68   388.95    365.82   12.5
dc_cml_dff   tail_ma    273     1.7 to 2.3  3.7207   4.1828    3.9505   0.117
dc_cml_dff   margin     30      ≥ 1.5       1.9918   2.3778    2.1664   0.0943
dc_bias_vcs  unit_ma    30      0.85 to     0.94676  1.1076    1.0121   0.0351
                                1.15
===========  =========  ======  ==========  =======  ========  =======  ========

Two samples miss on the swing, and both rows are on signoff/pending. The tail current of cml_dff
misses in every sample, because tail_mismatch_cml_dff still holds it to 2 × I_unit while the
latches draw 4 × I_unit (design review, D6). That row is not on signoff/pending.

========================  ======  ================  ============
Row                       Sample  Value             Bound
========================  ======  ================  ============
swing_mismatch_cml_buf    25      397.0 mV          396 mV
swing_mismatch_cml_and2   25      397.9 mV          396 mV
tail_mismatch_cml_dff     all     3.72 to 4.18 mA   1.7 to 2.3 mA
========================  ======  ================  ============

Every swing stayed under rule 3's 400 mV in these 30 samples, but only by the draw: with another
seed (``--seed 20261220``) cml_buf reached 410 mV. Sample 25 also gives the greatest unit tail
of dc_bias_vcs (1.108 mA), and it gave the greatest swing of the first cml_dff. That of the
two-unit cml_dff is sample 8's, 388.9 mV. A seed gives the bias cell the same
draw in every bench, so the samples of different benches are not independent, and a high VCS
shows up in all of them at once. The tail currents of the samples sit about 2 % under the plain
tt runs (1.976 against 2.013 mA for cml_buf). The kit's resistor mismatch is not centred (see
below), and we have not separated how much of the 2 % that explains.

The samples add about five minutes to a whole ``signoff run`` on two cores. We timed
``signoff run --only spec`` pinned to two cores (``taskset -c 6,7``) with the sampled rows and
without them (the configuration of c4f3375). The spec check took 492 s and 488 s in two runs
against 184 s, so the samples cost about 306 s. About half of it is the 30 transient walks of
dc_cml_dff (about 11 s each at the first version's 5 ps step, about 16 s at today's 2.5 ps). The whole dc_bias_vcs deck would take about 13.5 s a sample, or
some 200 s more on two cores, which ``op_only`` saves. That figure is estimated from one run, not
timed.

Where the swing spread comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/study/mismatch.py`` runs the extracted cml_buf on the extracted bias_vcs with the
mismatch switched on in chosen devices only. A device that carries mismatch takes a copy of the
kit's mismatch subcircuit (rppd or npn13G2) under a name of its own, and the others keep the
nominal model. With every device on the copies, the swings equal those of the kit's own mismatch
sections at the same seeds to the last digit, so the copies behave as the kit's sections do. The
study runs 200 samples (seeds 1 to 200) for each case, one ngspice thread a run, and reads its
figures from standard output only::

    taskset -c 6,7 python3 benches/study/mismatch.py /tmp/mismatch_study --samples 200

At commit 8cbd3bc it took 145 s on two cores and printed the figures below. First it places 400
instances of single devices, each with its own draw, to show what the kit's mismatch does to one
device (rppd in Ω on 1 mA, Vbe of a diode-connected npn13G2 on 0.5 mA for each Nx):

===============================  =======  ======  ======  ===============
Device                           Nominal  Mean    Sigma   Mean shift
===============================  =======  ======  ======  ===============
rppd w = 2 µm, l = 1.12 µm       179.74   181.38  1.905   0.86 sigma
rppd w = 2.828 µm, l = 1.695 µm  179.93   181.18  1.220   1.02 sigma
rppd w = 4 µm, l = 2.505 µm      179.84   180.67  0.856   0.97 sigma
npn13G2 Nx = 1, Vbe (mV)         844.72   845.17  4.215   0.11 sigma
npn13G2 Nx = 2, Vbe (mV)         844.44   844.49  4.094   0.01 sigma
npn13G2 Nx = 4, Vbe (mV)         844.13   844.62  4.395   0.11 sigma
===============================  =======  ======  ======  ===============

Two properties of the kit's models follow. The resistor's sigma falls with the square root of its
area (1.06 %, 0.68 % and 0.48 %), but each mismatched rppd sits on average one sigma high,
because the kit draws its numbers of standard deviations (nsmm_rsh, nsmm_w, nsmm_l) as
``gauss(1, 1, 1)``, whose mean is 1. The npn13G2 takes one emitter-area factor with a 10 %
sigma for each instance whatever its Nx, so its Vbe spread (about 4.2 mV) does not narrow with
device size in simulation. A larger transistor buys nothing here, and only separate instances
average.

The swing spread of the cell, over both input states (400 values a case):

================  ======  =====  ========  ========  ======  ======  =========
Mismatch in       Mean    Sigma  Share of  Greatest  > 396   > 400   VCS sigma
                  (mV)    (mV)   variance  (mV)                      (mV)
================  ======  =====  ========  ========  ======  ======  =========
none              370.3   0      0         370.4     0       0       0
resistors         370.8   5.90   23 %      386.5     0       0       3.86
HBTs              370.2   11.19  84 %      407.2     6       6       11.88
both              371.9   12.18  100 %     412.6     13      10      12.24
bias cell         370.8   10.12  69 %      408.6     10      4       12.24
own devices       370.5   6.97   33 %      388.4     0       0       0
================  ======  =====  ========  ========  ======  ======  =========

A share is the variance of its case over that with every device mismatched, so the shares need not
add up to 100 %. The HBTs give most of the spread, and most of that comes from bias_vcs. Its VCS
moves with a sigma of 12.2 mV, and VCS less a Vbe is the degeneration voltage of every tail on it,
so the whole tail current follows. A bias cell serves up to 16 cells, so its part (10.1 mV) moves a
whole group together, while the cell's own devices (7.0 mV) move one stage. With every device
mismatched the 396 mV bound lies only 2.0 sigma above the mean, and 3 % of the values pass it (2.5
% pass 400 mV). The 30 samples of sign-off gave 9.7 mV, less than any of the six blocks of 30 in
the study's samples (11.0 mV to 13.7 mV), so the sign-off figure understates the spread.

Larger resistors or a centred swing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same study compares two answers on the schematic of cml_buf, with every device of cml_buf and
bias_vcs mismatched. In (a) the loads (XR1, XR2) and the degeneration (XR7) are made wider and
longer at the same resistance, at twice and four times the area. The length comes from a probe of
rppd lengths at each width on the 5 nm grid. In (b) only the loads are shortened. tt and ss lie
equally far inside 324 mV to 396 mV when the extracted swing falls by 720/(370.2 + 353.1), 0.46 %,
to about 368.5 mV and 351.5 mV. The nearest length on the grid, 1.115 µm, lowers the load by 0.36
%, which leaves about 368.9 mV and 351.8 mV. The nominal swings, the delay and the power come from
runs without mismatch. The delay is the fanout-of-one delay between differential zero crossings,
with a cml_buf driver on an 8 ps ramp and one cml_buf as load, as in the Figures table but on the
schematic. Power is the cell's own VCC current times 3.3 V.

=================  =============  ============  ===========  ======  =====  ======  ======  =====
Variant            Loads and      Area of the   Swing tt,    Mean    Sigma  > 396   FO1     Power
                   degeneration   three (µm²)   ss (mV)      (mV)    (mV)           (ps)    (mW)
                   w × l (µm)
=================  =============  ============  ===========  ======  =====  ======  ======  =====
as drawn           2 × 1.12       6.72          363.9,       365.2   11.41  4       3.11    6.69
                                                347.4
(a) twice area     2.828 × 1.695  14.37         364.0,       365.2   10.88  2       3.13    6.69
                                                348.2
(a) four times     4 × 2.505      30.06         364.0,       365.2   10.63  2       3.16    6.69
                                                348.7
(b) centred        loads 2 ×      6.70          362.6,       363.9   11.37  2       3.10    6.69
                   1.115                        346.1
=================  =============  ============  ===========  ======  =====  ======  ======  =====

Neither answer narrows the spread much, because both work only on the cell's own resistors, which
hold less than a quarter of the variance (every resistor together holds 23 %). Four times the
resistor area takes the sigma from 11.4 mV to 10.6 mV (7 %) and adds 0.05 ps of delay on the
schematic. The power does not change, since the resistances do not. The centred swing costs nothing
and moves the mean 1.3 mV down, a tenth of a sigma.

Whether the larger resistors fit was read from the coordinates in the cell's Ruby macro, and
nothing was drawn. The loads sit in their own row above the switch pair, with bodies from 43.00 µm,
the VCC rail from 46.30 µm and 8.55 µm between their centres. Both larger sizes fit there (the
four-times load's head ends at 45.94 µm). The degeneration sits between the VEE rail (up to 2.00
µm) and the tail device, whose outline starts at 5.13 µm, and its body starts at 3.00 µm. At twice
the area its outline would reach 5.31 µm, so it fits only with its body 0.2 µm lower. At four times
the area its 2.505 µm body cannot fit as one device. Two halves in series side by side, each w = 4
µm and about 1.1 µm long, would fit in the row's 18.24 µm width. No answer needs a wider cell.

The margin to the swing window is set by bias_vcs. To hold 396 mV at three sigma with the mean
at 372 mV, the sigma must come down to about 8 mV, below what the bias cell alone gives
(10.1 mV). We therefore keep the drawn resistors, take the centring when the loads are next
redrawn, and look for the answer in bias_vcs, where VCS must follow its devices' Vbe less
closely (see The answer in bias_vcs below). The kit gives a large npn13G2 no smaller spread than a
small one, so the bias cell's lever is its circuit, or separate parallel devices, rather than
larger ones. Moving the tt swing
down to the window's centre (360 mV) would put 396 mV three sigma away at tt, but would leave ss
(about 343 mV) only 19 mV above 324 mV, where no samples are run. That figure is scaled from
the extracted swings and was not simulated.

The answer in bias_vcs
~~~~~~~~~~~~~~~~~~~~~~

At balance VCS = 4/3·Vbe(Q2) + 3·ΔVbe(Q2, Q3), where ΔVbe is the drop across the one Runit of
XR3 (Cells, bias_vcs). A Vbe offset of the amplifier Q2 therefore reaches VCS twice,
through the ladder's 4/3 and through the ΔVbe term, and an offset of the diode Q3 reaches it
once, through the ΔVbe term. The follower Q1 and the clamp Q4 sit inside the loop or in series
with Q2's collector, so their offsets hardly show. ``benches/study/bias_mismatch.py`` puts
mismatch on one device or resistor group of the schematic bias_vcs at a time, under the
extracted cml_buf, with the same deck, model copies and seeds (1 to 200) as the study above::

    taskset -c 6,7 python3 benches/study/bias_mismatch.py /tmp/bias_study --samples 200

At commit 6a705e6 it took 217 s on two cores. Without mismatch the swing is 365.7 mV. A share
is the variance of its case over that with every device of both cells mismatched:

==================  ======  =====  ========  ========  =========
Mismatch in         Mean    Sigma  Share of  Greatest  VCS sigma
                    (mV)    (mV)   variance  (mV)      (mV)
==================  ======  =====  ========  ========  =========
every device        367.9   11.68  100 %     401.9     11.68
Q2 amplifier        366.6   8.87   57.7 %    390.9     10.72
Q3 delta diode      365.4   3.93   11.3 %    373.5     4.75
XR4–6 ladder top    369.1   2.74   5.5 %     375.7     3.31
XR7–15 ladder foot  363.5   1.15   1.0 %     367.1     1.39
XR3 delta           365.2   0.90   0.6 %     367.5     1.09
XR2 drive feed      365.5   0.51   0.2 %     366.8     0.62
Q1 follower         365.7   0.32   0.1 %     366.4     0.37
Q4 clamp            365.8   0.07   0.0 %     365.9     0.05
XR1 follower load   365.7   0.06   0.0 %     365.8     0.00
==================  ======  =====  ========  ========  =========

Q2 alone carries 58 % of the swing variance and Q3 another 11 %. The three top units of the
ladder follow with 5.5 %, and because the kit's rppd mismatch sits one sigma high (see above),
they also lift the mean by 3.4 mV. No other device holds more than 1 %. With every device
mismatched, 4 of the 400 values pass 396 mV and 2 pass 400 mV.

We tried the lever on Q2 and Q3, each made of separate npn13G2 instances of Nx = 1 in parallel.
Q2 keeps its current density when XR2 is doubled with it, so its Vbe and the loop's point stay
as drawn. A parallel Q3 at the same XR3 would raise ΔVbe and VCS, so XR3 is retrimmed in whole units
to bring Vdeg back at tt. This is also
the larger delta-Vbe ratio: with XR3 at two units the ΔVbe term passes offsets with half the
gain (3/2 in place of 3), while Q3's larger area makes up the voltage. The variants:

=============  =====  ==============  =====  ===================================  ===========================
Variant        Q2     XR2             Q3     XR3                                  Extra devices
=============  =====  ==============  =====  ===================================  ===========================
drawn          1      1               1      1 Runit                              none
Q3 ×4          1      1               4      2 Runit in series                    3 npn13G2, 1 Runit
Q2 ×2, Q3 ×2   2      2 in parallel   2      two strings of 3 Runit, in parallel  2 npn13G2, 1 XR2, 5 Runit
Q2 ×2, Q3 ×4   2      2 in parallel   4      2 Runit in series                    4 npn13G2, 1 XR2, 1 Runit
Q2 ×4, Q3 ×4   4      4 in parallel   4      2 Runit in series                    6 npn13G2, 3 XR2, 1 Runit
=============  =====  ==============  =====  ===================================  ===========================

The swing spread with every device mismatched, and the bias cell's own part (the bias cell
mismatched alone), over 200 samples at tt:

=============  =======  ======  =====  ======  ======  ============  ==========  =========
Variant        Swing    Mean    Sigma  > 396   > 400   Sigmas        Bias cell   VCS sigma
               (mV)     (mV)    (mV)                   to 396 mV     sigma (mV)  (mV)
=============  =======  ======  =====  ======  ======  ============  ==========  =========
drawn          365.7    367.9   11.68  4       2       2.40          9.66        11.68
Q3 ×4          363.0    364.1   11.02  1       0       2.90          8.28        10.01
Q2 ×2, Q3 ×2   365.3    366.0   9.98   0       0       3.01          6.77        8.18
Q2 ×2, Q3 ×4   363.7    364.7   9.36   0       0       3.34          5.91        7.14
Q2 ×4, Q3 ×4   365.1    365.8   8.61   0       0       3.51          4.71        5.69
=============  =======  ======  =====  ======  ======  ============  ==========  =========

The swing column is the nominal swing without mismatch. In Q2 ×4, Q3 ×4 sample 177 with every
device mismatched found no operating point (gmin stepping, source stepping and the transient
operating point all failed), so its figures are over 199 samples, and the script exits
non-zero for that run. Its bias-cell case finished all 200. The cell's own devices set a floor:
with a bias cell free of mismatch the sigma would be about 6.6 mV (11.68 and 9.66 in
quadrature).

A copy of dc_bias_vcs, run whole on each schematic variant, gives the unit tail and the cost
in current. The bias current is the loaded copy's supply current (icc_ma):

=============  ===========  ===========  ===========  ===========  =======  ========  ============  ========  ========
Variant        Vdeg tt      I_unit tt    Vdeg ss      I_unit ss    Bias     Largest   VCS at 1 MHz  Step      Start-up
               (mV)         (mA)         (mV)         (mA)         current  Vce tt    and peak tt   settles   tt (ns)
                                                                   tt (mA)  (V)       (Ω)           tt (ns)
=============  ===========  ===========  ===========  ===========  =======  ========  ============  ========  ========
drawn          365.2        1.019        349.1        0.899        0.874    1.244     10.2, 100     0.54      29.3
Q3 ×4          362.6        1.012        352.6        0.908        0.872    1.240     8.4, 101      0.52      27.9
Q2 ×2, Q3 ×2   364.9        1.018        353.5        0.910        1.313    1.212     9.0, 94       0.50      28.3
Q2 ×2, Q3 ×4   363.4        1.014        354.4        0.913        1.313    1.210     8.3, 95       0.49      27.6
Q2 ×4, Q3 ×4   364.7        1.018        357.4        0.920        2.193    1.169     8.2, 91       0.49      27.2
=============  ===========  ===========  ===========  ===========  =======  ========  ============  ========  ========

Every variant holds Vdeg at tt within 2.6 mV (0.7 %) of the drawn cell. The retrim cannot hold
ss as well with whole units, and ss rises by 3.5 mV to 8.3 mV, which moves the ss swing away
from 324 mV. The tail current therefore changes by up to 0.7 % at tt and 2.4 % at ss, so the
delay of the logic cells moves a little too. We did not simulate it. A doubled Q2 costs
0.44 mA (1.45 mW at 3.3 V) and a fourfold one 1.32 mA (4.35 mW), against about 107 mW for 16
cml_buf on the same VCS. Q3 ×4 costs no current. The impedance of VCS, the load step and the
start-up all improve slightly. The largest Vce falls at tt in every variant, and at ss only
Q3 ×4 raises it, by 5 mV to 1.177 V.

The area was judged from the coordinates in the bias_vcs layout macro, and nothing was drawn.
An npn13G2 of Nx = 1 takes a frame of 6.70 µm × 7.11 µm, and the level rows are 7.51 µm
apart. In bias_vcs the four devices fill the tail row, and the level-2 and level-1 rows
(23.48 µm and 30.99 µm) are empty. Left of about x = 12.5 µm they are crossed by the collector
risers of Q1 and Q4 up to XR1 and XR2, which leaves 16.3 µm on the right, two devices a row.
The level-3 row holds the drive strap and its via stack at 15.8 µm. The resistor row has two
free unit slots after its thirteen, and the space between the two risers under the VCC rail
(about x = 5.3 µm to 10.1 µm) takes two more XR2-sized resistors.

=============  =====================================================  ================  ==============
Variant        Where the extra devices go                             Cell width        Extra current
=============  =====================================================  ================  ==============
Q3 ×4          two in level 2, one in level 1, one unit slot          28.80 µm          none
Q2 ×2, Q3 ×2   level 2, XR2 between the risers, 2 of the 5 units in   28.80 µm          0.44 mA
               the row and 3 in level 1
Q2 ×2, Q3 ×4   levels 2 and 1, XR2 between the risers, one unit slot  28.80 µm          0.44 mA
Q2 ×4, Q3 ×4   four in levels 2 and 1, two more only if the drive     28.80 µm with a   1.32 mA
               strap is moved, three XR2                              reroute, else
                                                                      about 42.24 µm
=============  =====================================================  ================  ==============

The extra devices take about 48 µm² each in frame area (four npn13G2 are about 190 µm²), inside
the 1391 µm² of the drawn cell when it keeps its width. The wiring of the new rows was not laid
out.

We recommend Q2 ×2, Q3 ×4 for the next drawing of bias_vcs. It takes the swing sigma of cml_buf
from 11.7 mV to 9.4 mV and the bias cell's part from 9.7 mV to 5.9 mV, and puts 396 mV 3.3 sigma
above the mean in place of 2.4. None of its 400 values passed 396 mV, against 4 (1 %) for the
drawn cell, and none passed 400 mV, against 2. For a normal spread those margins mean about
0.04 % over 396 mV and under 0.01 % over 400 mV, against 0.8 % and 0.3 %. It costs four
npn13G2, one XR2 and one Runit in the drawn outline, and 0.44 mA (1.45 mW) more. Q2 ×4, Q3 ×4
gains another 0.75 mV of sigma for three times the current and a reroute or a wider cell, and
Q3 ×4 alone is free in current but gains only 0.7 mV. On the extracted bias cell the mean runs
about 4 mV higher than here (371.9 mV against 367.9 mV for the drawn cell), which would leave
about 2.9 sigma to 396 mV. That figure is scaled, not simulated.

Not done: the ladder top, the third share at 5.5 %, was left as drawn, and larger units there
were not tried. The variants were run at tt and ss on the schematic only, not over temperature
and supply, and their mismatch only at tt.

Second look
-----------

signoff does not simulate the datasheet figures again, so ``python3 -m apexcml.crosscheck build``
compares each kind of figure once more at one fixed point, with a hand calculation or a second
simulation. ``make crosscheck`` runs it after ``make char`` and fails if a figure disagrees or if
the build has no result at one of the points. The points are a table at the top of the script,
so they do not move from run to run:

=====================  ============  ================================================  ==================
Figure                 Point         Compared with                                     Must
=====================  ============  ================================================  ==================
Tail current           cml_buf, tt   degeneration voltage over the probed rppd         agree within 5 %
Swing                  cml_buf, tt   tail current times (probed rppd + 6.1 Ω)          agree within 5 %
Fanout-of-one delay    cml_buf, tt   the cell's own table at the chain's point         agree within 40 %
Toggle rate            cml_buf, tt   runs 5 % below and 5 % above the rate             pass, then fail
Divider toggle rate    cml_dff, tt   the divider at the rate and one step above        pass, then fail
Supply current at bcs  cml_buf, bcs  degeneration voltage over the probed rppd         agree within 5 %
=====================  ============  ================================================  ==================

The tail current, the swing and the delay need no simulation beyond the resistor probe, so they
are held on every other row under build/char as well. A new logic cell adds lines to the log but
no ngspice session.

The script starts its five sessions at once, one ngspice thread each and as many at a time as
it has cores, each in a folder of its own under build/crosscheck. They are an rppd probe at tt,
one at ss and one at the bcs point, the toggle runs of cml_buf and the divider of cml_dff. With
every logic cell characterised and two cores (``taskset -c 4,5``), it took 81 s to 108 s in
three runs on cores that other jobs shared. The divider session takes nearly all of it (108 s in
the slowest run, against 41 s for the toggle runs of cml_buf and under a second for each probe).

Tail current and swing
~~~~~~~~~~~~~~~~~~~~~~

The probe is one degeneration-sized rppd (w = m µm, l = 1.12 µm) of each tail width on 1 mA, in
one operating point per corner. The tail current must lie within 5 % of the cell's degeneration
voltage over that resistance in every input state. The swing must lie within 5 % of the tail
current times the same resistance plus 6.1 Ω of pin stack, in the state of the greatest swing.
The hand figure takes the whole tail on one side, which holds where the cell switches
completely, and the other states are printed with their difference. The last run printed:

=========  ======  ======================  =====================
Cell       Corner  Tail (mA), by hand      Swing (mV), by hand
=========  ======  ======================  =====================
cml_buf    tt      2.013 against 2.063     370.4 against 374.2
cml_buf    ss      1.782 against 1.833     353.2 against 357.0
cml_and2   tt      1.020 against 1.036     369.1 against 371.2
cml_and2   ss      0.903 against 0.921     351.0 against 354.6
ecl_nor4   tt      1.019 against 1.034     370.4 against 372.4
ecl_nor4   ss      0.901 against 0.919     351.7 against 355.4
cml_dff    tt      4.033 against 4.113     372.2 against 388.0
cml_dff    ss      3.570 against 3.654     353.4 against 369.4
=========  ======  ======================  =====================

The tail column gives the state with every input low (c0d0q0 for cml_dff), and the swing column
the widest state. For cml_dff the tail current is the sum of its two latch tails and the
degeneration voltage the mean of their emitters, against a w = 4 µm probe for its four unit
tails. The rppd measured 90.1 Ω (w = 4 µm), 179.7 Ω (w = 2 µm) and 357.8 Ω (w = 1 µm) at tt,
and 97.3 Ω, 194.2 Ω and 386.5 Ω at ss. The hand figures
run high. The tail current is up to 2.8 % under its hand figure because the degeneration
voltage is taken at the tail emitter, ahead of the wiring to the resistor. The widest swing of
the logic cells is 0.5 % to 1.1 % under because the extracted loads carry postsim = 1, which
takes the contact share of the head resistance off each load. That of cml_dff is 4.1 % under at
tt and 4.3 % at ss, because the hand figure puts the 6.1 Ω pin stack in series with both latch
tails, where an output carries one latch's 2 mA, which adds about 12 mV.

The states that steer less are printed, not held. In the four states of ecl_nor4 with one input
high at ss the swing is 336.8 mV against 354.9 mV by hand, 5.1 % under, because the gate steers
0.977 of its tail there (doc/cells.rst, ecl_nor4), which leaves (2 × 0.977 − 1) of I·R.

Fanout-of-one delay
~~~~~~~~~~~~~~~~~~~

The fanout-of-one delay is held against the cell's own Liberty table, the second simulation of
it. The table is read between its grid points at the chain's point: the driver's rising
transition into the cell's first input (A, or CLK of cml_dff), from the cml_buf table at 8 ps,
and the input capacitance of the cml_buf load. The chain's delay runs between differential
zero crossings and the table's between single-ended 50 % points, so the mean of rise and fall
must lie within 40 % of the table's mean there, which a delay off by a factor of 2 misses. The
last run gave, as fanout-of-one delay against table (ps):

=========  ===============  ===============
Cell       tt               ss
=========  ===============  ===============
cml_buf    4.59, 5.04       5.94, 6.35
cml_and2   7.21, 8.40       9.11, 10.32
ecl_nor4   10.85, 8.81      13.73, 11.21
cml_dff    8.85, 8.92       11.79, 11.78
=========  ===============  ===============

The ECL gate reads 23 % slower than its table. We have not traced which edge makes the
difference.

Toggle rates
~~~~~~~~~~~~

For cml_buf at tt the toggle sine of char's sweep is run again 5 % below and 5 % above the
reported rate, for 20 periods with 400 points each, and the rule-1 swing must lie between the
two amplitudes. The last run gave 207.5 mV below and 192.9 mV above 51.91 GHz, against
200.1 mV. A rate off by more than 5 % fails.

The divider rate of cml_dff at tt is held by the second run of the toggle bench
(apexcml/toggle.py, which ``benches/study/toggle_second.py`` also runs on signoff's figure):
the divider again at the rate and one 2 GHz step above, each for 64 periods at 160 time steps a
period with the last 32 judged by the bench's own test. It must divide with the rule-1 swing at
the rate and miss one step above. On char's run of the bench at 16 periods and 40 points a
period (9aff1bb) it failed: the divider still passed one step above 68 GHz, at 70 GHz, with
245.0 mV against a rule-1 swing of 244.8 mV (design review D8). With the bench at 24 periods
and 80 points a period, ``python3 -m apexcml.crosscheck build`` printed that the divider divides
at 70 GHz (least peak 245.0 mV) and fails at 72 GHz (least peak 235.4 mV). At ss only signoff's
own toggle_cml_dff row runs the bench again.

Supply current at bcs
~~~~~~~~~~~~~~~~~~~~~

The bcs supply table (doc/supply_bcs.csv) feeds the rail study, and signoff only compares it
with char's own rebuild. The second look holds the current of cml_buf against its degeneration
voltage over a w = 2 µm probe at the same point (HBT typ, rppd bcs, 3.465 V) and at the
temperature of its row, 125 °C. The voltage is read from the log of char's supply session for
that temperature, whose current must equal the table's, so both come from the same run.

cml_buf has no followers, so its VCC feeds only the two loads, which carry the collector
currents of the switch pair. That current is the emitter current of the tail less the base
currents of the tail and the pair, which come from VCS and the inputs. It must lie within 5 %
of the hand figure, which the real figure meets and a factor of 2 misses by far. The last run
gave 2.280 mA against 2.357 mA (388.1 mV over 164.7 Ω), 3.3 % under. Of that, 0.3 % is the
base current of the pair (the tail's collector current in the same log is 2.287 mA). The other
3.0 % is the tail's own base current and the offset that the tail check shows as well (2.4 %
and 2.8 % for cml_buf at tt and ss).

Against the kit's cells
-----------------------

The kit has only CMOS cells. Its smallest buffer, sg13g2_buf_1, takes 7.26 µm², loads its input
with 2.3 fF, and has 50 ps of delay at its smallest grid point (18.6 ps input, 1 fF load) and
115 ps at 23 fF, with 110 pW of leakage (the kit's typical Liberty at 1.20 V and 25 °C). cml_buf
takes 881 µm², 121 times the area, and 6.6 mW at any frequency. It switches a fanout of one in
4.6 ps with a 370 mV swing, about a tenth of the kit buffer's delay at its lightest load, and
keeps the rule-1 swing up to 51.9 GHz at tt.

The kit's flip-flop with reset, sg13g2_dfrbp_1, takes 52.6 µm², 190 ps from clock to Q at its
smallest grid point (18.6 ps clock, 1 fF) and 567 pW of leakage in the same Liberty. cml_dff
takes 2620 µm², 50 times the area, and 20.4 mW, and its clock to Q at 2 ps and 1 fF is 5.0 ps
rising and 7.1 ps falling, about a thirtieth of the kit cell's.

Line of 700 µm
--------------

The line bench drives a 700 µm differential pair on Metal5, the block routing layer, from one
cml_buf into a second one, both extracted and biased by an extracted bias_vcs. Each line is 2 µm
wide and the two lines are 2 µm apart, so 88 mΩ/sq gives about 31 Ω a line, well under the
cell's load. The per-length values are the nominal ones of the kit's Magic extraction rules
(ihp-sg13g2-extract.tech): 88 mΩ/sq, 7.136 aF/µm² to substrate, 27.527 aF/µm of fringe on each
edge, and a sidewall coupling of 53.129 aF/(s + 0.021 µm). We keep the full fringe on both
edges, although the partner line shields the inner one, so the ground capacitance is on the high
side. The bench uses the same values at both corners.

============================  ===============  ===========
Quantity                      Per µm           700 µm line
============================  ===============  ===========
resistance, each line         0.044 Ω          30.8 Ω
capacitance to ground, each   69.3 aF          48.5 fF
coupling between the lines    26.3 aF          18.4 fF
============================  ===============  ===========

Each line is 20 RC sections, with a coupling capacitor at every section node. The tests build
the line alone in ngspice and compare its R and C with the hand figures above, at 700 µm and at
350 µm.

The bench takes rule 1 from a DC sweep of the receiving cml_buf in place (98 % of its load
current on one side). It then times a 1 GHz square drive with 30 ps ramps, between differential
zero crossings, from the drive and from the driver's output to the far end, on the rising and
the falling edge. Last, a differential sine at L1 is searched on a 2 GHz grid from 2 to
120 GHz for the highest frequency at which the far end still reaches the rule-1 swing in every
one of the last 8 periods.

======  ========  ========  ==========  =====================  ==========================
Corner  Rule 1    max_ghz   First fail  Delay, drive to far    Delay, driver output to far
======  ========  ========  ==========  =====================  ==========================
tt      200.0 mV  14 GHz    16 GHz      16.5 to 16.8 ps        2.24 to 2.28 ps
ss      258.9 mV  8 GHz     10 GHz      18.5 to 18.8 ps        2.39 to 2.42 ps
======  ========  ========  ==========  =====================  ==========================

The figures come from ``signoff sim signoff/apexcml.toml line_cml_buf --corner tt,ss`` at
commit 738f5cc. One bench run takes about 20 s, and both corners run side by side in the same
time. cml_buf misses the repeater row's 20 GHz at both corners, which is why the plan puts a
repeater on such lines. The row line_cml_buf in signoff/apexcml.toml is a stretch row, printed
and not gating. The cml_buf_ef row, line_cml_buf_ef, comes with that cell.
