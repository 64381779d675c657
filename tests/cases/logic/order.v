/* A two-flop order over the kit's cells, written for the tests */
module gavot_seq(clk, rst_n, en_1v8, bias_good_1v8, bias_on, start_hold);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input en_1v8;
  wire en_1v8;
  input bias_good_1v8;
  wire bias_good_1v8;
  output bias_on;
  wire bias_on;
  output start_hold;
  wire start_hold;
  wire gated;
  wire bias_b;
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK(clk),
    .GATE(rst_n),
    .GCLK(gated)
  );
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .CLK(gated),
    .D(en_1v8),
    .Q(bias_on),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(bias_on),
    .Y(bias_b)
  );
  sky130_fd_sc_hd__dfstp_1 _3_ (
    .CLK(gated),
    .D(bias_b),
    .Q(start_hold),
    .SET_B(rst_n)
  );
endmodule
