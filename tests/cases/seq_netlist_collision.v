/* two cells of the sequencer's kind, with the escaped names and attributes that Yosys writes */
module niaquad_seq(clk, pd, amp_ok, bias_en, run, ready);
  input clk;
  wire clk;
  input pd;
  input amp_ok;
  output bias_en;
  output run;
  output ready;
  wire \state[0] ;
  wire \state_0_ ;
  (* src = "rtl/niaquad_seq.sv:70.5" *)
  sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_  (
    .CLK(clk),
    .D(amp_ok),
    .Q(\state[0] ),
    .RESET_B(pd)
  );
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(\state_0_ ),
    .Y(bias_en)
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(bias_en),
    .Y(run)
  );
  sky130_fd_sc_hd__inv_1 _3_ (
    .A(bias_en),
    .Y(ready)
  );
endmodule
