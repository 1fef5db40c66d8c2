// Cambra control: input latches, access phases, precharge, write enables and output latches.
module cambra_ctrl (
    input  logic       CLK,
    input  logic [4:0] A,
    input  logic       WE,
    input  logic [7:0] D,
    input  logic       RWLR,   // replica wordline
    input  logic [7:0] DO,     // column mux outputs
    output logic [4:1] AL,     // latched row address
    output logic       WPH,
    output logic       RPH,
    output logic       SEL,
    output logic       SELB,
    output logic       WEN0,
    output logic       WEN1,
    output logic [7:0] DL,
    output logic [7:0] DLB,
    output logic       PCH_B,
    output logic [7:0] Q
);

  // LATCH ENABLE AND PRECHARGE
  // The latches reopen and the precharge returns only once CLK is low and
  // the replica wordline has fallen, so every real wordline is closed first.
  logic le_raw;
  logic le;
  logic pch_raw;

  // The NOR is placed by hand to keep the path from CLK to the latch gates
  // at three stages.
  sg13g2_nor2_2 u_le_nor (.Y(le_raw), .A(CLK), .B(RWLR));
  sg13g2_buf_4 u_le_buf (.X(le), .A(le_raw));              // 14 latch gates

  assign pch_raw = ~le_raw;
  sg13g2_buf_8 u_pch_buf (.X(PCH_B), .A(pch_raw));         // 48 precharge gates, about 100 fF

  // HOLD DELAY
  // The inputs move 0.1 ns after CLK rises, which is about when the latch
  // gates fall at tt, so every input passes four kit delay stages first.
  logic [13:0] inputs;
  logic [13:0] inputs_delayed;

  assign inputs = {D, WE, A};

  for (genvar i = 0; i < 14; i++) begin : g_hold
    sg13g2_dlygate4sd1_1 u_hold (.X(inputs_delayed[i]), .A(inputs[i]));
  end

  // INPUT LATCHES
  logic       a0_latched;
  logic       we_latched;
  logic [7:0] d_latched;

  always_latch begin
    if (le) begin
      a0_latched <= inputs_delayed[0];
      AL         <= inputs_delayed[4:1];
      we_latched <= inputs_delayed[5];
      d_latched  <= inputs_delayed[13:6];
    end
  end

  // ACCESS PHASES
  logic wph_raw;
  logic rph_raw;

  assign wph_raw = CLK & we_latched;
  assign rph_raw = CLK & ~we_latched;

  sg13g2_buf_4 u_wph_buf (.X(WPH), .A(wph_raw));           // 17 NAND3 inputs
  sg13g2_buf_8 u_rph_buf (.X(RPH), .A(rph_raw));           // 17 NAND3 inputs and 8 latch gates

  // WRITE ENABLES AND DATA
  logic wen0_raw;
  logic wen1_raw;

  assign wen0_raw = wph_raw & ~a0_latched;
  assign wen1_raw = wph_raw & a0_latched;

  sg13g2_buf_4 u_wen0_buf (.X(WEN0), .A(wen0_raw));        // 8 write ports, even columns
  sg13g2_buf_4 u_wen1_buf (.X(WEN1), .A(wen1_raw));        // 8 write ports, odd columns

  for (genvar b = 0; b < 8; b++) begin : g_data
    sg13g2_buf_1 u_dl_buf (.X(DL[b]), .A(d_latched[b]));
    sg13g2_inv_1 u_dlb_inv (.Y(DLB[b]), .A(d_latched[b]));
  end

  // COLUMN SELECT
  sg13g2_buf_2 u_sel_buf (.X(SEL), .A(a0_latched));        // 8 mux gates
  sg13g2_inv_2 u_selb_inv (.Y(SELB), .A(a0_latched));

  // OUTPUT LATCHES
  always_latch begin
    if (RPH) Q <= DO;
  end

endmodule
