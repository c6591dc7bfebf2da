// cml_buf: Y = A on a differential pair
module cml_buf (A, A_N, Y, Y_N);
  input A, A_N;
  output Y, Y_N;

  buf (Y, A);
  buf (Y_N, A_N);
endmodule
