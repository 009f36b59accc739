// FFE unit testbench

`timescale 1ns / 1ps

module ffe_tb;

  logic wclk = 1'b0;
  logic rst_n = 1'b0;
  logic rate3g = 1'b0;
  logic [23:0] next_word = '0;
  logic [7:0][9:0] taps = '0;
  logic [1:0] mode = '0;
  logic [23:0][3:0] codes;
  string stimulus_path;
  string result_path;
  int stimulus;
  int result;
  int cases;
  int words;
  int flush;
  int fields;
  int value;
  int rate;

  jurtex_ffe dut (.wclk, .rst_n, .rate3g, .word(next_word), .taps, .mode, .codes);

  always #4 wclk = ~wclk;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("result=%s", result_path))
      $fatal(1, "ffe_tb: give +stimulus=FILE and +result=FILE");
    stimulus = $fopen(stimulus_path, "r");
    result = $fopen(result_path, "w");
    if (stimulus == 0 || result == 0)
      $fatal(1, "ffe_tb: can't open %s or %s", stimulus_path, result_path);
    if ($fscanf(stimulus, "%d %d\n", cases, flush) != 2)
      $fatal(1, "ffe_tb: no case count");

    for (int number = 0; number < cases; number++) begin
      // Reset, then load the rate, mode and taps of the case
      @(negedge wclk);
      rst_n = 1'b0;
      next_word = '0;
      fields = $fscanf(stimulus, "%d %d %d", rate, value, words);
      if (fields != 3)
        $fatal(1, "ffe_tb: case %0d has no rate, mode and word count", number);
      rate3g = 1'(rate);
      mode = 2'(value);
      for (int k = 0; k < 8; k++) begin
        if ($fscanf(stimulus, "%d", value) != 1)
          $fatal(1, "ffe_tb: case %0d lacks tap %0d", number, k);
        taps[k] = 10'(value);
      end
      @(negedge wclk);
      rst_n = 1'b1;

      // Let the taps reach the tree
      repeat (3) @(negedge wclk);

      // Send the words, then zeros, and record the codes after every edge
      for (int word = 0; word < words + flush; word++) begin
        if (word < words) begin
          if ($fscanf(stimulus, "%h", value) != 1)
            $fatal(1, "ffe_tb: case %0d lacks word %0d", number, word);
          next_word = 24'(value);
        end else begin
          next_word = '0;
        end
        @(negedge wclk);
        $fwrite(result, "%0d %h\n", number, codes);
      end
    end

    $fclose(result);
    $finish;
  end

endmodule
