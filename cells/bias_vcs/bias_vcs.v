// bias_vcs: analog bias cell, no logic
module bias_vcs (VCS, VBB);
  output VCS;
  inout VBB;
endmodule
