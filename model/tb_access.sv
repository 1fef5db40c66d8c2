// Read access of the Cambra model: write a word of zeros and a word of ones, then read both.
`timescale 1ns/1ps

module tb_access;

  logic       clk = 1'b0;
  logic [4:0] address = 5'd0;
  logic       write = 1'b1;
  logic [7:0] data = 8'h00;
  logic [7:0] q;
  real        supply;
  real        edge_ns;
  real        last_ns;

  cambra dut (.CLK(clk), .A(address), .WE(write), .D(data), .Q(q), .VDD(supply), .VDDA(supply));

  initial begin
    if (!$value$plusargs("vdd=%f", supply)) $fatal(1, "tb_access: +vdd=VALUE is missing");
  end

  always @(q) last_ns = $realtime;

  task automatic cycle(input logic we, input logic [4:0] a, input logic [7:0] d);
    #4.9 clk = 1'b1;
    edge_ns = $realtime;
    #0.1 write = we; address = a; data = d;
    #4.9 clk = 1'b0;
    #0.1;
  endtask

  // STIMULUS
  // Far row, both columns of a pair, as the transistor bench reads it.
  initial begin
    #0.1 write = 1'b1; address = 5'd30; data = 8'h00;
    cycle(1'b1, 5'd31, 8'hff);
    cycle(1'b0, 5'd30, 8'h00);
    cycle(1'b0, 5'd31, 8'h00);
    if (q !== 8'h00) $fatal(1, "tb_access: word 30 read %h, not 00", q);
    cycle(1'b0, 5'd31, 8'h00);
    if (q !== 8'hff) $fatal(1, "tb_access: word 31 read %h, not ff", q);
    $display("model_access_ns = %.4f", last_ns - edge_ns);
    $display("model_equation_ns = %.4f", dut.access_ns);
    $display("model_bitline_ns = %.4f", dut.bitline_ns);
    $display("model_array_na = %.4f", dut.array_na);
    $display("model_periphery_na = %.4f", dut.i_periphery_na);
    $display("model_macro_na = %.4f", dut.macro_na);
    $finish;
  end

endmodule
