module top (a, sleep, x);
  input a;
  input sleep;
  output x;

  sky130_fd_sc_hd__lpflow_isobufkapwr_1 u1 (.A(a), .SLEEP(sleep), .X(x));
endmodule
