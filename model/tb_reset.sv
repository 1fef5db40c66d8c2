// Reset test of the Cambra model: the bits still unknown after start-up.
`timescale 1ns/1ps

module tb_reset;

  localparam logic [4:0] WORD = 5'd21;
  localparam logic [7:0] VALUE = 8'hc3;

  // Every logic net starts unknown.
  logic       clk;
  logic [4:0] address;
  logic       write;
  logic [7:0] data;
  logic [7:0] q;
  real        vdd;
  real        supply;

  cambra dut (.CLK(clk), .A(address), .WE(write), .D(data), .Q(q), .VDD(vdd), .VDDA(vdd));

  // CONTROL OUTPUTS
  logic [26:0] control;

  assign control = {dut.wph, dut.rph, dut.pch_b, dut.wen0, dut.wen1, dut.sel, dut.selb,
                    dut.row, dut.data, dut.data_b};

  function automatic int unknown_bits(input logic [26:0] bits, input int width);
    int count = 0;
    for (int b = 0; b < width; b++)
      if (bits[b] !== 1'b0 && bits[b] !== 1'b1) count++;
    return count;
  endfunction

  int control_unknown;
  int output_unknown;
  int mismatches = 0;

  // START-UP
  initial begin
    if (!$value$plusargs("vdd=%f", supply)) $fatal(1, "tb_reset: +vdd=VALUE is missing");
    vdd = supply;

    // one low phase with defined inputs
    #10 clk = 1'b0;
    write = 1'b1;
    address = WORD;
    data = VALUE;
    #9.9 control_unknown = unknown_bits(control, 27);

    // write
    #0.1 clk = 1'b1;
    #0.1 write = 1'b0;
    data = ~VALUE;
    #9.9 clk = 1'b0;

    // read
    #10 clk = 1'b1;
    #0.1 write = 1'b1;
    address = ~WORD;
    #9.9 clk = 1'b0;

    // Q at the next rising edge
    #10 output_unknown = unknown_bits(27'(q), 8);
    if (output_unknown == 0 && q !== VALUE) mismatches++;

    $display("tb_reset: control_unknown %0d output_unknown %0d mismatches %0d q %b",
             control_unknown, output_unknown, mismatches, q);
    $finish(0);
  end

endmodule
