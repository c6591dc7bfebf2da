Device, swing and levels
========================

Every apexcml cell steers a whole number of unit tails of I_unit = 1.0 mA through npn13G2
switches, with a single-ended swing Vsw equal to the degeneration voltage Vdeg that bias_vcs
holds, nominally 360 mV. Level 1 sits at VCC, level 2 one follower Vbe lower and level 3 two
drops lower, and whatever the switches do not use between VCC and the tail is taken up by a
fill resistor. This page gives the figures behind those choices: the device curves that set
I_unit, the full-switching differential that sets the floor of the swing, the tail headroom
that the fills leave, the headroom of a three-level stack, and the largest device voltages.

Every figure names the run that made it. Two sign-off benches and two scripts do the work:

=====================================  ==========================================================
Testbench or script                    What it prints
=====================================  ==========================================================
``benches/levels.sp`` (bench levels)   three-level headroom for both load ratios, tail Vce of the
                                       one- and two-level fills, follower Vce
``benches/pair.sp`` (bench pair)       full-switching differential of Nx = 2 and Nx = 1 pairs
                                       at 1 mA a unit and of Nx = 1 switches on two unit tails
                                       (2 mA), swing, margin, on-side base-collector forward bias
``benches/study/device.py``            Vbe and fT of npn13G2 against collector current, I_unit
                                       of the extracted bias_vcs at the rppd corners
``benches/study/vbb_window.py``        least steering of ecl_nor4 over its 16 input states
                                       against VBB = VCC − x, and the 90 % and 98 % windows
=====================================  ==========================================================

Both benches take VCS from the extracted bias_vcs. ``signoff run`` runs levels at tt and ss
for the row headroom_level3, and pair for the rows full_switch_pair_nx2, full_switch_pair_nx1
and full_switch_pair_nx1_2ma, which hold the full-switching differential under 240 mV (rule 1 at
the nominal 360 mV swing). The
points below come from one command per bench or script (after ``make extract``)::

    signoff sim signoff/apexcml.toml levels --corner tt,ss --at temp=-40,27,125 --at vdd=3.135,3.3,3.465 -j 8
    signoff sim signoff/apexcml.toml pair --corner tt,ss --at temp=-40,27,125 --at vdd=3.135,3.3,3.465 -j 8
    python3 benches/study/device.py /tmp/device_study
    python3 benches/study/vbb_window.py /tmp/vbb_window --extracted

A single levels run takes about 12 s and a pair run about 4 s on one core. The device script
runs its 13 decks side by side in a few seconds, and the window study its 18 in about 20 s.
The model set in the tables is that of the corner (typ for tt, wcs for ss), whatever the
temperature and supply of the point.

Device and unit current
-----------------------

The device script sweeps Vbe of one npn13G2 (Nx = 1, le = 0.9 µm, we = 0.07 µm) with its
collector on a fixed voltage, and takes fT as f·\|h21\| at 10 GHz, where \|h21\| falls at
20 dB per decade. The base is driven by an AC current through a bias inductor and the
collector is AC-shorted. Two collector biases are run: Vce = 1.2 V, the condition of the kit's
own fT figure, and a base-collector forward bias of 0.36 V, which is where an on-side level-1
switch sits (its base at VCC and its collector one swing below).

.. list-table::
   :header-rows: 1

   * - Ic (mA)
     - Vbe at tt (V)
     - fT at tt, Vce 1.2 V (GHz)
     - fT at tt, Vbc +0.36 V (GHz)
     - Vbe at ss (V)
     - fT at ss, Vce 1.2 V (GHz)
     - fT at ss, Vbc +0.36 V (GHz)
   * - 0.25
     - 0.818
     - 176
     - 167
     - 0.738
     - 121
     - 104
   * - 0.50
     - 0.843
     - 245
     - 231
     - 0.772
     - 170
     - 144
   * - 0.75
     - 0.861
     - 282
     - 265
     - 0.794
     - 197
     - 165
   * - 1.00
     - 0.875
     - 305
     - 285
     - 0.813
     - 214
     - 176
   * - 1.25
     - 0.887
     - 321
     - 297
     - 0.829
     - 226
     - 183
   * - 1.50
     - 0.898
     - 332
     - 305
     - 0.844
     - 233
     - 186
   * - 2.00
     - 0.919
     - 344
     - 313
     - 0.870
     - 241
     - 182
   * - 2.50
     - 0.937
     - 349
     - 312
     - 0.894
     - 242
     - 158

Vbe is taken at Vce = 1.2 V. The peak fT lies at higher current than we use:

======================  ==========================  ==========================
Corner and bias         Peak fT                     Within 10 % of the peak
======================  ==========================  ==========================
tt, Vce = 1.2 V         349 GHz at 2.58 mA          1.20 mA to 4.51 mA
tt, Vbc = +0.36 V       313 GHz at 2.26 mA          0.99 mA to 3.18 mA
ss, Vce = 1.2 V         242 GHz at 2.31 mA          1.10 mA to 3.84 mA
ss, Vbc = +0.36 V       186 GHz at 1.62 mA          0.81 mA to 2.35 mA
======================  ==========================  ==========================

We checked the method in two ways. Taken at 40 GHz, the frequency of the kit's own
measurement, f·\|h21\| agrees with the 10 GHz figure within 1 % at tt and within 4 % at ss.
At one point (tt, 1 mA, Vce = 1.2 V) an AC sweep of f·\|h21\| stays within 0.5 % of 305 GHz
from 6 GHz to 60 GHz and rises above 100 GHz, so the plain unity crossing of \|h21\| (377 GHz
there) overstates fT by about a quarter and is not used. The same script run on an Nx = 4
device at tt and Vce = 1.2 V peaks at 349.5 GHz (353.1 GHz from 40 GHz) at 10.2 mA, against
the target of 350 GHz and the minimum of 300 GHz for AE = 4 × (0.07 × 0.9) µm² in the SG13G2
Process Specification, 3.1 npn13g2.

The curves support I_unit = 1.0 mA. At 1.0 mA an on-side switch runs within 10 % of its peak
fT at both corners (285 of 313 GHz at tt, 176 of 186 GHz at ss), and the peak would cost 1.6
to 2.3 times the current for 6 % to 10 % more fT. The current is also held below the peak on
purpose. At ss the on-side fT falls steeply past 2 mA (158 GHz at 2.5 mA), and the unit tail
runs up to 18 % high at the bcs resistor corner (below), which at 1.0 mA still lands on the
flat part of the curve. The follower current of 0.3 mA gives a follower Vbe of about 0.82 V at
tt, which is the level spacing used below.

Unit tail at the resistor corners
---------------------------------

The device script also runs the extracted bias_vcs with a unit tail (npn13G2 of Nx = 1 over
one Runit) at each rppd corner. The degeneration voltage hardly moves, as the plan expects,
and the current follows the sheet resistance.

==========================  ======  ======  ===========  =========
Point                       HBT     rppd    I_unit (mA)  Vdeg (mV)
==========================  ======  ======  ===========  =========
3.3 V, 27 °C                typ     bcs     1.139        375.3
3.3 V, 27 °C                typ     typ     1.041        373.0
3.3 V, 27 °C                typ     wcs     0.958        371.0
3.135 V, 125 °C             wcs     bcs     1.095        360.7
3.135 V, 125 °C             wcs     typ     0.999        358.5
3.135 V, 125 °C             wcs     wcs     0.919        356.8
3.465 V, 125 °C             typ     bcs     1.184        389.4
3.465 V, −40 °C             typ     bcs     1.171        387.8
==========================  ======  ======  ===========  =========

Against typ rppd, bcs raises the unit tail by 9.4 % and wcs lowers it by 8.0 % at tt. The
tail-current rows hold I_unit within ±15 % and are judged at tt and ss, where the unit tail
lies between 0.91 and 1.08 mA over every supply and temperature of the levels grid. Note that
the bcs corner at 3.465 V takes it to 1.18 mA, outside ±15 %, because Vdeg rises about 13 mV
with the supply (bias_vcs feeds its amplifier from VCC). The rail study takes its current at
bcs, so it sees this, but a tail-current row run at bcs and 3.465 V would fail.

Swing and the three rules
-------------------------

The swing of every output is the Vdeg of its bias cell: 369.7 mV at tt and 352.9 mV at ss, and
352.9 mV to 382.5 mV over the 18 points of dc_bias_vcs (doc/cells.rst). The pair bench builds
one-level switches of two units (Nx = 2, 2 mA, as cml_buf), of one unit (Nx = 1, 1 mA, as the
one-unit cells) and of one-unit switches on two unit tails (Nx = 1, 2 mA, as the latches of
cml_dff) from kit devices on VCS, drives them around the output common mode of a driver
(VCC − Vdeg/2), sweeps the input differential over ±0.4 V and takes the full-switching
differential where 98 % of the tail reaches one side, the wider of the two sides. The margin
columns are Vdeg of dc_bias_vcs over the full switching.

========================  ===========  ===========  ===========  ==============  ======  ======  ======
Point                     Full switch  Full switch  Full switch  Vdeg of         Margin  Margin  Margin
                          Nx = 2 (mV)  Nx = 1 (mV)  Nx = 1,      dc_bias_vcs     Nx = 2  Nx = 1  Nx = 1,
                                                    2 mA (mV)    (mV)                            2 mA
========================  ===========  ===========  ===========  ==============  ======  ======  ======
tt                        133.8        134.2        163.1        369.7           2.76    2.75    2.27
ss                        173.0        173.4        205.2        352.9           2.04    2.03    1.72
typ, −40 °C, 3.135 V      109.1        109.6        138.3        357.1           3.27    3.26    2.58
typ, 125 °C, 3.135 V      169.2        169.6        197.3        354.4           2.09    2.09    1.80
typ, 125 °C, 3.465 V      171.6        172.1        201.8        382.5           2.23    2.22    1.90
wcs, −40 °C, 3.135 V      114.3        114.8        148.7        355.4           3.11    3.09    2.39
wcs, 27 °C, 3.135 V       137.2        137.6        170.1        354.6           2.59    2.58    2.08
wcs, 125 °C, 3.465 V      175.8        176.3        210.5        381.9           2.17    2.17    1.81
========================  ===========  ===========  ===========  ==============  ======  ======  ======

The 2 mA column was printed by the same command once the bench had its third pair, and the
other columns came out as before.

The margin is Vdeg over the full-switching differential, so it is the margin that each output
gives the input it drives, for a two-unit input (Nx = 2) and for a one-unit input (Nx = 1).
The pair bench also prints it from the swing of its own switches (margin_nx2, margin_nx1),
which comes out within 0.02 of the table. The least margin over all 18 points is 2.03, for a
one-unit input at ss. The full-switching differential follows the temperature and barely the
supply (1.1 mV to 1.4 mV for each 0.165 V step).

The plan's three rules then bound Vsw as follows.

1. Output swing at least 1.5 times the full-switching differential of the pair it drives. The
   widest is the densest receiving pair of the library, Nx = 1 switches on two unit tails
   (2 mA) as in the latches of cml_dff, where series resistance and high injection widen the
   differential: 163.1 mV at tt and 205.2 mV at ss, against 134.2 and 173.4 mV for Nx = 1 at
   1 mA. Every driver of cml_dff must therefore swing at least 245 mV at tt and 308 mV at ss,
   and 316 mV at the widest of the 18 points (210.5 mV, wcs, 125 °C, 3.465 V). Each DC bench
   of a cell that can drive cml_dff's D or CLK pair sweeps such a pair on a bias cell of its
   own and prints margin_dff, its least swing over that pair's full switching, which the rows
   margin_dff_CELL hold at 1.5 or more. ``signoff sim signoff/apexcml.toml dc_CELL --corner
   tt,ss`` gave 2.27 and 1.72 for cml_buf, 2.26 and 1.71 for cml_and2, and 2.23 and 1.64 for
   ecl_nor4. cml_dff's own margin is taken on its D pair, the same kind of pair.
2. ECL steering of 90 % or more in every input state: on the extracted ecl_nor4 (reference
   Nx = 4, inputs at VCC and VCC − 0.36 V), the window study finds that every state steers
   90 % when a low input sits 85.4 mV below VBB and a high input 159.9 mV above it at ss,
   245 mV in all (64.3 and 124.2 mV, 189 mV, at tt). The widest need over the 18 points is
   86.1 and 162.6 mV, 249 mV (wcs, 125 °C, 3.465 V). With VBB at VCC − 0.219 V, the least
   steering is 0.993 at tt, 0.976 at ss and 0.975 at the worst point (doc/cells.rst,
   ecl_nor4).
3. On-side base-collector forward bias at most 0.4 V: the on-side base sits at VCC and its
   collector one load drop lower, so the forward bias is the swing itself. The pair bench
   prints it as vbc_on_nx2_v and vbc_on_nx1_v. It is at most 0.382 V over the 18 points
   (typ, 125 °C, 3.465 V), and bcs rppd adds about 3 mV to Vdeg.

Vsw = 360 mV stands. It lies between the 316 mV that rule 1 needs at the densest pair (249 mV
for rule 2) and the 400 mV of rule 3,
and the Vdeg that bias_vcs actually makes (352.9 mV to 382.5 mV, 389.4 mV at bcs and
3.465 V) stays inside both and inside the swing rows (324 mV to 396 mV).

Fill resistors and tail headroom
--------------------------------

The levels bench builds the two fills from kit devices on a bias_vcs of their own, in every
input state: a one-level switch of two units with 4 Runit/m (four segments of Runit/2, as
cml_buf) and a two-level AND of one unit with 1.5 Runit/m (three segments of Runit/2), B on
level 2 through a follower at 0.3 mA, its return through a cascode on VCC. The table gives
the least tail collector-emitter voltage over the states (fill1_tail_vce_min_v,
fill2_tail_vce_min_v). Both fills hold the tail at the same Vce in every state, so the
largest values equal the least.

========================  ==============  ==============  ==============  ==============
Point                     1 level, 4      2 levels, 1.5   Three-level     Same, load at
                          Runit/m (V)     Runit/m (V)     headroom (mV)   2 × Rdeg (mV)
========================  ==============  ==============  ==============  ==============
tt                        0.573           0.669           102.0           289.0
ss                        0.559           0.690           175.2           353.9
typ, −40 °C, 3.135 V      0.426           0.434           −178.5          −28.5
typ, −40 °C, 3.3 V        0.525           0.565           −58.8           127.9
typ, −40 °C, 3.465 V      0.627           0.697           91.8            284.8
typ, 27 °C, 3.135 V       0.479           0.541           −46.3           133.3
typ, 27 °C, 3.465 V       0.671           0.798           251.7           445.1
typ, 125 °C, 3.135 V      0.563           0.711           212.1           391.4
typ, 125 °C, 3.465 V      0.745           0.963           507.4           701.0
typ, 125 °C, 3.3 V        0.652           0.836           359.3           545.9
wcs, −40 °C, 3.135 V      0.425           0.420           −189.2          −55.2
wcs, −40 °C, 3.3 V        0.520           0.548           −84.9           100.1
wcs, −40 °C, 3.465 V      0.619           0.679           63.8            256.5
wcs, 27 °C, 3.135 V       0.476           0.524           −75.3           102.2
wcs, 27 °C, 3.3 V         0.567           0.650           71.0            257.3
wcs, 27 °C, 3.465 V       0.662           0.778           219.8           412.9
wcs, 125 °C, 3.3 V        0.646           0.814           321.8           508.0
wcs, 125 °C, 3.465 V      0.736           0.939           469.2           662.6
========================  ==============  ==============  ==============  ==============

Both fills keep the tail between 0.420 V and 0.963 V at every point, inside the 0.3 V and
1.6 V limits. The coldest low-supply points are the tightest (0.420 V with 1.5 Runit/m at wcs,
−40 °C, 3.135 V), because a real level costs a Vbe that grows by about 0.13 V from 27 °C to
−40 °C while a fill segment costs a fixed share of Vdeg. This agrees with the probe decks of
the design review (P1), which used 30-square pull-downs on the followers instead of 0.3 mA.
The drawn cml_buf's own tail figure comes from dc_cml_buf.

Three-level headroom
--------------------

The stack is a three-level AND of unit devices: A on level 1, B on level 2 through a follower,
and C on level 3 through a follower and one diode below it, each follower pulled down by an
ideal 0.3 mA, and both returns through cascodes on VCC. It sits on a unit tail (Nx = 1 over
Runit) whose base is on VCS from a bias_vcs instance, so the headroom sees the degeneration
drop that the drawn cell makes at each point, 356 mV to 386 mV. The inputs are VCC and VCC
less the Vdeg of a replica unit tail on the same VCS. The bench prints

    headroom3_mv = level-3 common emitter − (degeneration drop + 0.3 V),

the least over the eight input states, which is the tail Vce less 0.3 V. The worst state is
A = 0, B = 0, C = 1 (headroom3_state = 1) at every point, by a few millivolts.

For the load at twice the degeneration (headroom3_ratio2_mv) the same stack sits on a unit
tail with Runit/2 in its emitter. No cell makes that VCS, so an ideal servo holds a Runit/2
replica at half the replica's Vdeg, which gives it the same current and leaves the swing at
Vdeg. Where the tail is not saturated the stack gains 179 mV to 194 mV, half of Vdeg at each
point, as the plan expected.

The headroom is positive at both binding corners (102 mV at tt, 175 mV at ss), so the row
headroom_level3 holds. It is negative at 3.135 V at 27 °C and below with either model set, and
at 3.3 V at −40 °C. The second review's point (wcs, 27 °C, 3.135 V) gives −75 mV here against
its −91 mV. That deck took the common emitter on an ideal 1 mA sink and Vdeg as 0.36 V. Our
stack on a sink that copies the replica's current gives −83 mV (headroom3_ideal_mv) with a
common emitter of 0.574 V (ce3_ideal_min_v, 0.569 V in the review) and Vdeg of 357 mV. Where
the headroom is negative the real tail saturates and loses a little current, which raises the
common emitter, so headroom3_mv reads up to 53 mV less negative than the ideal-sink figure
(−189 against −242 mV at wcs, −40 °C, 3.135 V). Near zero the two agree within 8 mV.

With the load at twice the degeneration the stack is positive at every point except 3.135 V
and −40 °C (−28 mV typ, −55 mV wcs). No cell of this release uses three levels.

The L2 and L3 followers see at most 1.274 V from collector to emitter (follower_vce_max_v,
wcs, −40 °C, 3.465 V), because L3 is taken one diode below L2 and not from a second follower
on VCC.

Breakdown
---------

bias_vcs
~~~~~~~~

The figures come from the dc_bias_vcs bench over both corners at −40, 27 and 125 °C and 3.135,
3.3 and 3.465 V::

    signoff sim signoff/apexcml.toml dc_bias_vcs --corner tt,ss --at temp=-40,27,125 --at vdd=3.135,3.3,3.465 -j 8

The reverse base-emitter voltage is negative at every point, so every junction is forward
biased at DC. The least forward bias is given.

=======  ===============  ==============================  ======================  ==============================
Device   Largest Vce (V)  Where                           Reverse Vbe, most (V)   Where
=======  ===============  ==============================  ======================  ==============================
Q1       1.334            typ, 125 °C, 3.465 V            −0.743                  typ, 125 °C, 3.135 V
Q2       1.323            wcs, −40 °C, 3.465 V            −0.750                  typ, 125 °C, 3.135 V
Q3       0.860            wcs, −40 °C, 3.465 V            −0.701                  typ, 125 °C, 3.135 V
Q4       0.902            wcs, −40 °C, 3.465 V            −0.752                  typ, 125 °C, 3.135 V
=======  ===============  ==============================  ======================  ==============================

Every device stays under the 1.6 V breakdown row and the 1.4 V stretch row, and no base-emitter
junction comes near the 1.0 V reverse limit.

cml_buf
~~~~~~~

The cml_buf figures come from the DC bench dc_cml_buf, which sets both input states on the
extracted cell, over the same 18 points::

    signoff sim signoff/apexcml.toml dc_cml_buf --corner tt,ss --at temp=-40,27,125 --at vdd=3.135,3.3,3.465 -j 8

=======================  ===============  ==================  ======================  ==================
Device                   Largest Vce (V)  Where               Reverse Vbe, most (V)   Where
=======================  ===============  ==================  ======================  ==================
XQ1 (switch, A)          0.943            wcs, −40 °C, 3.465  −0.439                  typ, 125 °C, 3.135
XQ2 (switch, A_N)        0.943            wcs, −40 °C, 3.465  −0.439                  typ, 125 °C, 3.135
XQ3 (tail)               0.751            typ, 125 °C, 3.465  −0.798                  typ, 125 °C, 3.135
=======================  ===============  ==================  ======================  ==================

The off switch keeps about 0.44 V of forward bias, the swing less than its Vbe, so no junction
of cml_buf is reverse biased. The least tail Vce is 0.430 V (wcs, −40 °C, 3.135 V).

ecl_nor4
~~~~~~~~

The ecl_nor4 figures come from its DC bench dc_ecl_nor4, which sets all 16 input states on the
extracted cell with VBB at VCC − 0.219 V, over the same 18 points::

    signoff sim signoff/apexcml.toml dc_ecl_nor4 --corner tt,ss --at temp=-40,27,125 --at vdd=3.135,3.3,3.465 -j 8

=======================  ===============  ==================  ======================  ==================
Device                   Largest Vce (V)  Where               Reverse Vbe, most (V)   Where
=======================  ===============  ==================  ======================  ==================
XQ1–4 (inputs)           1.103            wcs, −40 °C, 3.465  −0.380                  typ, 125 °C, 3.135
XQ5 (reference)          0.943            wcs, −40 °C, 3.465  −0.508                  typ, 125 °C, 3.135
XQ6 (tail)               1.004            typ, 125 °C, 3.465  −0.797                  typ, 125 °C, 3.135
=======================  ===============  ==================  ======================  ==================

An off input sees VCC on its collector and one reference Vbe below VBB on its emitter, so it
carries the largest Vce. No junction of ecl_nor4 is reverse biased, and the least tail Vce is
0.440 V (typ, −40 °C, 3.135 V).

Supply ramp
-----------

dc_bias_vcs also starts the supply from 0 V over a 10 ns ramp with its sixteen client loads on
VCS. Over the same 18 points the bias devices peak at 1.334 V (Q1) and 1.334 V (Q2, wcs,
−40 °C, 3.465 V), and VCS is within 2 mV of its final value 26 ns to 31 ns after the ramp
starts. Those clients are single tail devices with a collector resistor, and the bench prints
only the voltages of the bias cell's own devices, so it does not show what a client cml_buf's
tail and switches see while VCS settles, which is what the design review's P4 asked for. The
ramp study stays on the pending list until a bench prints those.
