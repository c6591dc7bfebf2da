Cells
=====

Every logic cell is a set of npn13G2 current switches over tails of whole unit currents. The
unit tail is an npn13G2 of Nx = 1 with a unit rppd degeneration resistor Runit (w = 1 µm,
l = 1.12 µm, about 360 Ω at typ). A cell of m units uses Nx = m for its tail and switches and
rppd of w = m µm, l = 1.12 µm (Runit/m) for its degeneration and for each load, so the swing
is the degeneration voltage,

    Vsw = I·Rload = (Vdeg / (Runit/m))·(Runit/m) = Vdeg,

and bias_vcs holds Vdeg at 360 mV. The resistor corner cancels in the swing and in the fill
drop, and it does not cancel in the current (about 9 % low at wcs).

cml_buf
-------

Y = A with two unit tails (m = 2, 2 mA). Q1 (A) and Q2 (A_N) switch the tail between the loads
of Y_N and Y. The common emitter reaches the tail collector through a fill resistor of four
load-sized segments in series (4·Runit/m, 720 Ω), which stands in for the two missing gating
levels. It drops 1.44 V and keeps the tail's collector-emitter voltage between the 0.3 V and
1.6 V limits at both corners. With the fill equal to two follower Vbe instead, as in a
three-level cell, we estimate (from a switch Vbe of about 0.88 V) that the tail would sit near 0.23 V at 3.135 V.

=======  ===================  ==========================================
Device   Size                 Connects
=======  ===================  ==========================================
XQ1      npn13G2 Nx = 2       Y_N, A, common emitter
XQ2      npn13G2 Nx = 2       Y, A_N, common emitter
XQ3      npn13G2 Nx = 2       tail: fill, VCS, degeneration
XR1, 2   rppd 2 × 1.12 µm     loads from VCC to Y_N and Y
XR3–6    rppd 2 × 1.12 µm     fill, in series
XR7      rppd 2 × 1.12 µm     degeneration to VEE
=======  ===================  ==========================================

Each pin is reached from its strap by a column of cuts on every level (two Via1 columns on the
output straps, one on the input risers, and one column each of Via2 and Via3 under the Metal4
track), and the pin label sits in the middle of the column. The tail emitter reaches its
degeneration through four Via1 cuts. A single cut is about 9 Ω in Magic's extraction rules.
Note that Magic attaches the collector of an npn13G2 to the node of its pin label, so the
extracted netlist puts the whole stack from the pin down to the strap in series with the load.
With single cuts that was 31 Ω against a 180 Ω load, and the demo chain showed a 421 mV swing.
With the columns it is 6.1 Ω, which is about 3 % of the load.

The cell is 18.24 µm × 48.30 µm.

DC bench
~~~~~~~~

The sign-off bench dc_cml_buf (benches/dc_cml_buf.sp) runs the extracted cell on an extracted
bias_vcs, as the logic check does, with VBB held at VCC − 0.18 V. The cell has a supply source
of its own. Both inputs are L1 levels about a common mode of VCC − 0.18 V and ride on the
supply, so the high input sits at VCC and the low one at VCC − 0.36 V at every supply voltage.
In each of the two input states the bench prints the differential output swing (swing_mv) and
the tail current (tail_ma), so signoff judges both states against both bounds of these rows.
The tail current is the cell's supply current plus the base current that the input sources
deliver to the switch pair, which makes it the collector current of Q3. Over both states the
bench also prints the largest collector-emitter and reverse base-emitter voltage of Q1, Q2 and
Q3, the least collector-emitter voltage of Q3, and supply_ma, the cell's largest supply current.

For the switching margin the bench sweeps the input differential from −500 mV to 500 mV in
1 mV steps at the same common mode. Device currents can't be probed in the extracted netlist,
so we take the current of each side from the voltage across its load, and the two loads are
equal. The full-switching differential is where 98 % of the current is on one side. It is
found in both directions and the larger magnitude counts. The margin is the smaller swing of
the two states over that differential. Every measured result feeds a later line, so a measure
that finds no crossing voids the run instead of leaving a figure out.

Each row below was printed by ``signoff sim signoff/apexcml.toml dc_cml_buf`` with the options
in its first column. The swing is given for both input states, and Q1 and Q2 share the
largest Vce.

==============================  =============  =========  ==============  ======  ===========  ===========
Options                         Swing (mV)     Tail (mA)  Full switching  Margin  Largest      Tail
                                                          (mV)                    Vce (V)      Vce (V)
==============================  =============  =========  ==============  ======  ===========  ===========
``--corner tt``                 370.2, 370.4   2.013      133.4           2.78    0.881        0.579
``--corner ss``                 353.1, 353.2   1.782      172.6           2.05    0.811        0.562
``--corner tt --at vdd=3.465``  383.2, 383.4   2.084      134.5           2.85    0.883        0.677
``--corner ss --at vdd=3.465``  382.3, 382.4   1.930      175.5           2.18    0.817        0.740
==============================  =============  =========  ==============  ======  ===========  ===========

The largest Vce belongs to the off switch, whose collector sits at VCC and whose emitter lies
one Vbe below the high input. No junction is reverse biased. The off switch keeps 0.52 V (tt)
and 0.45 V (ss) of forward bias, so vbe_rev_max_v is negative. supply_ma is 2.010 mA at tt and
1.774 mA at ss, below tail_ma by the base current of the switch pair (3 µA and 8 µA).

Over both corners at −40, 27 and 125 °C and 3.135, 3.300 and 3.465 V
(``--at temp=-40,27,125 --at vdd=3.135,3.3,3.465``) every cml_buf row holds. The swing stays
within 353.1–383.9 mV and the tail current within 1.782–2.088 mA. The full-switching
differential runs from 108.7 mV (tt, −40 °C, 3.135 V) to 175.5 mV (ss, 125 °C, 3.465 V), and
the margin is at least 2.05. The largest Vce is 0.943 V (ss, −40 °C, 3.465 V), the least tail
Vce is 0.430 V (ss, −40 °C, 3.135 V), and vbe_rev_max_v is −0.439 V or less. The swing follows
the supply by about ±13 mV, as Vdeg of bias_vcs does. The lowest tail current is that of the ss
corner itself, 1.782 mA, which is 4.8 % above the floor of its row.

Hand check of the swing and the tail current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Q3 is twice the unit device at twice the unit current, so it has the Vbe of the unit tail of
dc_bias_vcs and sees nearly the same Vdeg, 369.7 mV at tt. That bench puts 1.032 mA through one Runit,
so Runit is 358 Ω. In the extracted cell the tail current passes Runit/2 and 8.6 Ω of wiring
(6.1 Ω in the emitter strap and 2.5 Ω to the VEE pin). The current of the on side passes a load
of Runit/2 and 9.0 Ω (6.1 Ω in the pin stack and 2.8 Ω of VCC rail). The kit's rppd model
lowers the head resistance of a resistor in an extracted netlist (``postsim = 1``), by 4.5 Ω at
w = 2 µm.

=============  ======================================  =========
Figure         Hand calculation                        Bench, tt
=============  ======================================  =========
tail path      179 Ω − 4.5 Ω + 8.6 Ω = 183.1 Ω
load path      179 Ω − 4.5 Ω + 9.0 Ω = 183.5 Ω
tail current   369.7 mV / 183.1 Ω = 2.019 mA           2.013 mA
swing          2.019 mA × 183.5 Ω = 370.5 mV           370.3 mV
=============  ======================================  =========

The swing is Vdeg times the ratio of the two paths, which is 1.002. A tail of one unit
(about 1 mA and 185 mV) or a load of a whole Runit (about 740 mV) would be a factor of 2 away.

Planted faults
~~~~~~~~~~~~~~

Two [[fault]] entries in signoff/apexcml.toml change the tail of cml_buf in the layout and in the
schematic together (patches in tests/faults/), so LVS still matches and only the DC rows can
catch them. The figures come from ``signoff run signoff/apexcml.toml --only spec,faults -v``.

=================  =====================================  ======================  =========  =========
Fault              Change                                 Row that must fail      tt         ss
=================  =====================================  ======================  =========  =========
tail_two_to_one    tail Nx = 1, degeneration w = 1 µm     swing_cml_buf           189.3 mV   180.3 mV
tail_two_to_three  tail Nx = 3, degeneration w = 3 µm     tail_headroom_cml_buf   0.117 V    0.129 V
=================  =====================================  ======================  =========  =========

In scratch copies with each patch applied, ``signoff run --only lvs`` passed. With the layout of the
one-unit fault alone it failed on the emitter count of Q3 and the width of its degeneration. The
same copies under ``signoff sim`` showed more. With one unit the tail current falls to 1.03 mA
(tt) and 0.91 mA (ss), and the margin at ss to 1.16. With three units the tail current rises to
2.67 mA (tt) and 2.35 mA (ss), and the swing to 491 mV and 465 mV, so the swing row would catch
that fault as well. Its tail Vce lies within the 0.096–0.162 V of the schematic probe in the
design review (Review of the plan changes).

ecl_nor4
--------

Y = !(A | B | C | D) and Y_N = A | B | C | D on one unit tail (m = 1, 1 mA). The four inputs
are single-ended level-1 signals. Each drives its own npn13G2 of Nx = 1, and the four
collectors share the Y load. The reference device XQ5 is four units wide, with its base on VBB
and its collector on the Y_N load. All five emitters share the common emitter, which reaches
the tail collector through a fill of 3.5 Runit (three unit segments and one of half a unit in
series, 1.25 kΩ). That is half a unit less than the fill of cml_buf, because with every input
low the common emitter sits one Vbe below VBB, about 0.2 V lower than in cml_buf (design
review, P3). When any input is high, its device takes the tail and pulls Y down. With every
input low, the reference takes it and pulls Y_N down.

=======  ===================  ==========================================
Device   Size                 Connects
=======  ===================  ==========================================
XQ1–4    npn13G2 Nx = 1       Y, inputs A to D, common emitter
XQ5      npn13G2 Nx = 4       Y_N, VBB, common emitter (reference)
XQ6      npn13G2 Nx = 1       tail: fill, VCS, degeneration
XR1, 2   rppd 1 × 1.12 µm     loads from VCC to Y and Y_N
XR3–5    rppd 1 × 1.12 µm     fill, in series from the common emitter
XR6      rppd 2 × 1.12 µm     fill, half a unit, on the tail collector
XR7      rppd 1 × 1.12 µm     degeneration to VEE
=======  ===================  ==========================================

The five switches sit in the level-1 row with their frames abutted, A to D from the left and
the reference at the right end, where its base strip reaches the VBB track through a Via1 and
a Via2 beside the device. The tail, its degeneration and the fill stand in one column under
the boundary of C and D. The collector of D runs straight up to the Y load, and those of A to
C join it on a Metal2 bar above the devices, so the input risers pass under the bar on Metal1.
Y and Y_N take neighbouring tracks (57 and 58) between D and the reference, each reached by two
Via1 columns, and the inputs take tracks 12, 26, 40 and 54. The tail emitter lands on a Metal1
pad over the degeneration head that holds four Via1 cuts. The cell is 40.32 µm × 48.30 µm.

In the RC netlist the Y and Y_N pin stacks are 8.6 Ω each and the VCC side of the loads 5.4 Ω.
The tail emitter has 8.7 Ω to its degeneration and 5.1 Ω on to VEE. These are higher than in
cml_buf because a 1 µm rppd head holds half the contacts of a 2 µm one.

Choosing VBB
~~~~~~~~~~~~

A single-ended gate switches only as well as VBB sits between its input levels. With every
input low, the reference must win against four input devices 0.36 V − x below it, where VBB is
VCC − x. With one input high, that input must win against the reference from x above it. The
two states pull x in opposite directions, and the best VBB is the one where both steer alike.

The study ``benches/study/vbb_window.py`` sweeps x from 50 mV to 350 mV in 1 mV steps in
every one of the 16 input states, with the inputs at VCC − 0.36 V and VCC and VCS from a
bias_vcs, over both model sets at −40, 27 and 125 °C and 3.135, 3.3 and 3.465 V. Steering is
the share of the load current on the side the logic wants, from the two load drops. At each x
the least over the states counts, and the chosen x is the one where the least over every point
is highest. The table comes from the extracted cell (after ``make extract``)::

    python3 benches/study/vbb_window.py /tmp/vbb_window --extracted

It prints the 90 % window as the range of x in which every state steers at least 0.90. The low
end is how far a high input must sit above VBB, and 360 mV less the high end how far a low input
must sit below it. The 98 % columns are taken the same way from each side alone.

=====================  ======  =========  ===============  ===============  ===============  ==========
Point                  Best x  Least      90 % window,     90 %, below /    98 %, below /    Least at
                       (mV)    steering   x (mV)           above VBB (mV)   above VBB (mV)   x = 219 mV
=====================  ======  =========  ===============  ===============  ===============  ==========
tt                     211     0.9947     124.2 to 295.7   64.3 / 124.2     111.0 / 172.9    0.9931
ss                     218     0.9762     159.9 to 274.6   85.4 / 159.9     148.1 / 224.6    0.9759
typ, −40 °C, 3.135 V   207     0.9988     101.5 to 309.4   50.6 / 101.5     86.7 / 139.6     0.9981
wcs, −40 °C, 3.465 V   210     0.9986     108.7 to 307.7   52.3 / 108.7     88.7 / 147.7     0.9980
typ, 125 °C, 3.465 V   218     0.9766     158.9 to 274.8   85.2 / 158.9     147.9 / 223.6    0.9760
wcs, 125 °C, 3.465 V   219     0.9749     162.6 to 273.9   86.1 / 162.6     148.9 / 227.7    0.9749
=====================  ======  =========  ===============  ===============  ===============  ==========

Over all 18 points the least steering is highest, 0.9749, at x = 219 mV, and the 90 % windows
overlap from 162.6 mV to 273.9 mV, whose centre is 218 mV. The two binding corners alone give
218 mV and 0.9762. The target is therefore VBB = VCC − 0.219 V. It leaves 56 mV on the
high-input side and 55 mV on the low-input side of the worst point's window, which bias_vbb
must keep within ±10 mV, loaded or not. The schematic (the same command without
``--extracted``) gave the same target and 0.9753. At every 125 °C point the 98 % figures add up
to more than the 360 mV swing, so no VBB steers 98 % there. That is the case of design
review R3, which is why ECL gates are judged at 90 %.

The reference size moves the window and hardly changes its width. The study was run once on
a scratch copy of the schematic at ss with the reference at Nx = 1, 2, 4 and 8, on the two
states that bound the window (every input low, and A alone high):

=========  ===========  ==============  ===============
Reference  Best x (mV)  Least steering  90 % window, x
=========  ===========  ==============  ===============
Nx = 1     155          0.967           108 to 201 mV
Nx = 2     189          0.974           135 to 242 mV
Nx = 4     218          0.977           160 to 274 mV
Nx = 8     245          0.978           185 to 303 mV
=========  ===========  ==============  ===============

A larger reference gains a little, and the gain flattens beyond Nx = 4, which we keep.

DC bench
~~~~~~~~

The sign-off bench dc_ecl_nor4 (benches/dc_ecl_nor4.sp) runs the extracted cell on an extracted
bias_vcs with VBB from an ideal source at VCC − 0.219 V. The cell has supply and VBB sources of
its own. A DC sweep of one state source over 0 to 15 sets the inputs (A the highest bit), each
riding on VCC − 0.36 V and rising by 0.36 V when its bit is set. In every one of the 16 states
the bench prints the differential swing (swing_mv), the tail current (tail_ma) and the steering.
The tail current is the cell's VCC current plus the base currents from the four inputs and VBB.
Over the states it prints the least steering (steer_min), the largest collector-emitter and
reverse base-emitter voltage of the inputs, the reference and the tail, the least tail Vce and
the largest supply current. The four inputs share their collector and emitter nets, so one Vce
stands for all four.

The outputs drive differential inputs, so the switching margin is the least swing over the
full-switching differential of the input they drive. The bench sweeps an unloaded cml_buf on
the same VCS, as ``apexcml char`` does, and finds where 98 % of its current is on one side.
The ECL inputs themselves are judged by the steering row.

Each row was printed by ``signoff sim signoff/apexcml.toml dc_ecl_nor4`` with the options in its
first column.

==============================  =============  =============  ========  ===========  ======  =======  =======
Options                         Swing (mV)     Tail (mA)      Least     Full         Margin  Largest  Tail
                                                              steering  switching            Vce (V)  Vce (V)
                                                                        (mV)
==============================  =============  =============  ========  ===========  ======  =======  =======
``--corner tt``                 364.4 – 370.4  1.019 – 1.023  0.9931    133.4        2.73    1.036    0.602
``--corner ss``                 335.6 – 351.6  0.901 – 0.905  0.9759    172.6        1.94    0.944    0.593
``--corner tt --at vdd=3.465``  377.2 – 383.4  1.055 – 1.059  0.9930    134.5        2.80    1.037    0.707
``--corner ss --at vdd=3.465``  363.0 – 380.7  0.976 – 0.980  0.9749    175.5        2.07    0.998    0.788
==============================  =============  =============  ========  ===========  ======  =======  =======

The four states with one input high steer alike, and at the centre of the window they steer
about as the state with every input low does (0.9768 and 0.9759 at ss). The least swing
belongs to the state with every input low, whose steering takes 2 × 2.4 % off the swing at ss.
More inputs high steer better (0.9968 at ss with all four), so the greatest swing has every
input high. The largest Vce
belongs to an off input device (the tail at ss and 3.465 V), whose collector sits at VCC and
whose emitter one Vbe below VBB. No junction is reverse biased. The least forward bias is that
of a low input with another input high, 0.39 V at ss.

Over both corners at −40, 27 and 125 °C and 3.135, 3.300 and 3.465 V
(``--at temp=-40,27,125 --at vdd=3.135,3.3,3.465``) every ecl_nor4 row holds. The swing stays
within 335.6–383.4 mV and the tail current within 0.901–1.062 mA. The least steering is 0.9749
(wcs, 125 °C, 3.465 V), and the margin is at least 1.94 (ss). The largest Vce is 1.103 V (an
input, wcs, −40 °C, 3.465 V), the least tail Vce 0.440 V (typ, −40 °C, 3.135 V), which is the
figure the 3.5 Runit fill was chosen for (design review, P3). Before the cell was drawn, the
same command with ``--schematic`` gave the same largest Vce and a least tail Vce of 0.460 V.

Loaded bench
~~~~~~~~~~~~

In a block each input of ecl_nor4 comes from a cml_buf and each output drives up to four
inputs, the most that the Liberty load index allows. The sign-off bench loaded_ecl_nor4
(benches/loaded_ecl_nor4.sp) sets the 16 input states as dc_ecl_nor4 does, but each input is the
Y output of a cml_buf whose own inputs take ideal L1 levels, and Y and Y_N each carry the A and
A_N inputs of four cml_buf. ecl_nor4 has a bias_vcs of its own, and the eight cml_buf share a
second one. The row loaded_swing_ecl_nor4 holds every state to the swing row's 324 mV to 396 mV.
``signoff sim signoff/apexcml.toml loaded_ecl_nor4 --corner tt,ss`` at 8afef9b gave the loaded
swings beside the unloaded ones of dc_ecl_nor4:

======  ========================  ====================================
Corner  Swing, unloaded (mV)      Swing, inputs from cml_buf and four
                                  cml_buf inputs on each output (mV)
======  ========================  ====================================
tt      364.4 – 370.4             361.4 – 365.9
ss      335.6 – 351.6             318.9 – 338.7
======  ========================  ====================================

At ss every input low gives 318.9 mV and one input high 323.5 mV, under the 324 mV of the
row, which stands on signoff/pending. Those are the states that steer least (0.9759 and 0.9768
of the tail at ss in dc_ecl_nor4), the inputs from a cml_buf sit a little closer to VBB than
ideal L1 levels, and the base current of the four loads on the high output passes its one-Runit
load, twice the load resistance of cml_buf. Every receiver still switches fully, because
318.9 mV is 1.55 times the 205.1 mV full switching of the densest receiving pair at ss.
tests/test_loaded_ecl_nor4.py runs the deck on stand-ins whose swings are worked out by hand.

Hand check of the swing and the tail current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt with every input high, ``apexcml char`` found 371.7 mV at the tail emitter and 1.0234 mA.
A schematic rppd of 1 × 1.12 µm measures 357.8 Ω on 1 mA at typ, and ``postsim = 1`` takes
9.0 Ω off it in the extracted netlist.

=============  ===========================================  =========
Figure         Hand calculation                             char, tt
=============  ===========================================  =========
tail path      357.8 Ω − 9.0 Ω + 8.7 Ω + 5.1 Ω = 362.6 Ω
load path      357.8 Ω − 9.0 Ω + 8.6 Ω + 5.4 Ω = 362.8 Ω
tail current   371.7 mV / 362.6 Ω = 1.025 mA                1.023 mA
swing          1.025 mA × 362.8 Ω × 0.9984 = 371.3 mV       370.4 mV
=============  ===========================================  =========

The factor 0.9984 is 2s − 1 for the steering s = 0.9992 that dc_ecl_nor4 printed for that
state. The remaining 0.2 % is about the base current of the on inputs, which is part of the
tail current but never passes the load.

Characterisation
~~~~~~~~~~~~~~~~

``apexcml char ecl_nor4`` runs every input as a single pin against VBB, with VBB at
VCC − 0.219 V. Its figures are in doc/datasheet.csv: a fanout-of-one delay of 10.85 ps (tt) and
13.73 ps (ss), a toggle rate of 19.9 GHz and 9.1 GHz, and 8.4 fF and 9.4 fF of input
capacitance. The cell is about half as fast as cml_buf. Its loads are a whole Runit, twice
those of cml_buf, and they carry four input collectors on Y and a four-unit collector on Y_N,
with a cml_buf input of about 20 fF as the fanout. ``signoff run`` reproduced every delay and
transition table within its 5 % or 2 ps (arcs).

Until bias_vbb is drawn, VBB is an ideal source at the target in the logic fixture
(signoff/apexcml.toml), in dc_ecl_nor4 and in ``apexcml char``, and signoff/pending says so.
The base current of the reference (about 3 µA with every input low, design review S4) then
cannot move VBB, and that case is left to the loaded row of bias_vbb.

Extraction and the demo chain
-----------------------------

Every cell is extracted with wire resistance as well as capacitance (``parasitics = "rc"`` in
signoff/apexcml.toml), and Magic's resistance extraction works on every drawn cell. The logic
check, our benches, ``apexcml char`` and ``make demo`` all run on that netlist. The abutment
array alone keeps "c". Nothing simulates its netlist, and when the array held 195 cells the pex
step of a whole signoff run took 459 s on this machine with the array on "rc", most of it on the
array, against 119 s with the array on "c". The array now holds 121 cells, and "rc" has not been
timed on it.

``make demo`` simulates three extracted cml_buf in a chain on an extracted bias_vcs at tt. The
supply ramps from 0 V to 3.3 V in 10 ns, and a 5 GHz differential clock with 20 ps edges starts
at 13 ns, riding on VCC. From 14 ns on, the deck takes the delay of the middle stage from the
zero crossing of its differential input to that of its differential output, averaged over six
rising and six falling edges, and the swing as the settled differential amplitude of the middle
stage, sampled 2 ps before each input edge. The middle stage has its own supply source, so its
current is read apart (that is the tail current less the small switch base current).
``python3 -m apexcml.demo`` reads the log and fails the target when a figure is missing or not
a number, when ngspice reported an error, when a delay is not positive or not under a quarter
period, when rise and fall differ by more than 10 %, when a delay does not fit its own edge
(see below), or when the swing lies outside the swing row of the specification.

The table compares the C-only and the RC netlists of the same layout at tt. Each column is one
``make demo`` run, the first with ``parasitics = "c"`` set in a scratch copy of the repository.

=======================  ==========  ==========
Figure                   C only      RC
=======================  ==========  ==========
delay, rising (ps)       4.699       4.696
delay, falling (ps)      4.556       4.559
swing (mV)               368.0       374.3
stage 2 current (mA)     2.051       2.036
VCS (V)                  1.2526      1.2581
=======================  ==========  ==========

With the cut columns the wire resistance no longer moves the delay. The RC netlist has 6.1 Ω
in each pin stack, which raises the swing by about 3 %, and 6.1 Ω in the tail emitter, which
lowers the current by about as much. What is left of the difference comes from bias_vcs, where
the VCS track and its single cuts lie between the follower emitter and the top of the divider
(24.5 Ω) and the decoupling capacitor (20.1 Ω), as described under bias_vcs below.
A third run with those two resistors of the bias_vcs netlist set to 0.01 Ω gave VCS 1.2497 V,
a 367.3 mV swing and 1.998 mA in stage 2, with the delays unchanged (4.703 and 4.565 ps).

The deck steps at 0.5 ps at most. Run with 0.25 ps steps, the same deck gave delays 0.5 % lower
(4.674 and 4.542 ps), and at 1 ps 0.4 % to 1.2 % higher.

Hand check of the delay
~~~~~~~~~~~~~~~~~~~~~~~

A CML stage is close to a single pole, the load resistance against the node capacitance. After
a step such an edge crosses 50 % at 0.69 τ and takes 1.39 τ from 20 % to 80 %, so the delay is
half of the 20–80 % transition. After a slow ramp the delay approaches τ, which is 0.72 of the
transition. The RC run gave a 9.05 ps rising transition at the middle stage's output, so τ is
6.5 ps and the delay should lie between 4.5 and 6.5 ps. The measured 4.70 ps lies at the step
end of that range, as expected for an input edge (the first stage's output) that is as fast as
the stage itself. A delay off by a factor of 2, or taken from the wrong edge (about 95 ps or
negative at 5 GHz), falls well outside it. ``apexcml.demo`` holds every run to a delay between
0.35 and 0.85 of its own transition.

bias_vcs
--------

bias_vcs drives VCS from the follower Q1 and closes a loop around it. A ladder of twelve unit
resistors puts three quarters of VCS on the node sense, and the amplifier Q2 pulls down the
follower's base (drive), which is fed from VCC through XR2. The diode Q3 with one Runit in its
emitter sits on sense, so at balance VCS = 4/3·Vbe(Q2) + 3·ΔVbe(Q2, Q3), and the tail, which
subtracts one Vbe, sees about a third of a bandgap sum. Only Vbe and ratios of identical
Runits set Vdeg. The clamp diode Q4 keeps Q2 under 1.6 V while the supply comes up. XC2 from
drive to sense compensates the loop, and XC1 decouples VCS to VEE. The follower's collector
resistor XR1 takes up the rest of the supply, as the breakdown rule asks.

The testbench benches/dc_bias_vcs.sp is the sign-off bench dc_bias_vcs, so signoff runs it on
the extracted cell at every corner and judges the unit tail and breakdown rows on its figures.
One bias_vcs drives a unit tail (npn13G2 of Nx = 1 over one Runit) and sixteen client cells of
two unit tails, and an idle copy drives the unit tail alone. The device voltages are the worse
of the two copies. Besides the operating point, the bench prints the impedance of VCS, the
response to a 100 µA load step and a start-up from 0 V over a 10 ns supply ramp (the shortest
allowed) and over a 1 µs ramp. Start-up figures carry the run's name (startup_vce_max_v), so
the breakdown rows judge only the DC figure vce_max_v. Each row below was printed by ``signoff sim signoff/apexcml.toml dc_bias_vcs`` with the options in its first column:

==============================  =========  ===========  ===============  ==========  ================
Options                         Vdeg (mV)  I_unit (mA)  Largest Vce (V)  Load shift  Start-up Vce (V)
==============================  =========  ===========  ===============  ==========  ================
``--corner tt``                 369.7      1.032        1.249 (Q2)       0.58 mV     1.261
``--corner ss``                 352.9      0.909        1.176 (Q2)       2.44 mV     1.185
``--corner tt --at vdd=3.465``  382.5      1.067        1.279 (Q1)       0.58 mV     1.279
``--corner ss --at vdd=3.465``  381.9      0.983        1.293 (Q1)       2.41 mV     1.293
==============================  =========  ===========  ===============  ==========  ================

At tt (ss), VCS has 10.3 Ω (14.9 Ω) at 1 MHz and a peak of 99 Ω (116 Ω) near 1 GHz. The load
step dips VCS by 7.0 mV (8.4 mV) and it settles within 0.5 mV in 0.57 ns (0.73 ns). After the
10 ns ramp starts, VCS is within 2 mV of its final value in 29 ns (27 ns). No junction is
reverse biased. Over both corners at −40, 27 and 125 °C and 3.135, 3.300 and 3.465 V
(``--at temp=-40,27,125 --at vdd=3.135,3.3,3.465``), Vdeg stays within 353–383 mV and I_unit
within 0.91–1.07 mA, and the largest Vce is 1.334 V (Q1, tt, 125 °C, 3.465 V). Vdeg follows
the supply by about ±13 mV, because the amplifier is fed by a resistor from VCC.

With ``--schematic`` the bench gives 365.2 mV and 1.019 mA at tt and 349.1 mV and 0.899 mA at
ss, the figures of the earlier schematic decks. On the extracted cell, Vdeg is 4.5 mV (tt) and
3.8 mV (ss) higher and I_unit about 1 % higher. Two wires account for nearly all of it. The 24.5 Ω strap
between the VCS pin at the emitter of Q1 and the top of the divider carries the divider's
0.29 mA, so the loop holds a point about 7 mV below the pin. The 15.8 Ω in series with XR3
works the other way. At tt, the extracted netlist with the strap set to zero gave 362.9 mV
(6.8 mV less), and with the 15.8 Ω set to zero 372.1 mV (2.4 mV more).

Faster ramps are a stress study, which no row reads. ``--at stress_ramp_ns=1`` adds a start-up
over a 1 ns ramp, whose figures are printed under names that begin with ``stress_``. For
example::

    signoff sim signoff/apexcml.toml dc_bias_vcs --corner ss --at temp=-40 --at vdd=3.465 --at stress_ramp_ns=1

At −40 °C and 3.465 V, the 1 ns ramp takes Q1 to 1.66 V (tt) and 1.77 V (ss) for a moment,
while the 10 ns ramp keeps every device at or below 1.34 V.

The mismatch rows read only the unit tail, so their 30 samples run with ``op_only = 1``, which
stops the deck after the operating point and its figures. A sample then takes under a second
in place of about 13.5 s. Every other row runs the whole deck (Datasheet, Mismatch).

The cell is 28.80 µm × 48.30 µm. Both MIM capacitors lie over the devices, so the lower part of
the cell is blocked on Metal5 and TopMetal1 for block routing.

Note that a cell whose VBB track is left floating has no DC path on that net, and ngspice
finds no operating point at 125 °C for such a netlist. Benches and the logic check tie VBB.

cml_and2
--------

Y = A & B on one unit tail (m = 1, 1 mA), series-gated on two levels. The A pair Q1 and Q2
sits on level 1 with its collectors on the loads. The B pair Q3 and Q4 sits on level 2 under
it, fed by the followers Q6 (B) and Q7 (B_N). With B high the tail current flows through Q3
into the A pair, which steers it to Y_N when A is high (Y = 1) and to Y when A is low. With B
low it flows through Q4 and returns to Y through the cascode Q5, whose base is on VCC.

The cascode is there for breakdown (design review R1). Q4 is off whenever B is high, and its
emitter then sits a follower Vbe and a switch Vbe below VCC. If its collector were on Y it
would see about 1.7 V. With Q5 in between, Q4's small off current also flows in Q5, whose Vbe
at that current equals Q4's, so Q4's collector sits as far below VCC as its base does. Q4 then
sees what the follower on the low input sees, 0.36 V plus a follower Vbe (1.18 V at tt). Q3,
when it is off, sees the same through the A pair. The cascode also matches the two level-2 branches, because each
of them reaches its load through one common-base stage (Q3 through the A pair, Q4 through Q5).
The fill of 1.5 Runit (three segments of Runit/2) between the common emitter of the B pair and
the tail collector takes up the rest of the supply.

Each follower is pulled down by a resistor, two rppd segments of 0.5 µm × 7.5 µm in series
(7.9 kΩ at typ). It carries 0.31 mA with its input high and 0.27 mA with its input low at tt,
which moves the follower Vbe by about 4 mV. We chose the resistor over an npn sink. A sink on
VCS would need about 1.4 kΩ of degeneration for 0.3 mA, and from a follower output at up to
2.6 V it would see more than 2 V unless a headroom resistor of at least 1.9 kΩ took up the
rest. That saves little resistance, and it adds two npn13G2 (6.7 µm each), two devices to hold
under 1.6 V and base current on VCS.

=========  =====================  =====================================================
Device     Size                   Connects
=========  =====================  =====================================================
XQ1        npn13G2 Nx = 1         Y_N, A, CE1
XQ2        npn13G2 Nx = 1         Y, A_N, CE1
XQ3        npn13G2 Nx = 1         CE1, B2, CE2
XQ4        npn13G2 Nx = 1         CB, BN2, CE2 (the return device)
XQ5        npn13G2 Nx = 1         cascode: Y, VCC, CB
XQ6        npn13G2 Nx = 1         follower: VCC, B, B2
XQ7        npn13G2 Nx = 1         follower: VCC, B_N, BN2
XQ8        npn13G2 Nx = 1         tail: TC, VCS, TE
XR1, 2     rppd 1 × 1.12 µm       loads from VCC to Y_N and Y
XR3–5      rppd 2 × 1.12 µm       fill from CE2 to TC, in series
XR6        rppd 1 × 1.12 µm       degeneration from TE to VEE
XR7–10     rppd 0.5 × 7.5 µm      pull-downs, two in series from B2 and from BN2 to VEE
=========  =====================  =====================================================

The cell is 27.36 µm × 48.30 µm. Q1, Q2 and Q5 fill the level-1 row, and the level-2 row holds
Q6, Q3, Q4 and Q7 in that order, so each follower's emitter is next to the base it drives.
The tail and its degeneration lie on the middle line under the fill, and the pull-downs hang
under the followers. The loads sit over Q1 and Q2, and Q5's collector joins Q2's. The B and
B_N risers run up the cell edges and across to their pins in the middle. The pin stacks are
those of cml_buf (columns of cuts, label in the middle), but the loads are 1 µm wide with
fewer head contacts, so each output stack is 8.6 Ω in the RC netlist against 6.1 Ω in
cml_buf, and the tail emitter reaches its degeneration through 8.7 Ω.

A mirrored copy of the cell abutted to itself, to cml_buf and to bias_vcs passed the kit's DRC
decks with no marker in a scratch row (seven cells, not committed). The cell is now in
abut_array in both flips (doc/template.rst, Abutment array).

Schematic check
~~~~~~~~~~~~~~~

Before the layout was drawn, ``python3 benches/study/cml_and2.py RUNFOLDER`` ran the CDL on the
schematic of bias_vcs in all four input states, with typ and wcs models at −40, 27 and 125 °C
and 3.135, 3.3 and 3.465 V (18 points, 4 s on 8 cores). Every device stayed at or below 1.245 V
(Q3, Q4 and the followers, wcs, −40 °C, 3.465 V), the cascode below 0.59 V, the tail at or
above 0.436 V (wcs, −40 °C, 3.135 V), the swing within 346.1–377.5 mV and the tail current
within 0.900–1.063 mA. No junction was reverse biased.

DC bench
~~~~~~~~

The sign-off bench dc_cml_and2 (benches/dc_cml_and2.sp) has the form of dc_cml_buf. Both
inputs are L1 pairs riding on the supply, and the bench sets the four states 00, 10, 01 and 11
(A first) in one sweep. In each state it prints the swing (swing_mv), the tail current
(tail_ma) and the collector-emitter voltage of the return device Q4 (return_vce_v). The tail
current is the collector current of Q8, probed as ``@q.xdut.xq8.qnpn13g2[ic]``, because the
cell's VCC current also carries the followers. It then prints the largest Vce and reverse Vbe
of each of the eight devices over the states, their worst (vce_max_v, vbe_rev_max_v), the
least tail Vce and supply_ma. The full-switching differential is taken for A with B high and
for B with A high, from the load drops as in dc_cml_buf, and the margin is the least swing over
the wider of the two.

Each row below was printed by ``signoff sim signoff/apexcml.toml dc_cml_and2`` with the options
in its first column. The return device's Vce is given with B low and with B high.

==============================  =============  =========  ================  ======  ===========  ============  ===========
Options                         Swing (mV)     Tail (mA)  Full switching    Margin  Largest      Q4 Vce (V)    Tail
                                                          A, B (mV)                 Vce (V)                    Vce (V)
==============================  =============  =========  ================  ======  ===========  ============  ===========
``--corner tt``                 368.8–369.1    1.020      134.6, 134.5      2.74    1.180        0.824, 1.180  0.664
``--corner ss``                 350.8–351.0    0.903      173.9, 176.5      1.99    1.095        0.742, 1.095  0.690
``--corner tt --at vdd=3.465``  381.9–382.2    1.057      135.8, 135.4      2.81    1.183        0.826, 1.183  0.791
``--corner ss --at vdd=3.465``  380.2–380.4    0.979      176.9, 178.9      2.13    1.101        0.747, 1.101  0.934
==============================  =============  =========  ================  ======  ===========  ============  ===========

The largest Vce belongs to whichever level-2 device is off, Q3 or Q4, and to the follower whose
input is low, which agree within 0.1 mV as described above. supply_ma is 1.598 mA at tt and
1.402 mA at ss, of which the followers draw 0.58 mA and 0.50 mA. With ``--schematic`` the bench
gives a swing of 363.5 mV at tt and 346.1 mV at ss with the same tail current within 0.1 %, so
the extracted wiring raises the swing by 1.4 %.

Over both corners at −40, 27 and 125 °C and 3.135, 3.300 and 3.465 V
(``--at temp=-40,27,125 --at vdd=3.135,3.3,3.465``) every cml_and2 row holds:

=========================  =========================  ==================================
Figure                     Range                      Worst point
=========================  =========================  ==================================
swing                      350.8–382.9 mV             ss (3.135 V) and tt, 125 °C, 3.465 V
tail current               0.903–1.061 mA             ss corner itself, 6.3 % above the floor
margin                     at least 1.99              ss
Vce, Q3, Q4, Q6, Q7        at most 1.245 V            wcs, −40 °C, 3.465 V
Vce, Q1, Q2                at most 0.943 V            wcs, −40 °C, 3.465 V
Vce, cascode Q5            at most 0.587 V            wcs, −40 °C, 3.465 V
Vce, tail Q8               0.421–0.954 V              wcs, −40 °C, 3.135 V (least)
reverse Vbe                at most −0.086 V           Q2, typ, 125 °C, 3.135 V
=========================  =========================  ==================================

The return device Q4 thus stays 0.36 V under the 1.6 V row and 0.16 V under the 1.4 V stretch
row at its worst point. No junction is reverse biased.

Hand check of the swing and the tail current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

As for cml_buf, the tail runs at the unit device's own current, so its Vdeg is that of
dc_bias_vcs, 369.7 mV at tt, and Runit is 358 Ω. The extracted netlist takes 9.0 Ω of head
resistance off a 1 µm rppd (postsim = 1), adds 8.7 Ω in the tail emitter and 5.1 Ω to the VEE
pin, and on each load side 8.6 Ω of pin stack and about 5.4 Ω of VCC rail. The output current
passes two devices in series (Q3 and Q1, or Q4 and Q5), whose base currents take 0.3 % of it
(the schematic gave 1.0159 mA in Q1 against 1.0191 mA in the tail).

=============  ===============================================  =========
Figure         Hand calculation                                 Bench, tt
=============  ===============================================  =========
tail path      358 Ω − 9.0 Ω + 8.7 Ω + 5.1 Ω = 362.8 Ω
load path      358 Ω − 9.0 Ω + 8.6 Ω + 5.4 Ω = 363.0 Ω
tail current   369.7 mV / 362.8 Ω = 1.019 mA                    1.020 mA
swing          1.020 mA × 0.997 × 363.0 Ω = 369.2 mV            368.8 mV
=============  ===============================================  =========

Wirings
~~~~~~~

NAND, OR and NOR are cml_and2 with other pins fed and taken. Nothing in the cell changes, so
the four wirings put the devices through the same four states, and dc_cml_and2 covers all of
them.

========  =============================================  ============
Function  Inputs fed (X, Z)                              Output taken
========  =============================================  ============
AND       X on A (X_N on A_N), Z on B (Z_N on B_N)       Y
NAND      X on A (X_N on A_N), Z on B (Z_N on B_N)       Y_N
OR        X on A_N (X_N on A), Z on B_N (Z_N on B)       Y_N
NOR       X on A_N (X_N on A), Z on B_N (Z_N on B)       Y
========  =============================================  ============

The bench func_cml_and2 (benches/func_cml_and2.sp) wires four extracted cml_and2 this way, each
with a cml_buf on its taken output, on one extracted bias_vcs. X and Z step through 00, 10, 01
and 11, 250 ps each with 10 ps edges. Twenty picoseconds before the inputs move on, it reads
the taken output less its complement. A state is wrong when that differential does not have
the sign of the function or is smaller than 324 mV, the floor of the swing rows. The bench
prints the four differentials (and_mv, nand_mv, or_mv, nor_mv) and the wrong states of each
wiring (wrong_and and so on), and the rows function_*_cml_and2 in signoff/apexcml.toml allow
none. ``signoff sim signoff/apexcml.toml func_cml_and2 --corner tt,ss`` printed:

==========  ======================================  ======================================  =====
Wiring      tt, states 00, 10, 01, 11 (mV)          ss, states 00, 10, 01, 11 (mV)          Wrong
==========  ======================================  ======================================  =====
AND         −367.5, −367.5, −367.9, +367.8          −347.0, −347.0, −347.6, +347.1          0, 0
NAND        +367.5, +367.5, +367.9, −367.8          +347.0, +347.0, +347.6, −347.1          0, 0
OR          −367.8, +367.6, +367.1, +367.8          −347.1, +347.1, +346.3, +347.6          0, 0
NOR         +367.8, −367.6, −367.1, −367.8          +347.1, −347.1, −346.3, −347.6          0, 0
==========  ======================================  ======================================  =====

The differentials lie 0.3 % (tt) and 1 % (ss) under the DC swing because each output carries
the base current of its cml_buf.

Timing
~~~~~~

``make char`` characterises cml_and2 like cml_buf (doc/datasheet.rst). The A input moves the
output through the level-1 pair alone, and B through its follower and the level-2 pair, so B
is the slower input. At 8 ps and 20 fF the Liberty tables give, at tt:

==========  ==========  ==========
Arc         Rise (ps)   Fall (ps)
==========  ==========  ==========
A to Y      9.16        7.79
A_N to Y_N  8.20        7.04
B to Y      11.26       11.94
B_N to Y_N  11.63       13.13
==========  ==========  ==========

Y is about 1 ps slower than Y_N on A's arcs, because it carries Q5's collector and the strap
to it as well as Q2's. The differential fanout-of-one delay of the datasheet is taken on A (with B
high) and is even, 7.17 ps rising and 7.25 ps falling at tt. The same chain with B moving
(A high), written by char's own chain-deck function and run once outside the repository, gave 11.88 ps rising and 10.66 ps
falling at tt, and 15.26 ps and 14.10 ps at ss. The rising edge is the slower because its
current enters the A pair, whose common emitter carries two emitters and Q3's collector, where
the falling edge enters the cascode's emitter alone.

cml_dff
-------

Q = D at the rising edge of CLK, a master-slave flip-flop with no reset whose latches run on two
unit tails each (m = 2, 2 mA a latch). The followers XQ1 and XQ2 take the clock one Vbe down to
level 2 (CK2 and CKN2) for both latches. The master (XQ3 to XQ9) tracks D while CLK is low and
holds M and M_N through its cross-coupled pair while CLK is high. The slave (XQ10 to XQ16)
tracks M and M_N while CLK is high and holds Q while CLK is low. Each latch is a two-drop cell
like cml_and2, so its fill is 1.5·Runit/m, three segments of Runit/4.

=========  ===================  ==========================================
Device     Size                 Connects
=========  ===================  ==========================================
XQ1, 2     npn13G2 Nx = 1       followers: CLK to CK2, CLK_N to CKN2
XR1–4      rppd 1 × 3.75 µm     follower pull-downs, two segments each
XQ3, 4     npn13G2 Nx = 1       master clock pair: CKN2 to track, CK2 to hold
XQ5, 6     npn13G2 Nx = 1       master track pair on D and D_N
XQ7, 8     npn13G2 Nx = 1       master hold pair, bases on M and M_N
XQ9        npn13G2 Nx = 2       master tail
XQ10, 11   npn13G2 Nx = 1       slave clock pair: CK2 to track, CKN2 to hold
XQ12, 13   npn13G2 Nx = 1       slave track pair on M and M_N
XQ14, 15   npn13G2 Nx = 1       slave hold pair, bases on Q and Q_N
XQ16       npn13G2 Nx = 2       slave tail
XR5, 6     rppd 2 × 1.12 µm     master loads to M_N and M
XR11, 12   rppd 2 × 1.12 µm     slave loads to Q_N and Q
XR7–9,     rppd 4 × 1.12 µm     fills, three quarter-unit segments each
XR13–15
XR10, 16   rppd 2 × 1.12 µm     degenerations
=========  ===================  ==========================================

The switches stay at Nx = 1 and carry 2 mA each. Current density, not device size, buys the
speed here: in the plan's probe (apexcml architecture, Cells) the same 2 mA on Nx = 2 switches
lost most of the gain. Each follower drives the clock bases of both latches, and its
pull-down is sized so that it keeps the first version's ratio of follower current to latch
current. It carries about 1.07 mA at tt against 2.02 mA in a latch (0.55 mA against 1.02 mA
before).

The first version ran each latch on one unit tail and divided up to 76 GHz at tt on its
schematic and 44 GHz on its extracted layout (design review, D1 and D2). It had the same
devices with the tails at Nx = 1 and every resistor at half the width.

Layout
~~~~~~

The cell is 54.24 µm × 48.30 µm (2619.79 µm²), as before, because the level-1 row of eight
Nx = 1 devices still sets the width. The master is drawn on the left and the slave on the
right, each with its tail (now Nx = 2), degeneration and fill on the middle line under its
clock pair, and the followers sit between the latches in the level-2 row, next to the clock
devices they drive. CK2 crosses the cell on Metal1 and CKN2 on Metal2 under the level-2 bases,
and M, M_N, Q and Q_N run on Metal2 bars over the level-1 row.

Two things changed against the first layout, both to cut the charge on the Q side:

* Each load sits just above the point that its collector strap must reach. The master's loads
  are right over the level-1 row, and the slave's are over the band where Q and Q_N leave for
  their pins. In the first layout every load sat at the top of the cell at the end of a 10 µm
  strap.
* The two pins of each pair have one free Metal4 track between them: D and D_N on tracks 41 and
  43, CLK_N and CLK on 55 and 57, and Q and Q_N on 70 and 72. This is the divider's own pin
  rule (apexcml architecture, Template). Both stacks of a pair now fit at one height.

``python3 benches/study/wiring.py`` sums the wiring capacitance of chosen nets in
build/extracted/cml_dff.spice, over every piece of each net (NET and NET__*). Ground is the
capacitance to VCC, VEE and the bias tracks, which do not move, and coupling is that to every
other net. A capacitor between two pieces of the same net is left out. The first version was
extracted from main at 0804ad4 and the second at 0ceef22, both with ``make extract``:

=======  ========================  ========================  ===============================
Net      First version (fF),       Two unit tails (fF),      Largest coupling, first / now
         ground + coupling         ground + coupling         (fF)
=======  ========================  ========================  ===============================
Q        4.16 + 3.51 = 7.67        3.73 + 3.12 = 6.85        Q_N, 2.17 / 1.77
Q_N      3.29 + 3.08 = 6.37        2.76 + 2.73 = 5.49        Q, 2.17 / 1.77
M        3.78 + 3.88 = 7.66        3.14 + 3.78 = 6.92        M_N, 1.30 / 1.28
M_N      3.89 + 3.36 = 7.24        3.27 + 3.50 = 6.77        M, 1.30 / 1.28
CK2      2.75 + 1.72 = 4.47        2.77 + 1.83 = 4.60        CKN2, 0.48 / 0.53
CKN2     2.74 + 1.52 = 4.27        2.72 + 1.69 = 4.41        CK2, 0.48 / 0.53
D        0.99 + 2.29 = 3.28        0.98 + 1.46 = 2.44        D_N, 1.46 / 0.65
D_N      1.10 + 2.19 = 3.29        0.92 + 1.45 = 2.38        D, 1.46 / 0.65
CLK      1.37 + 2.82 = 4.19        1.19 + 2.02 = 3.21        CLK_N, 1.71 / 0.89
CLK_N    1.84 + 2.45 = 4.29        1.83 + 1.62 = 3.44        CLK, 1.71 / 0.89
=======  ========================  ========================  ===============================

In a divider chain each Q node carries its own wiring, the D_N it feeds back to and the next
stage's CLK, so the Q side counts: 15.2 fF before and 12.4 fF now. The coupling inside each
pair counts twice, because the two sides move in opposite directions. The free track about halved it
on D and CLK. Between Q and Q_N it fell only from 2.17 to 1.77 fF. We have not split the rest
by layer, but the Q and Q_N bars run side by side over the slave's last three columns and are
the likely next lever. The clock lines gained
0.1 fF from the wider pull-down heads. tests/test_wiring.py holds the script to a hand sum on
tests/cases/wiring_tiny.spice and makes it fail on a missing net or a garbled capacitor.

DC bench
~~~~~~~~

A latch is bistable, so a DC sweep or an operating point cannot choose its stored state. The
sign-off bench dc_cml_dff (benches/dc_cml_dff.sp) therefore walks the states with a transient. D
and CLK are L1 pairs about VCC − 0.18 V, as in dc_cml_and2. Each segment of the walk is held for
2 ns and entered through 20 ps edges, and the sequence itself sets the stored state:

========  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===
Segment   0    1    2    3    4    5    6    7    8    9    10
========  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===
D         0    0    1    0    0    1    1    0    1    1    0
CLK       0    1    1    1    0    0    1    1    1    0    0
Stored Q  –    0    0    0    0    0    1    1    1    1    1
========  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===

Segment 0 starts from the operating point, which a nodeset starts at Q low, and it is not read.
Segments 3 and 8 return D to the held master state before CLK falls, so that no clock edge meets
a moving D. They repeat segments 1 and 6, and segments 1 to 10 hold all eight combinations of D,
CLK and stored Q. Every figure is read 1.9 ns into its segment on a 5 ps grid, and ngspice takes
at most 2.5 ps between solutions. With the 5 ps largest step of the first version the walk of the
two-unit latches stopped at a clock edge at ss with "timestep too small", on the schematic and
on the extracted netlist, while 2.5 ps and 1 ps gave the same figures to five places. The
nodeset came in because one mismatch sample of 30 found no first operating point without it.

In each segment the bench prints the swing (swing_mv), the tail current (tail_ma) and the
differentials of Q and of the master (q_v, m_v). The tail current is the sum of the collector
currents of XQ9 and XQ16, probed as ``@q.xdut.xq9.qnpn13g2[ic]`` and
``@q.xdut.xq16.qnpn13g2[ic]``. A segment counts in wrong_states when Q or M does not have the sign
that the sequence sets, or when the swing moved by more than 1 mV in the nanosecond before it was
read. The row states_cml_dff in signoff/apexcml.toml allows no such segment. Over the segments the
bench prints the largest Vce and reverse Vbe of each of the 16 devices, the worst of them
(vce_max_v, vbe_rev_max_v), the least Vce of either tail and supply_ma, the cell's largest VCC
current with the followers included.

The margin is the least swing over the full-switching differential of the D pair. With CLK low the
master is a plain current switch, so a DC sweep of the D differential from −500 mV to 500 mV in
1 mV steps finds where 98 % of its current is on one side, from the load drops of M and M_N. The
sweep runs before the transient. When it ran after the transient, ngspice settled on an operating
point with M at 2.30 V and M_N at 2.20 V, where the share stayed between 0.48 and 0.52, so the
measure failed. At 2 mA on an Nx = 1 pair the full-switching differential is wider than at 1 mA
(163.7 mV against 134.7 mV at tt), which is the plan's reason for taking rule 1 at the highest
current of any receiving pair.

The probes and inner nets use the schematic's names (v(xdut.mt) and so on). In the extracted
netlist that ``signoff extract`` writes, the devices keep the schematic's names and the inner nets
their labels, which is why the tail probes work on it.

The rows below were printed at c7b2bf7 by ``signoff sim signoff/apexcml.toml dc_cml_dff`` (tt and
ss, and the 3.465 V points that the breakdown row adds) and by the same command with
``--schematic``:

==============================  =============  =========  ==============  ======  ============  ========  ========
Point                           Swing (mV)     Tail (mA)  Full switching  Margin  Largest       Tail      Supply
                                                          (mV)                    Vce (V)       Vce (V)   (mA)
==============================  =============  =========  ==============  ======  ============  ========  ========
tt, extracted                   370.0–371.4    4.033      163.7           2.26    1.235 (XQ2)   0.545     6.182
ss, extracted                   349.3–352.2    3.570      205.8           1.70    1.164 (XQ2)   0.551     5.421
tt, 3.465 V, extracted          383.2–384.7    4.177      165.9           2.31    1.239 (XQ2)   0.670     6.481
ss, 3.465 V, extracted          378.5–381.9    3.870      211.2           1.79    1.174 (XQ2)   0.787     5.997
tt, schematic                   362.1–362.9    4.053      162.5           2.23    1.236 (XQ2)   0.564     6.217
ss, schematic                   342.2–344.7    3.593      204.1           1.68    1.164 (XQ2)   0.567     5.457
==============================  =============  =========  ==============  ======  ============  ========  ========

No segment was wrong, and every row of the specification holds except tail_cml_dff. The
largest Vce still belongs to the clock follower whose input is low, and the clock pairs follow
at 1.22 V (tt). No junction is reverse biased (the largest reverse Vbe is −0.16 V). The tail
Vce is about 0.09 V lower than in the first version (0.545 V against 0.634 V at tt). The fill
drops the same voltage as before, so the loss is mostly the larger Vbe of the follower and of
the level-2 clock device, which carry twice their former current on the same Nx = 1 device. The extracted swing is 2.2 % above the schematic's at tt, against
1.5 % before, because each load is half the resistance and the pin stack in series with it is
the same.

The tail current is the sum of both latches, 4 × I_unit, and the locked row tail_cml_dff is
written for 2 × I_unit (1.7 mA to 2.3 mA), so it misses at every point. The figure is 4.033 mA at
tt and 3.570 mA at ss. With ``signoff sim signoff/apexcml.toml dc_bias_vcs --corner tt,ss
--schematic`` the unit tail carries 1.019 mA at tt and 0.899 mA at ss, so four units are
4.076 mA and 3.596 mA, against 4.053 mA and 3.593 mA in the schematic rows above. The mismatch
row tail_mismatch_cml_dff in signoff/apexcml.toml has the same 2 × I_unit bounds and misses the
same way (Datasheet, Mismatch).

Toggle bench
~~~~~~~~~~~~

The sign-off bench toggle_cml_dff (benches/toggle_cml_dff.sp) wires cml_dff as a divide-by-two, Q
into D_N and Q_N into D, on bias_vcs with VBB at VCC − 0.18 V. Its load is the next stage of a
divider chain, as in the divide-by-16 of the demonstrator: a second cml_dff, itself a divider,
clocked by Q and Q_N. The clock is a differential sine at L1, each side VCC − 0.18 V ± 0.18 V,
which starts at its low peak. A divider has no reset and the circuit is symmetric in Q and Q_N, so
both dividers start with Q low (``.ic``).

The bench searches a grid of 2 GHz steps from 20 GHz to 200 GHz for the highest passing point.
It starts at 40 GHz and climbs in 16 GHz steps while the points pass, or falls back in such steps
while they fail, until a pass and a failure bracket the limit. It then halves the bracket on the
grid until the two are one step apart, and prints them as passed_ghz and failed_ghz beside
max_ghz. A divider near 44 GHz takes five points (40, 56, 48, 44 and 46 GHz), against fourteen
for a sweep up from 20 GHz, and one near 70 GHz six. The search takes the pass to be monotonic
in frequency, so a failure below the highest pass that it never visits goes unseen. It stops
after 20 points at most.

Each point runs 24 clock periods at 80 time steps a period, and the last 8 periods are judged. A
point passes when Q − Q_N crosses zero upward exactly 4 times in those 8 periods, and when in
each of their four spans of two periods its highest value is at least the rule-1 swing and its
lowest at most minus it. The rule-1 swing is 1.5 times the full-switching differential of the
receiver, a pair like the clock or data pair of the next stage that the divider drives: one-unit
switches on two unit tails (2 mA), the densest receiving pair of the library (design review T4).
It is built from kit devices with the fill of a one-level switch, unloaded, on the same VCS, and
swept from −600 mV to 600 mV in 1 mV steps. max_ghz is the highest passing point itself, not an interpolation, so it
may lie up to one step (2 GHz) under the true limit. Each point prints point_ghz,
point_crossings and point_amplitude_mv, the least peak of the four spans, in the order visited.
A search that finds no pass, no failure, or no pass and failure one step apart gives no max_ghz,
because a deliberately failing measure voids the run. ``apexcml char`` takes the datasheet's
rate from the same run and checks it against the points: the highest pass, one step under the
lowest failure, with no pass above a failure.

The extracted rows were printed at 9aff1bb by ``signoff sim signoff/apexcml.toml toggle_cml_dff
--corner tt`` and ``--corner ss``, and the schematic rows by the same command with
``--schematic``. A point is a frequency that the search visited:

=====================  ==============  ======  =======  ================  ================  ======
Options                Full switching  Rule 1  max_ghz  Least peak at     Least peak one    Points
                       (mV)            (mV)             max_ghz (mV)      step above (mV)
=====================  ==============  ======  =======  ================  ================  ======
tt, extracted          163.2           244.8   68       253.3             244.1             6
ss, extracted          205.1           307.6   36       309.2             302.3             5
tt, schematic          162.4           243.6   102      249.9             242.2             8
ss, schematic          204.3           306.5   52       311.1             305.4             5
=====================  ==============  ======  =======  ================  ================  ======

At both corners and on both netlists the divider still divides at the failing point (4
crossings) and fails on the swing. The 60 GHz row of toggle_cml_dff holds at tt and misses at
ss, as the plan expected, and the 110 GHz stretch row misses at both. Against the 1 mA receiver
of the earlier bench (rule 1 at 200.1 mV and 258.8 mV) the same layout reached 78 GHz and
46 GHz, and its schematic 112 GHz and 64 GHz, where the first version gave 44 and 24 GHz
extracted and 76 and 42 GHz on its schematic. The layout costs the divider 31 % to 33 % of its
schematic's rate (28 % to 30 % against the 1 mA receiver), against 42 % to 43 % for the first
version.

While the divider toggles, its largest collector-emitter voltage is 1.377 V at tt and 1.281 V at
ss. At 3.465 V and −40 °C it is 1.442 V with typ models and 1.447 V with wcs models (XQ1 or XQ2,
the follower whose input is low), so breakdown_toggle_cml_dff holds and its 1.4 V stretch row
misses, as it did for the first version at 1.44 V.

The second simulation, ``python3 benches/study/toggle_second.py RUNFOLDER VALUES_CSV --corner C``,
reads max_ghz from the spec/values.csv that signoff left and runs the same circuit at max_ghz and
one step above, each for 64 periods at 160 time steps a period, with the last 32 periods judged by
the same test. It takes the schematic or the extracted netlists as that file's netlist column says,
and it exits non-zero with one line unless the divider passes at max_ghz and fails one step above.
Its code is apexcml/toggle.py, which ``make crosscheck`` also runs at tt on char's own run
of the bench on the extracted netlists (Datasheet, Second look). Run on the extracted values
above, it printed:

=====================  ========================  ====================================  ========
Corner                 At max_ghz                One step above                        Run time
=====================  ========================  ====================================  ========
tt, extracted          68 GHz, 254.5 mV          70 GHz, 245.0 mV, passes              156 s
tt, extracted, 24/80   70 GHz, 245.0 mV          72 GHz, 235.4 mV, 16 of 16 crossings  –
ss, extracted          36 GHz, 309.3 mV          38 GHz, 302.4 mV, 16 of 16 crossings  245 s
tt, schematic          102 GHz, 252.0 mV         104 GHz, 244.0 mV, passes             54 s
ss, schematic          52 GHz, 311.2 mV          54 GHz, 306.0 mV, 16 of 16 crossings  80 s
=====================  ========================  ====================================  ========

The first four rows come from the bench as it ran at 9aff1bb, 16 periods at 40 points a
period. At ss both limits stood. At tt the longer runs passed one step above the bench, by 0.2 mV
on the extracted netlist and 0.4 mV on the schematic, so the script exited non-zero, and so did
``make crosscheck`` on char's run (design review, D8). The bench's 16 periods at 70 GHz read
244.1 mV at 40 points a period and 244.6 mV at 160, while 24 periods read 244.8 mV at 80 points
and the 64 periods of the second run settle at 245.0 mV, against a rule-1 swing of 244.8 mV. The
bench now runs 24 periods at 80 points a period, judging the last 8. It gives 70 GHz at tt and
36 GHz at ss on the extracted netlist (``signoff sim signoff/apexcml.toml toggle_cml_dff --corner
tt,ss``), and ``make crosscheck`` confirms 70 GHz at tt (the row marked 24/80). On the schematic it gives
102 GHz at tt and 52 GHz at ss (``--schematic``), where the second run above still passed at
104 GHz by 0.4 mV. That schematic point was not run again.

tests/test_dc_cml_dff.py, tests/test_toggle_cml_dff.py and tests/test_toggle_second.py run the decks
and the script on behavioural stand-ins (tests/cases/cml_dff_standin.sp and
tests/cases/cml_dff_toggle_standin.sp) whose figures are known from their parameters.

Slow-clock bench
~~~~~~~~~~~~~~~~

The sign-off bench slow_clock_cml_dff (apexcml/slowclock.py, which signoff runs as a command at
each corner) clocks extracted cml_dff cells at 1 GHz with differential L1 trapezoids. Their
20 % to 80 % transition is the slowest that the corner's Liberty file allows on CLK and CLK_N,
the pins' max_transition or else the library's default_max_transition. Where the file sets no
bound, the bench takes 300 ps, ramps that fill each half period. Two circuits share the clock:
the divider of the toggle bench, loaded by a second divider, and a two-stage shift register
whose D steps through a fixed ten-bit pattern, moving on an 8 ps ramp half a period before each
rising edge. Every flip-flop starts with Q held low.

Ten periods are judged, each from half a period before its rising edge to half a period after.
Q − Q_N counts as changed once it passes 50 mV beyond zero on the other side. A period is wrong
when the number of changes in it, or the state at its end, differs from what the divider or the
register should do. The bench prints divide_wrong and shift_wrong (both stages together) for the
rows slow_clock_divide_cml_dff and slow_clock_shift_cml_dff, which allow none, and the changes
it counted.

While a slow clock crosses, the clock pairs of both latches carry current, so master and slave
are transparent together. The divider then toggles again through its Q_N-to-D loop, and the
second register stage takes the first stage's new bit at the same edge. Runs of
``python3 -m apexcml.slowclock --transition-ps T --corner C`` on the extracted netlists at a2e0043
gave:

==========  =====================  ================  =====================  ================
Edge (ps)   Divider, tt            Register, tt      Divider, ss            Register, ss
==========  =====================  ================  =====================  ================
16          right                  right             right                  right
32          right                  right             right                  right
64          right                  right             right                  right
96          right                  5 periods wrong   9 periods wrong (19    9 periods wrong
                                                     changes)
128         10 periods wrong (29   9 periods wrong   not run                not run
            changes)
300         10 periods wrong (39   9 periods wrong   not run                not run
            changes)
==========  =====================  ================  =====================  ================

Liberty bounds the clock at 16 ps (Datasheet, cml_dff), the top of the setup and hold tables,
so the rows are judged with 16 ps edges and hold at both corners, four times under the slowest
edge at which both circuits still counted right. The time step is at most 1 ps. A run at 96 ps
and tt with a 0.25 ps step counted the same, the divider right and the register wrong in 5
periods. tests/test_slowclock.py runs the bench on a behavioural stand-in
(tests/cases/cml_dff_slow_clock_standin.sp) whose latches are both open within a set voltage of
the clock's crossing.

Planned cells and tools
-----------------------

These rules come from the second review of the plan and from the review of these changes
(design review, S1 to S5 and P1 to P4). They hold for the parts when they are built, and until
then each part has a row in signoff/pending.

* The fill is set by the number of Vbe drops between VCC and the lowest common emitter, not by
  the level count. One drop (cml_buf) takes 4·Runit/m. Two drops (cml_and2, cml_dff, cml_mux2,
  each half of cml_ao21, and cml_buf_ef with its input followers) take 1.5·Runit/m, as three
  segments of Runit/2m. The ECL gates, whose common emitter sits 0.235 V lower with every
  input low, take 3.5·Runit/m. The one-drop and ECL fills hold on the drawn cml_buf and
  ecl_nor4, and the two-drop fill was checked at schematic level only.
* The supply must ramp in 10 ns or more. A 1 ns ramp at −40 °C and 3.465 V took a client tail
  to 2.24 V.

* cml_ao21 is two two-level switches in one cell, each on its own unit tail with a fill
  resistor (m = 2). The first forms A & B on internal level-1 loads, and the second forms
  Y = C ? 1 : X with C on level 2 through a follower. A or B to Y is two gate delays, C to Y
  one.
* bias_break carries VCC, VEE and their power taps and stops the VCS and VBB tracks. It is the
  only cell where a row splits its bias groups. The bias-rail deck allows one bias_vcs and at
  most 16 cells on each continuous VCS track, and at most one bias_vbb with 16 ECL clients on
  each continuous VBB track.
* The DC benches report dc_CELL.tail_ma, the tail collector currents alone, for the tail-current
  rows. ``apexcml char`` also reports supply_ma, the whole cell's current from VCC in its worst
  input state at tt, ss and the bcs resistor corner, and ``apexcml rail`` sizes trunks from the
  bcs value.
* The bias_vbb bench prints its VBB error unloaded and under 16 ecl_nor4 with every input low,
  at both corners, and both must lie within ±10 mV (rows vbb_position and vbb_position_loaded).
* ``apexcml rail`` takes rail.bias_group_mv as the largest bias-to-client difference on VEE and
  on VCC, over every group of the full row ladder, with the current that passes through to
  later cells included.
