// abut_array: abutment test array of cml_buf and bias_vcs, no logic of its own
module abut_array ();
endmodule
