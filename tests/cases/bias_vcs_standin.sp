* stand-in for bias_vcs: VCS is 38 % of VCC behind rout, the inner nets sit at set offsets
.subckt bias_vcs VCS VBB VCC VEE
Esource source VEE VCC VEE 0.38
Rout source VCS {rout}
Cout VCS VEE 10p
Bfcol fcol VEE V = {fcol_v}
Bdrive drive VEE V = {drive_v}
Bsink sink VEE V = V(VCS, VEE) + {sink_v}
Bsense sense VEE V = V(VCS, VEE) + {sense_v}
Bdelta delta VEE V = {delta_v}
Rvbb VBB VEE 1meg
.ends
