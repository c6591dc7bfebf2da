* cml_dff: Q = D at the rising edge of CLK, master and slave latches of two unit tails each
.SUBCKT cml_dff D D_N CLK CLK_N Q Q_N VCS VBB VCC VEE
* clock followers to level 2, two pull-down segments each, at four times the current of cml_and2's
* followers: each drives the clock pairs of both latches
XQ1 VCC CLK CK2 VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 VCC CLK_N CKN2 VEE npn13G2 Nx=1 le=0.9u we=0.07u
XR1 CK2 PC VEE rppd w=1u l=3.75u b=0
XR2 PC VEE VEE rppd w=1u l=3.75u b=0
XR3 CKN2 PCN VEE rppd w=1u l=3.75u b=0
XR4 PCN VEE VEE rppd w=1u l=3.75u b=0
* master: tracks D while CLK is low, holds while CLK is high
XQ3 MT CKN2 ME VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ4 MH CK2 ME VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ5 M_N D MT VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ6 M D_N MT VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ7 M_N M MH VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ8 M M_N MH VEE npn13G2 Nx=1 le=0.9u we=0.07u
XR5 VCC M_N VEE rppd w=2u l=1.12u b=0
XR6 VCC M VEE rppd w=2u l=1.12u b=0
* master fill of 1.5 Runit/2, three quarter-unit segments, and its tail of two units
XR7 ME MF1 VEE rppd w=4u l=1.12u b=0
XR8 MF1 MF2 VEE rppd w=4u l=1.12u b=0
XR9 MF2 MTC VEE rppd w=4u l=1.12u b=0
XQ9 MTC VCS MTE VEE npn13G2 Nx=2 le=0.9u we=0.07u
XR10 MTE VEE VEE rppd w=2u l=1.12u b=0
* slave: tracks the master while CLK is high, holds while CLK is low
XQ10 ST CK2 SE VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ11 SH CKN2 SE VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ12 Q_N M ST VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ13 Q M_N ST VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ14 Q_N Q SH VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ15 Q Q_N SH VEE npn13G2 Nx=1 le=0.9u we=0.07u
XR11 VCC Q_N VEE rppd w=2u l=1.12u b=0
XR12 VCC Q VEE rppd w=2u l=1.12u b=0
* slave fill and tail
XR13 SE SF1 VEE rppd w=4u l=1.12u b=0
XR14 SF1 SF2 VEE rppd w=4u l=1.12u b=0
XR15 SF2 STC VEE rppd w=4u l=1.12u b=0
XQ16 STC VCS STE VEE npn13G2 Nx=2 le=0.9u we=0.07u
XR16 STE VEE VEE rppd w=2u l=1.12u b=0
.ENDS
