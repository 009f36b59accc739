// Parallel FFE

module jurtex_ffe (
  input  logic             wclk,
  input  logic             rst_n,
  input  logic             rate3g,  // 24-bit words when high, 16-bit words in word[15:0] when low
  input  logic [23:0]      word,    // taken on each rising edge, bit 0 sent first
  input  logic [7:0][9:0]  taps,    // taps[k + 1] is c_k, two's complement with nine fraction bits
  input  logic [1:0]       mode,    // 0 FFE off, 1 3-tap, 2 8-tap
  output logic [23:0][3:0] codes    // codes[i] is the DAC code of symbol i
);

  localparam logic [1:0] MODE_OFF = 2'd0;
  localparam logic [1:0] MODE_3TAP = 2'd1;

  logic [7:0][9:0] mode_weights;
  logic [3:0][7:0][9:0] delayed_weights;
  logic [7:0][9:0] weights;
  logic [7:0][14:0] inverted;
  logic [3:0][14:0] offset_first;
  logic [3:0][14:0] offset_second;
  logic [3:0][14:0] offset_vectors;
  logic [1:0][14:0] offset_third;
  logic [14:0] offset_sum;
  logic [14:0] offset_carry;
  logic [14:0] offset_partial_sum;
  logic [14:0] offset_partial_carry;
  logic [7:0] offset_low;
  logic [14:7] offset_high_sum;
  logic [14:7] offset_high_carry;
  logic [14:0] bias;
  logic [23:0] following;
  logic [23:0] current;
  logic [15:10] upper_current;
  logic [5:0] previous;
  logic lower_next;
  logic upper_next;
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

  // Sum the inverted taps in use into -C - 8 over four words
  // A carry-save tree takes two words and the carry-propagate add two more, split at bit 7,
  // so no word holds a long carry chain. The taps pass through as many registers, so the
  // sums see new taps and their offset together.
  for (genvar k = 0; k < 8; k++) begin : inversions
    assign inverted[k] = 15'(signed'(~delayed_weights[0][k]));
  end

  assign offset_first[0] = carry_save_sum(inverted[0], inverted[1], inverted[2]);
  assign offset_first[1] = carry_save_carry(inverted[0], inverted[1], inverted[2]);
  assign offset_first[2] = carry_save_sum(inverted[3], inverted[4], inverted[5]);
  assign offset_first[3] = carry_save_carry(inverted[3], inverted[4], inverted[5]);

  assign offset_second[0] = carry_save_sum(offset_first[0], offset_first[1], offset_first[2]);
  assign offset_second[1] = carry_save_carry(offset_first[0], offset_first[1], offset_first[2]);
  assign offset_second[2] = carry_save_sum(offset_first[3], inverted[6], inverted[7]);
  assign offset_second[3] = carry_save_carry(offset_first[3], inverted[6], inverted[7]);

  assign offset_third[0] = carry_save_sum(offset_vectors[0], offset_vectors[1], offset_vectors[2]);
  assign offset_third[1] = carry_save_carry(offset_vectors[0], offset_vectors[1], offset_vectors[2]);
  assign offset_partial_sum = carry_save_sum(offset_third[0], offset_third[1], offset_vectors[3]);
  assign offset_partial_carry = carry_save_carry(offset_third[0], offset_third[1], offset_vectors[3]);

  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      delayed_weights <= '0;
      weights <= '0;
      offset_vectors <= '0;
      offset_sum <= '0;
      offset_carry <= '0;
      offset_low <= '0;
      offset_high_sum <= '0;
      offset_high_carry <= '0;
      bias <= '0;
    end else begin
      delayed_weights <= {delayed_weights[2:0], mode_weights};
      weights <= delayed_weights[3];
      offset_vectors <= offset_second;
      offset_sum <= offset_partial_sum;
      offset_carry <= offset_partial_carry;
      offset_low <= 8'(offset_sum[6:0]) + 8'(offset_carry[6:0]);
      offset_high_sum <= offset_sum[14:7];
      offset_high_carry <= offset_carry[14:7];
      bias <= {offset_high_sum + offset_high_carry + 8'(offset_low[7]), offset_low[6:0]};
    end

  // Hold the following word, the current word and the last six bits of the previous one
  // The bits after the last of the current word, bit 16 or 24, are picked as the words are
  // taken, so the rate selects nothing in the sums. At 2 Gb/s the top of the word and the
  // copy that feeds sums 16 to 23 hold at zero, so those sums do not toggle.
  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      following <= '0;
      current <= '0;
      upper_current <= '0;
      previous <= '0;
      lower_next <= 1'b0;
      upper_next <= 1'b0;
    end else begin
      following <= {rate3g ? word[23:16] : 8'd0, word[15:0]};
      current <= following;
      upper_current <= rate3g ? following[15:10] : 6'd0;
      previous <= rate3g ? current[23:18] : current[15:10];
      lower_next <= rate3g ? following[16] : word[0];
      upper_next <= rate3g & word[0];
    end

  // Bits n-6 .. n+1 of every symbol n
  // lower_window[j] is bit j - 6 of the current word for symbols 0 to 15, and upper_window[j]
  // is bit j + 10 for symbols 16 to 23.
  assign lower_window = {lower_next, current[15:0], previous};
  assign upper_window = {upper_next, current[23:16], upper_current};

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
    logic signed [14:0] y;
    logic [9:0] limited_level;
    logic [9:0] level;
    logic [15:0] reached;
    logic code3;
    logic code2;
    logic code1;
    logic code0;

    // Stage 1: AND the bits with the taps and reduce nine vectors to four
    // Each product enters with its sign bit inverted and a 1 below it, which adds 1025 to it,
    // and the first carries -8192 in its spare top bits, so with the bias -C - 8 the tree
    // sums to 2 S - C.
    for (genvar k = 0; k < 8; k++) begin : products
      logic bit_value;
      logic [9:0] product;
      if (symbol < 16) begin : lower
        assign bit_value = lower_window[symbol - k + 7];
      end else begin : upper
        assign bit_value = upper_window[symbol - k - 9];
      end
      assign product = weights[k] & {10{bit_value}};
      assign operands[k] = {k == 0 ? 2'b11 : 2'b00, 2'b00, ~product[9], product[8:0], 1'b1};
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

    // Stage 3: add the low ten bits and the high five bits of the two vectors apart
    always_ff @(posedge wclk or negedge rst_n)
      if (!rst_n) begin
        low_sum <= '0;
        high_sum <= '0;
      end else begin
        low_sum <= 11'(sum[9:0]) + 11'(carry[9:0]);
        high_sum <= sum[14:10] + carry[14:10];
      end

    // Stage 4: carry into the high bits to give y, saturate it to +-511 and offset it by 512
    assign y = signed'({high_sum + 5'(low_sum[10]), low_sum[9:0]});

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
