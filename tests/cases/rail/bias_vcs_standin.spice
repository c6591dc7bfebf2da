* stand-in for bias_vcs: VCS at 38 % of VCC, and 3.3 mA at 3.3 V that the cell's own current leaves out
.subckt bias_vcs VCS VBB VCC VEE
Esource VCS VEE VCC VEE 0.38
Rdraw VCC VEE 1k
Rvbb VBB VEE 1meg
.ends
