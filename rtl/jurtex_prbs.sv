// PRBS word generator

module jurtex_prbs #(
  parameter int LENGTH = 7,  // x^LENGTH + x^TAP + 1
  parameter int TAP = 6
) (
  input  logic        wclk,
  input  logic        rst_n,
  input  logic        rate3g,  // 24 bits a word when high, else 16 in word[15:0]
  input  logic        run,     // advance one word a cycle, else hold the seed
  output logic [23:0] word     // next bits, bit 0 sent first
);

  logic [LENGTH-1:0] state;
  logic [24:0][LENGTH-1:0] steps;

  // Step the Fibonacci register 24 times
  // The oldest bit sits at the top of the state and goes out first.
  assign steps[0] = state;
  for (genvar bit_index = 0; bit_index < 24; bit_index++) begin : order
    assign steps[bit_index + 1] = {steps[bit_index][LENGTH-2:0],
                                   steps[bit_index][LENGTH-1] ^ steps[bit_index][TAP-1]};
    if (bit_index < 16) begin : low
      assign word[bit_index] = steps[bit_index][LENGTH-1];
    end else begin : high
      assign word[bit_index] = rate3g & steps[bit_index][LENGTH-1];
    end
  end

  // Seed with all ones
  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n)
      state <= '1;
    else if (run)
      state <= rate3g ? steps[24] : steps[16];
    else
      state <= '1;

endmodule
