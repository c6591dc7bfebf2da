# apexcml

apexcml is a current-mode logic (CML) cell kit for the IHP SG13G2 process, for the clock and
data paths of a multi-gigabit link front end. Every cell is a block of height 48.30 µm built
from npn13G2 current switches with rppd loads, and cells are placed by abutment. The circuits
are those of the basic cells of "A large scale SiGe FPGA built from current-mode logic basic
cells" (sections III and IV), sized again for npn13G2.

## Set-up

The machine needs KLayout, Magic, Netgen, ngspice and `signoff` on the PATH, the IHP SG13G2
kit under `$PDK_ROOT` (default `/opt/pdk`), Python 3 with pip, make and Icarus Verilog
(`.ci/run` installs the last two from Debian's packages where they are missing). Two commands
do the rest on a fresh clone:

| Command | What it does |
|---|---|
| `make demo` | builds the drawn cells, extracts them, simulates three extracted cml_buf in a chain fed by an extracted bias_vcs, and checks the delay and swing it prints |
| `.ci/run` | installs the Python packages of `requirements.txt` and runs the test command, `make check` |

`make check` runs the unit tests, rebuilds every cell from its Ruby macro, runs the bias-rail
deck on it, runs the power rail study, extracts every cell, times the chains of the path check,
characterises the logic cells at tt and ss, takes the second look at their figures, and runs
`signoff run signoff/apexcml.toml` whole.
It prints the wall time of each stage.

Every cell is extracted with wire resistance and capacitance (`parasitics = "rc"`), which
Magic manages on every drawn cell. The abutment array alone keeps the C-only netlist, because
nothing simulates it and its resistance extraction takes minutes (doc/cells.rst, Extraction).

## Sign-off

`signoff` is a required tool and the project's only sign-off. Only a run whose last line is
`SIGNOFF PASS` is signed off. While signoff/pending holds rows, a clean run ends in
`SIGNOFF OPEN`, which means that everything that failed is on that list with its reason. CI
prints the list at the end of every run.

## Cells

| Cell | Function | State |
|---|---|---|
| cml_buf | Y = A, two unit tails | drawn, DRC and LVS clean, characterised at tt and ss |
| cml_and2 | Y = A & B, one unit tail; NAND, OR and NOR by wiring | drawn, DRC and LVS clean, characterised at tt and ss |
| ecl_nor4 | Y = !(A \| B \| C \| D), one unit tail, single-ended inputs against VBB | drawn, DRC and LVS clean, characterised at tt and ss; VBB from an ideal source until bias_vbb is drawn; with four cml_buf inputs on each output its swing at ss is under the swing row (signoff/pending) |
| cml_dff | Q = D at the rising edge of CLK, two unit tails, no reset | drawn, DRC and LVS clean, characterised at tt and ss with clock-to-Q, setup and hold; its divider rate is under the specification's 60 GHz (signoff/pending) |
| bias_vcs | makes VCS for the tail sources | drawn, DRC and LVS clean |
| abut_array | the five cells above abutted in both orientations, three rows | drawn, DRC and LVS clean |

The rest of the plan's cells are listed in signoff/pending until they are drawn. The template
is described in doc/template.rst, the cells and the rules for the planned ones in
doc/cells.rst, the device, swing and level study in doc/levels.rst, the characterised figures
and the Liberty files in doc/datasheet.rst, the power rail study in doc/rail.rst, and the review
findings in doc/design_review.rst.

## Commands

| Command | What it does |
|---|---|
| `python3 -m apexcml build CELL... --out DIR` | runs the Ruby macros in one `klayout -b` process and writes the GDS, the CDL and a block LEF of each cell under DIR |
| `python3 -m apexcml check DIR --drc --lvs` | runs `signoff run signoff/apexcml.toml --only drc,lvs` on DIR and returns its verdict unchanged |
| `python3 -m apexcml --help`, `python3 -m apexcml COMMAND --help` | lists the commands, or the arguments of one command |
| `python3 -m apexcml char CELL... [--corner typ\|slow]` | extracts the cells with `signoff extract`, runs one ngspice session for each cell and corner, and writes Liberty under build/lib and the datasheet rows in build/char/datasheet.csv; two short sessions more for each cell give the greatest VCC current at the bcs point in build/char/supply_bcs.csv |
| `python3 -m apexcml datasheet FILE [--supply FILE]` | reads the datasheet rows, and the bcs supply table if given, back and fails on a missing, unreadable or disordered row |
| `python3 -m apexcml verilog` | writes the Verilog model of each logic cell, with its delays from lib/apexcml_tt.lib |
| `python3 -m apexcml.crosscheck build` | compares each kind of datasheet figure at one fixed point with a hand calculation or a second simulation, holds the tail current, swing and delay of every row by hand as well, and fails in one line when a point has no result (Datasheet, Second look) |
| `python3 -m apexcml spread BUILD` (or `python3 -m apexcml.spread BUILD`) | prints the least, greatest, mean and sigma of every DC figure over the 30 mismatch samples that `signoff run` left in BUILD/signoff/apexcml/spec/values.csv, and every sample outside its row; `make signoff` runs it after signoff (Datasheet, Mismatch) |
| `python3 benches/study/mismatch.py DIR [--samples N]` | the mismatch study of cml_buf: the swing spread by device kind and by bias cell against own devices, and the design answers on the schematic (Datasheet, Mismatch) |
| `python3 -m apexcml.slowclock (--lib FILE \| --transition-ps PS) (--corner tt\|ss \| --header FILE --supply-v V --celsius C)` | clocks a divider and a two-stage shift register of extracted cml_dff at 1 GHz with the slowest clock edge that the Liberty file allows on CLK and CLK_N, or with the edge given, and prints the periods in which they count wrong; signoff runs it as the bench slow_clock_cml_dff (doc/cells.rst, Slow-clock bench) |
| `python3 benches/study/toggle_second.py DIR VALUES_CSV --corner tt\|ss` | runs the divider of toggle_cml_dff again at the max_ghz that signoff printed and one step above, longer and finer |
| `python3 benches/study/wiring.py [NETLIST] [--net NAME ...]` | sums the wiring capacitance of nets in an extracted netlist (by default Q, Q_N, M, M_N, CK2 and CKN2 of build/extracted/cml_dff.spice), to the supplies and bias tracks and to switching nets, with the largest couplings (doc/cells.rst, cml_dff) |
| `python3 -m apexcml rail --cells 20 --droop-pct 1 --layer TopMetal2` | sizes the VCC and VEE trunks of a row of 20 cells (by default the cell with the largest current times width, cml_dff) for 1 % droop and the 5 mV bias-group limit, checks every droop in ngspice and prints the figures; `--paper` takes the paper's row and metal table, `--netlist` takes the cell's current from its extracted netlist at a sign-off corner, and `--feed both`, `--width-um` and `--judge` are described in doc/rail.rst |
| `make char` | runs char on every logic cell and the datasheet check |
| `make crosscheck` | runs `python3 -m apexcml.crosscheck build` after `make char`, five short ngspice sessions at once under build/crosscheck |
| `make bias-rail` | runs the bias-rail deck (decks/bias_rail.drc) on every cell: VCS and VBB tracks at their heights, across the cell, labelled, and off VCC and VEE |
| `make bias-groups` | runs the deck's S1 check (one bias_vcs and at most 16 clients on each VCS track) on the blocks |
| `make rail` | runs the rail study on TopMetal2 and TopMetal1 and judges it against the rail rows of the specification |
| `make paths` | times short chains of every logic cell at fanouts of 1, 2 and 4, and one mixed path, with OpenSTA on lib/ and with ngspice on the extracted cells between differential crossings, at tt and ss; each stage must agree within 10 % and each path within 5 %, and a miss must stand in signoff/pending (`python3 -m apexcml paths`, Datasheet, Path timing) |
| `make template-study` | draws the three-level column of the template study and runs the kit's DRC on it |

Committed LEF files under lef/, Liberty files under lib/ and doc/supply_bcs.csv are rebuilt and
compared by `signoff` in every run. After a layout change, rebuild with `python3 -m apexcml build
CELL --out build` and copy build/lef/CELL.lef to lef/. After a change that moves the figures, run
`make char`, copy build/lib/*.lib to lib/ and build/char/datasheet.csv and
build/char/supply_bcs.csv to doc/, and run `python3 -m apexcml verilog`.
