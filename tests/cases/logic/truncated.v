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
    