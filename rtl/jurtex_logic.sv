// Jurtex lane logic

module jurtex_logic (
  input  logic        wclk,
  input  logic        wclk_sym, // wclk itself, tied at the top; clocks only the sym launch registers
  input  logic        rst_n,
  input  logic        rate3g,   // static, set with the phase source and changed only under reset
  input  logic [23:0] tx_data,  // bit 0 sent first; bits 23:16 are unused at 2 Gb/s
  input  logic        reg_write,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [95:0] sym,      // stream k's mux24to4 inputs d0 .. d23 on sym[24 k +: 24]
  output logic [3:0]  pu_code,
  output logic [3:0]  pd_code,
  output logic [3:0]  rep_pu_code,
  output logic [3:0]  rep_pd_code,
  output logic        rep_pu_en,
  output logic        rep_pd_en,
  output logic        rep_pu_plus,
  output logic        rep_pu_minus,
  output logic        rep_pd_plus,
  output logic        rep_pd_minus,
  output logic        cmp_clk,
  input  logic        cmp_out,
  output logic        locked,
  output logic        cal_error
);

  localparam logic [1:0] SOURCE_PRBS7 = 2'd1;
  localparam logic [1:0] SOURCE_PRBS31 = 2'd2;

  logic [1:0] reset_sync;
  logic reset_n;
  logic early_reset_n;
  logic rate;
  logic [7:0][9:0] taps;
  logic [1:0] ffe_mode;
  logic [1:0] data_source;
  logic cal_enable;
  logic cal_restart;
  logic [23:0] prbs7_word;
  logic [23:0] prbs31_word;
  logic [23:0] word;
  logic [23:0][3:0] codes;
  logic [95:0] sym_order;
  logic [31:0] early_sym;
  logic [63:0] late_sym;
  logic start_pull_up;
  logic start_pull_down;
  logic tracking;
  logic freeze;
  logic step_done;
  logic step_fault;

  // Release reset on a wclk edge
  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Release the falling-edge launch registers on the falling edge before reset_n rises
  // Their reset then comes from a falling-edge flop and has a whole word to reach them.
  always_ff @(negedge wclk or negedge rst_n)
    if (!rst_n)
      early_reset_n <= 1'b0;
    else
      early_reset_n <= reset_sync[0];

  // Take the rate while reset is held
  // rate3g changes only under reset and settles words before rst_n is released, so the flop
  // needs no synchroniser and no reset of its own. It loads until the first edge after release.
  always_ff @(posedge wclk)
    if (!reset_sync[0])
      rate <= rate3g;

  jurtex_regs registers (
    .wclk, .rst_n(reset_n), .reg_write, .reg_addr, .reg_wdata, .reg_rdata, .taps, .ffe_mode,
    .data_source, .cal_enable, .cal_restart, .pu_code, .pd_code, .locked, .cal_error,
    .rate3g(rate)
  );

  // Select the data source
  jurtex_prbs #(.LENGTH(7), .TAP(6)) prbs7 (
    .wclk, .rst_n(reset_n), .rate3g(rate), .run(data_source == SOURCE_PRBS7), .word(prbs7_word)
  );

  jurtex_prbs #(.LENGTH(31), .TAP(28)) prbs31 (
    .wclk, .rst_n(reset_n), .rate3g(rate), .run(data_source == SOURCE_PRBS31), .word(prbs31_word)
  );

  always_comb
    case (data_source)
      SOURCE_PRBS7: word = prbs7_word;
      SOURCE_PRBS31: word = prbs31_word;
      default: word = tx_data;
    endcase

  jurtex_ffe ffe (.wclk, .rst_n(reset_n), .rate3g(rate), .word, .taps, .mode(ffe_mode), .codes);

  // Map code bit k of symbol 4 g + j to stream k, input 4 g + (j + 1) % 4
  for (genvar stream = 0; stream < 4; stream++) begin : streams
    for (genvar group = 0; group < 6; group++) begin : groups
      for (genvar slot = 0; slot < 4; slot++) begin : slots
        assign sym_order[24 * stream + 4 * group + (slot + 1) % 4] = codes[4 * group + slot][stream];
      end
    end
  end

  // Launch groups 0 and 1 on the falling edge and groups 2 and up on the next rising edge
  // Groups 4 and 5 are idle at 2 Gb/s and held low. These registers take wclk through their own
  // port so that clock tree synthesis gives them a short tree of their own: behind the core's
  // tree, group 2 could not reach rank 1 in the 3.33 ns it has at 3 Gb/s.
  always_ff @(negedge wclk_sym or negedge early_reset_n)
    if (!early_reset_n)
      early_sym <= '0;
    else
      for (int stream = 0; stream < 4; stream++)
        early_sym[8 * stream +: 8] <= sym_order[24 * stream +: 8];

  always_ff @(posedge wclk_sym or negedge reset_n)
    if (!reset_n)
      late_sym <= '0;
    else
      for (int stream = 0; stream < 4; stream++)
        late_sym[16 * stream +: 16] <= {rate ? sym_order[24 * stream + 16 +: 8] : 8'd0,
                                        sym_order[24 * stream + 8 +: 8]};

  always_comb
    for (int stream = 0; stream < 4; stream++)
      sym[24 * stream +: 24] = {late_sym[16 * stream +: 16], early_sym[8 * stream +: 8]};

  // Calibrate the driver impedance
  jurtex_seq sequencer (
    .wclk, .rst_n(reset_n), .cal_enable, .cal_restart, .step_done, .step_fault, .start_pull_up,
    .start_pull_down, .tracking, .freeze, .locked, .cal_error
  );

  jurtex_zcal loop (
    .wclk, .rst_n(reset_n), .start_pull_up, .start_pull_down, .tracking, .freeze, .step_done,
    .step_fault, .pu_code, .pd_code, .rep_pu_code, .rep_pd_code, .rep_pu_en, .rep_pd_en,
    .rep_pu_plus, .rep_pu_minus, .rep_pd_plus, .rep_pd_minus, .cmp_clk, .cmp_out
  );

endmodule
