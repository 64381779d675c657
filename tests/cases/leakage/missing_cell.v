module tiny(a, clk, q);
  input a;
  wire a;
  input clk;
  wire clk;
  output q;
  wire q;
  wire [1:0] inner;
  tiny_inv first (
    .A(a),
    .Y(inner[0])
  );
  tiny_inv second (
    .A(inner[0]),
    .Y(inner[1])
  );
  tiny_xor gate (
    .A(inner[1]),
    .B(a),
    .Y(d)
  );
  tiny_flop flop (
    .CLK(clk),
    .D(d),
    .Q(q)
  );
endmodule
