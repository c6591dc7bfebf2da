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

Extraction and the demo chain
-----------------------------

Every cell is extracted with wire resistance as well as capacitance (``parasitics = "rc"`` in
signoff/apexcml.toml), and Magic's resistance extraction works on every drawn cell, so no
cell keeps "c". The logic check, our benches and ``make demo`` all run on that netlist.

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
decks with no marker in a scratch row (seven cells, not committed). The cell is not in
abut_array yet.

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

Planned cells and tools
-----------------------

These rules come from the second review of the plan and from the review of these changes
(design review, S1 to S5 and P1 to P4). They hold for the parts when they are built, and until
then each part has a row in signoff/pending.

* The fill is set by the number of Vbe drops between VCC and the lowest common emitter, not by
  the level count. One drop (cml_buf) takes 4·Runit/m. Two drops (cml_and2, cml_dff, cml_mux2,
  each half of cml_ao21, and cml_buf_ef with its input followers) take 1.5·Runit/m, as three
  segments of Runit/2m. The ECL gates, whose common emitter sits 0.235 V lower with every
  input low, take 3.5·Runit/m. These values were checked at schematic level only.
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
