// Cambra real-number model: the control logic around an array whose read access and retention current are sums of measured stages.
`timescale 1ns/1ps

module cambra (
    input  logic       CLK,
    input  logic [4:0] A,
    input  logic       WE,
    input  logic [7:0] D,
    output logic [7:0] Q,
    input  real        VDD,
    input  real        VDDA
);

  // STAGES OF THE READ ACCESS
  real t_clock_ns;      // CLK to RPH, control and clock buffers
  real t_wordline_ns;   // RPH to the far read wordline at half VDD
  real c_rbl_ff;        // read bitline, wire and devices, over the swing to the trip
  real v_trip_v;        // sense inverter trip
  real i_read_ua;       // read stack less keeper, averaged over the swing
  real t_sense_ns;      // RBL at the trip to SO at half VDD
  real t_mux_ns;        // SO to DO
  real t_latch_ns;      // DO to Q through the open output latch

  // RETENTION CURRENT OF ONE CELL OR PORT
  real i_core_na;       // storage core from VDDA
  real i_wbl_na;        // write bitline through the off pass gate
  real i_wblb_na;
  real i_rbl_na;        // read bitline through the off read stack
  real i_rdport_na;     // read port, one for each column
  real i_wrport_na;     // write port, one for each column
  real i_periphery_na;  // control, decoder and column mux

  real v_hold_min_v;    // lowest array supply at which the model keeps its data

  real bitline_ns;
  real access_ns;
  real cells_na;
  real array_na;
  real macro_na;

  // PARAMETERS
  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "cambra model: +%s=VALUE is missing", name);
    return value;
  endfunction

  initial begin
    t_clock_ns     = required("t_clock_ns");
    t_wordline_ns  = required("t_wordline_ns");
    c_rbl_ff       = required("c_rbl_ff");
    v_trip_v       = required("v_trip_v");
    i_read_ua      = required("i_read_ua");
    t_sense_ns     = required("t_sense_ns");
    t_mux_ns       = required("t_mux_ns");
    t_latch_ns     = required("t_latch_ns");
    i_core_na      = required("i_core_na");
    i_wbl_na       = required("i_wbl_na");
    i_wblb_na      = required("i_wblb_na");
    i_rbl_na       = required("i_rbl_na");
    i_rdport_na    = required("i_rdport_na");
    i_wrport_na    = required("i_wrport_na");
    i_periphery_na = required("i_periphery_na");
    v_hold_min_v   = required("v_hold_min_v");
    if (i_read_ua <= 0.0)
      $fatal(1, "cambra model: the read stack current must be positive");
    if (v_hold_min_v <= 0.0)
      $fatal(1, "cambra model: the hold limit must be positive");
  end

  // READ ACCESS AND RETENTION CURRENT
  // The read bitline falls from VDD to the sense trip at the stack's average current.
  always_comb begin
    bitline_ns = c_rbl_ff * (VDD - v_trip_v) / i_read_ua;
    access_ns  = t_clock_ns + t_wordline_ns + bitline_ns + t_sense_ns + t_mux_ns + t_latch_ns;
    cells_na   = 256.0 * (i_core_na + i_wbl_na + i_wblb_na + i_rbl_na);
    array_na   = cells_na + 16.0 * (i_rdport_na + i_wrport_na);
    macro_na   = array_na + i_periphery_na;
  end

  // CONTROL
  logic [4:1] row;
  logic       wph;
  logic       rph;
  logic       sel;
  logic       selb;
  logic       wen0;
  logic       wen1;
  logic [7:0] data;
  logic [7:0] data_b;
  logic       pch_b;
  logic       rwlr;
  logic [7:0] mux_out;
  logic [7:0] q_latch;

  cambra_ctrl u_ctrl (
      .CLK(CLK), .A(A), .WE(WE), .D(D), .RWLR(rwlr), .DO(mux_out),
      .AL(row), .WPH(wph), .RPH(rph), .SEL(sel), .SELB(selb),
      .WEN0(wen0), .WEN1(wen1), .DL(data), .DLB(data_b), .PCH_B(pch_b), .Q(q_latch)
  );

  // REPLICA WORDLINE
  // Follows either phase by the wordline stage, on both edges.
  initial rwlr = 1'b0;
  always @(wph or rph) rwlr <= #(t_wordline_ns) (wph | rph);

  // ARRAY
  // A real cell always settles to one state, so the model starts every word at zero.
  logic [7:0] memory [0:31];

  initial for (int word = 0; word < 32; word++) memory[word] = 8'h00;

  function automatic void lose_all();
    for (int word = 0; word < 32; word++) memory[word] = 8'hxx;
  endfunction

  // The selected half of the addressed row takes the latched data once its write wordline is
  // open. An unknown select, row or data spoils every word, since any cell may be written.
  always @(posedge rwlr) begin
    if (wph !== 1'b0) begin
      if ((^{wph, wen0, wen1, row}) === 1'bx || (data ^ data_b) !== 8'hff)
        lose_all();
      else begin
        if (wen0) memory[{row, 1'b0}] = data;
        if (wen1) memory[{row, 1'b1}] = data;
      end
    end
  end

  // Precharged bitlines read as zero through the sense inverters; a stored one pulls its
  // bitline down and reaches DO after the wordline, bitline, sense and mux stages.
  always @(posedge rph) begin
    mux_out <= 8'h00;
    if ((^{row, sel, selb}) === 1'bx || sel === selb)
      mux_out <= #(t_clock_ns + t_wordline_ns + bitline_ns + t_sense_ns + t_mux_ns) 8'hxx;
    else
      mux_out <= #(t_clock_ns + t_wordline_ns + bitline_ns + t_sense_ns + t_mux_ns)
          memory[{row, sel}];
  end

  always @(negedge pch_b) mux_out <= 8'h00;

  initial mux_out = 8'h00;

  // OUTPUT
  always @(q_latch) Q <= #(t_latch_ns) q_latch;

  // SUPPLIES
  // The start state holds through power-up, until VDDA first reaches the hold limit. A later fall
  // below the limit loses every word, and a lost word stays unknown until it is written. An
  // access is legal only with VDDA at VDD.
  initial begin
    wait (v_hold_min_v > 0.0 && VDDA >= v_hold_min_v);  // once the parameters are read
    forever begin
      wait (VDDA < v_hold_min_v);
      lose_all();
      wait (VDDA >= v_hold_min_v);
    end
  end

  always @(posedge CLK) begin
    if (VDDA < 0.95 * VDD) begin
      lose_all();
      $display("cambra model: %0t clock edge with VDDA %.3f V below VDD %.3f V", $time, VDDA, VDD);
    end
  end

endmodule
