* bias_vcs: tail-source base voltage VCS for a bias group of up to 16 cells
.SUBCKT bias_vcs_open VCS VBB VCC VEE sense sb
* follower
XQ1 fcol drive VCS VEE npn13G2 Nx=1 le=0.9u we=0.07u
XR1 VCC fcol VEE rppd w=1u l=9u b=0
* Top plate (TopMetal1) on VEE, so it can share the VEE power tap.
XC1 VEE VCS cap_cmim w=15u l=15u
* amplifier and its clamp diode
XQ2 sink sb VEE VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ4 drive drive sink VEE npn13G2 Nx=1 le=0.9u we=0.07u
XR2 VCC drive VEE rppd w=1u l=10.5u b=0
XC2 drive sense cap_cmim w=10u l=10u
* delta-Vbe diode
XQ3 sense sense delta VEE npn13G2 Nx=1 le=0.9u we=0.07u
XR3 delta VEE VEE rppd w=1u l=1.12u b=0
* divider, three units over nine
XR4 VCS upper1 VEE rppd w=1u l=1.12u b=0
XR5 upper1 upper2 VEE rppd w=1u l=1.12u b=0
XR6 upper2 sense VEE rppd w=1u l=1.12u b=0
XR7 sense lower1 VEE rppd w=1u l=1.12u b=0
XR8 lower1 lower2 VEE rppd w=1u l=1.12u b=0
XR9 lower2 lower3 VEE rppd w=1u l=1.12u b=0
XR10 lower3 lower4 VEE rppd w=1u l=1.12u b=0
XR11 lower4 lower5 VEE rppd w=1u l=1.12u b=0
XR12 lower5 lower6 VEE rppd w=1u l=1.12u b=0
XR13 lower6 lower7 VEE rppd w=1u l=1.12u b=0
XR14 lower7 lower8 VEE rppd w=1u l=1.12u b=0
XR15 lower8 VEE VEE rppd w=1u l=1.12u b=0
.ENDS
