/* A sequencer-shaped netlist over the kit's cells, written for the tests */
module gavot_seq(clk, rst_n, en_1v8, bias_on, start_hold);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input en_1v8;
  wire en_1v8;
  output bias_on;
  wire bias_on;
  output start_hold;
  wire start_hold;
  wire gated;
  wire en_b;
  wire bias_next;
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK(clk),
    .GATE(en_1v8),
    .GCLK(gated)
  );
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(en_1v8),
    .Y(en_b)
  );
  sky130_fd_sc_hd__nokit_1 _2_ (
    .A(en_b),
    .B(rst_n),
    .Y(bias_next)
  );
  sky130_fd_sc_hd__dfrtp_1 _3_ (
    .CLK(gated),
    .D(en_1v8),
    .Q(bias_on),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfstp_1 _4_ (
    .CLK(gated),
    .D(en_b),
    .Q(start_hold),
    .SET_B(rst_n)
  );
endmodule
