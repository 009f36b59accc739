// Parallel FFE

module jurtex_ffe (
  input  logic             wclk,
  input  logic             rst_n,
  input  logic             rate3g,  // 24-bit words when high, 16-bit words in data[15:0] when low
  input  logic [23:0]      data,    // word after the current one, bit 0 sent first
  input  logic [7:0][9:0]  taps,    // taps[k + 1] is c_k, two's complement with nine fraction bits
  input  logic [1:0]       mode,    // 0 FFE off, 1 3-tap, 2 8-tap
  output logic [23:0][3:0] codes    // codes[i] is the DAC code of symbol i
);

  localparam logic [1:0] MODE_OFF = 2'd0;
  localparam logic [1:0] MODE_3TAP = 2'd1;

  logic [7:0][9:0] mode_weights;
  logic [7:0][9:0] staged_weights;
  logic [7:0][9:0] aligned_weights;
  logic [7:0][9:0] weights;
  logic [3:0][10:0] pair_offsets;
  logic [1:0][11:0] half_offsets;
  logic [14:0] bias;
  logic [23:0] current;
  logic [15:10] upper_current;
  logic [5:0] previous;
  logic [22:0] lower_window;
  logic [14:0] upper_window;

  function automatic logic [14:0] carry_save_sum(logic [14:0] a, logic [14:0] b, logic [14:0] c);
    return a ^ b ^ c;
  endfunction

  function automatic logic [14:0] carry_save_carry(logic [14:0] a, logic [14:0] b,
                                                   logic [14:0] c);
    return (a & b | a & c | b & c) << 1;
  endfunction

  // Pick the taps of the mode
  // FFE off is sent as a lone main cursor of 511, so y is +-511 and the code 15 or 0.
  always_comb begin
    mode_weights = taps;
    case (mode)
      MODE_OFF: begin
        mode_weights = '0;
        mode_weights[1] = 10'd511;
      end
      MODE_3TAP: mode_weights[7:3] = '0;
      default: ;
    endcase
  end

  // Sum the taps in use into C over three words, one adder a word
  // The taps pass through as many registers, so the tree sees new taps and their C together.
  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      staged_weights <= '0;
      aligned_weights <= '0;
      weights <= '0;
      pair_offsets <= '0;
      half_offsets <= '0;
      bias <= '0;
    end else begin
      staged_weights <= mode_weights;
      aligned_weights <= staged_weights;
      weights <= aligned_weights;
      for (int pair = 0; pair < 4; pair++)
        pair_offsets[pair] <= 11'(signed'(mode_weights[2 * pair]))
                              + 11'(signed'(mode_weights[2 * pair + 1]));
      for (int half = 0; half < 2; half++)
        half_offsets[half] <= 12'(signed'(pair_offsets[2 * half]))
                              + 12'(signed'(pair_offsets[2 * half + 1]));

      // The products enter the tree with their sign bits inverted, which adds 8 * 1024 to 2 S,
      // so the bias -(C + 8192) takes that out as well as C.
      bias <= 15'(-(15'(signed'(half_offsets[0])) + 15'(signed'(half_offsets[1]))
                    + 15'sd8192));
    end

  // Hold the current word and the last six bits of the previous one
  // At 2 Gb/s the top of the word and the copy that feeds sums 16 to 23 hold at zero, so
  // those sums do not toggle.
  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      current <= '0;
      upper_current <= '0;
      previous <= '0;
    end else begin
      current <= {rate3g ? data[23:16] : 8'd0, data[15:0]};
      upper_current <= rate3g ? data[15:10] : 6'd0;
      previous <= rate3g ? current[23:18] : current[15:10];
    end

  // Bits n-6 .. n+1 of every symbol n
  // lower_window[j] is bit j - 6 of the current word for symbols 0 to 15, and upper_window[j]
  // is bit j + 10 for symbols 16 to 23; bit 16 or 24 is the first bit of the next word.
  assign lower_window = {rate3g ? current[16] : data[0], current[15:0], previous};
  assign upper_window = {rate3g & data[0], current[23:16], upper_current};

  for (genvar symbol = 0; symbol < 24; symbol++) begin : sums
    logic [8:0][14:0] operands;
    logic [5:0][14:0] first;
    logic [3:0][14:0] second;
    logic [3:0][14:0] reduced;
    logic [1:0][14:0] third;
    logic [14:0] partial_sum;
    logic [14:0] partial_carry;
    logic [14:0] sum;
    logic [14:0] carry;
    logic [10:0] low_sum;
    logic [14:10] high_sum;
    logic [14:10] high_carry;
    logic signed [14:0] y;
    logic [9:0] limited_level;
    logic [9:0] level;
    logic [15:0] reached;
    logic code3;
    logic code2;
    logic code1;
    logic code0;

    // Stage 1: AND the bits with the taps and reduce nine vectors to four
    for (genvar k = 0; k < 8; k++) begin : products
      logic bit_value;
      logic [9:0] product;
      if (symbol < 16) begin : lower
        assign bit_value = lower_window[symbol - k + 7];
      end else begin : upper
        assign bit_value = upper_window[symbol - k - 9];
      end
      assign product = weights[k] & {10{bit_value}};
      assign operands[k] = {4'b0, ~product[9], product[8:0], 1'b0};
    end
    assign operands[8] = bias;

    assign first[0] = carry_save_sum(operands[0], operands[1], operands[2]);
    assign first[1] = carry_save_carry(operands[0], operands[1], operands[2]);
    assign first[2] = carry_save_sum(operands[3], operands[4], operands[5]);
    assign first[3] = carry_save_carry(operands[3], operands[4], operands[5]);
    assign first[4] = carry_save_sum(operands[6], operands[7], operands[8]);
    assign first[5] = carry_save_carry(operands[6], operands[7], operands[8]);

    assign second[0] = carry_save_sum(first[0], first[1], first[2]);
    assign second[1] = carry_save_carry(first[0], first[1], first[2]);
    assign second[2] = carry_save_sum(first[3], first[4], first[5]);
    assign second[3] = carry_save_carry(first[3], first[4], first[5]);

    always_ff @(posedge wclk or negedge rst_n)
      if (!rst_n)
        reduced <= '0;
      else
        reduced <= second;

    // Stage 2: reduce the four vectors to a sum and a carry
    assign third[0] = carry_save_sum(reduced[0], reduced[1], reduced[2]);
    assign third[1] = carry_save_carry(reduced[0], reduced[1], reduced[2]);

    assign partial_sum = carry_save_sum(third[0], third[1], reduced[3]);
    assign partial_carry = carry_save_carry(third[0], third[1], reduced[3]);

    always_ff @(posedge wclk or negedge rst_n)
      if (!rst_n) begin
        sum <= '0;
        carry <= '0;
      end else begin
        sum <= partial_sum;
        carry <= partial_carry;
      end

    // Stage 3: add the low ten bits of the two vectors
    always_ff @(posedge wclk or negedge rst_n)
      if (!rst_n) begin
        low_sum <= '0;
        high_sum <= '0;
        high_carry <= '0;
      end else begin
        low_sum <= 11'(sum[9:0]) + 11'(carry[9:0]);
        high_sum <= sum[14:10];
        high_carry <= carry[14:10];
      end

    // Stage 4: add the high bits into y, saturate it to +-511 and offset it by 512
    assign y = signed'({high_sum + high_carry + 5'(low_sum[10]), low_sum[9:0]});

    assign limited_level = y > 15'sd511 ? 10'd1023 : y < -15'sd511 ? 10'd1 : 10'(y) + 10'd512;

    always_ff @(posedge wclk or negedge rst_n)
      if (!rst_n)
        level <= '0;
      else
        level <= limited_level;

    // Stage 5: round (y + 512) * 15 / 1024 to the nearest code
    // Code j is reached from level ceil((1024 j - 512) / 15) up, and saturation keeps
    // the level inside 1 .. 1023, so the code needs no clamp.
    assign reached[0] = 1'b1;
    for (genvar threshold = 1; threshold < 16; threshold++) begin : thresholds
      assign reached[threshold] = level >= 10'((1024 * threshold - 512 + 14) / 15);
    end

    // Find the highest code reached by binary search
    assign code3 = reached[8];
    assign code2 = reached[{code3, 3'b100}];
    assign code1 = reached[{code3, code2, 2'b10}];
    assign code0 = reached[{code3, code2, code1, 1'b1}];

    always_ff @(posedge wclk or negedge rst_n)
      if (!rst_n)
        codes[symbol] <= '0;
      else
        codes[symbol] <= {code3, code2, code1, code0};
  end

endmodule
