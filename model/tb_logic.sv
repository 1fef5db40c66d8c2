// Self-checking testbench of the Cambra model against a reference memory.
`timescale 1ns/1ps

module tb_logic;

  localparam real RETENTION_V = 0.8;
  localparam real LOST_V = 0.3;     // below the model's hold limit

  logic       clk = 1'b0;
  logic [4:0] address = 5'd0;
  logic       write = 1'b0;
  logic [7:0] data = 8'h00;
  logic [7:0] q;
  real        vdd;
  real        vdda;

  cambra dut (.CLK(clk), .A(address), .WE(write), .D(data), .Q(q), .VDD(vdd), .VDDA(vdda));

  // REFERENCE MEMORY
  logic [7:0] reference [0:31];
  logic [7:0] expected;          // Q due at the next rising edge
  logic       expected_known = 1'b0;
  int         seed;
  int         cycles;
  int         reads = 0;
  int         checks = 0;
  int         failures = 0;
  int         order_failures = 0;
  int         lost_reads = 0;

  initial for (int word = 0; word < 32; word++) reference[word] = 8'h00;

  // CHECK AT THE RISING EDGE
  // Q is compared on every edge once a read has been made, so a write or an idle cycle that
  // disturbs the held word counts as a failure too.
  task automatic compare();
    if (expected_known) begin
      checks++;
      if (q !== expected) begin
        failures++;
        if (failures <= 10)
          $display("tb_logic: Q is %h at %.1f ns, expected %h", q, $realtime, expected);
      end
    end
  endtask

  // LATCH AND PRECHARGE ORDER
  // The input latches may move and the precharge may turn on only while CLK is low and the
  // replica wordline has fallen, so that the written row is closed before new data arrives.
  task automatic order_failure(input string what);
    order_failures++;
    if (order_failures <= 10)
      $display("tb_logic: %s moved at %.2f ns with CLK %b and RWLR %b", what, $realtime, clk, dut.rwlr);
  endtask

  always @(dut.row or dut.data or dut.data_b or dut.sel or dut.selb)
    if (clk !== 1'b0 || dut.rwlr !== 1'b0) order_failure("a latch output");

  always @(negedge dut.pch_b)
    if (clk !== 1'b0 || dut.rwlr !== 1'b0) order_failure("PCH_B");

  // ONE ACCESS
  // The task is entered 0.1 ns after a rising edge with CLK high. The inputs change here, and
  // the access they describe starts at the next rising edge.
  task automatic access(input logic we, input logic [4:0] word, input logic [7:0] value);
    write = we;
    address = word;
    data = value;
    #9.9 clk = 1'b0;
    #10;
    compare();
    clk = 1'b1;
    if (we)
      reference[word] = value;
    else begin
      expected = reference[word];
      expected_known = 1'b1;
      reads++;
      if (reference[word] === 8'hxx) lost_reads++;
    end
    #0.1;
  endtask

  // RETENTION
  // The clock stops low after a full precharge phase, and VDDA is back at VDD well before the
  // next rising edge, because an edge below 0.95 VDD spoils the model's array.
  task automatic retention(input real level);
    #9.9 clk = 1'b0;
    #10;
    for (int step = 1; step <= 40; step++)
      #1 vdda = vdd - (vdd - level) * step / 40.0;
    #200;
    for (int step = 39; step >= 0; step--)
      #1 vdda = vdd - (vdd - level) * step / 40.0;
    #20;
  endtask

  function automatic logic [7:0] pattern(input int word);
    return 8'(word * 37 + 17);
  endfunction

  logic [7:0] row_data;
  logic [4:0] next_word;
  logic [4:0] previous;
  int         draw;

  initial begin
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "tb_logic: +vdd=VALUE is missing");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "tb_logic: +seed=N is missing");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "tb_logic: +cycles=N is missing");
    vdda = vdd;
    #0.1;

    // ASCENDING ORDER
    for (int n = 0; n < 32; n++) access(1'b1, 5'(n), pattern(n));
    for (int n = 0; n < 32; n++) access(1'b0, 5'(n), ~pattern(n));

    // DESCENDING ORDER
    for (int n = 31; n >= 0; n--) access(1'b1, 5'(n), ~pattern(n));
    for (int n = 31; n >= 0; n--) access(1'b0, 5'(n), pattern(n));

    // SAME AND INTERLEAVED WORD
    // The even and odd word of a row share the wordline and differ only in A0.
    for (int row = 0; row < 16; row++) begin
      row_data = 8'($random(seed));
      access(1'b1, 5'(2 * row), row_data);
      access(1'b0, 5'(2 * row), ~row_data);         // read after write, same word
      access(1'b1, 5'(2 * row + 1), ~row_data);
      access(1'b0, 5'(2 * row), row_data ^ 8'h0f);  // read after write, interleaved word
      access(1'b0, 5'(2 * row + 1), row_data);
      access(1'b1, 5'(2 * row), row_data ^ 8'h3c);  // write after read, interleaved word
      access(1'b0, 5'(2 * row), ~row_data);
      access(1'b1, 5'(2 * row), row_data ^ 8'hc3);  // write after read, same word
      access(1'b0, 5'(2 * row + 1), row_data);
      access(1'b0, 5'(2 * row), ~row_data);
    end

    // RETENTION ENTRY AND EXIT
    for (int n = 31; n >= 0; n--) access(1'b1, 5'(n), pattern(n) ^ 8'ha5);
    retention(RETENTION_V);
    for (int n = 0; n < 32; n++) access(1'b0, 5'(n), 8'h00);

    // SEEDED RANDOM SEQUENCE
    // Half of the addresses repeat the last word or its neighbour in the row.
    previous = 5'd0;
    for (int n = 0; n < cycles; n++) begin
      draw = $random(seed);
      case (draw[3:2])
        2'd0: next_word = previous;
        2'd1: next_word = previous ^ 5'd1;
        default: next_word = draw[8:4];
      endcase
      access(draw[0], next_word, draw[23:16]);
      previous = next_word;
    end

    // LOST RETENTION
    // Every word must then read unknown, and so must every word but the one written afterwards.
    for (int n = 0; n < 32; n++) access(1'b1, 5'(n), pattern(n));
    retention(LOST_V);
    for (int word = 0; word < 32; word++) reference[word] = 8'hxx;
    for (int n = 0; n < 32; n++) access(1'b0, 5'(n), 8'h00);
    access(1'b1, 5'd13, 8'h6b);
    access(1'b0, 5'd13, 8'h00);
    for (int n = 0; n < 32; n++) access(1'b0, 5'(n), 8'h00);

    // LAST CHECK
    #9.9 clk = 1'b0;
    #10 compare();

    $display("tb_logic: reads %0d checks %0d failures %0d order %0d lost %0d", reads, checks,
             failures, order_failures, lost_reads);
    $finish(0);
  end

endmodule
