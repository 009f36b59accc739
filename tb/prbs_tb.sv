// PRBS unit testbench

`timescale 1ns / 1ps

module prbs_tb;

  logic wclk = 1'b0;
  logic rst_n = 1'b0;
  logic rate3g = 1'b0;
  logic run = 1'b0;
  logic [23:0] prbs7_word;
  logic [23:0] prbs31_word;
  string result_path;
  int result;
  int words;

  jurtex_prbs #(.LENGTH(7), .TAP(6)) prbs7 (.wclk, .rst_n, .rate3g, .run, .word(prbs7_word));
  jurtex_prbs #(.LENGTH(31), .TAP(28)) prbs31 (.wclk, .rst_n, .rate3g, .run, .word(prbs31_word));

  always #4 wclk = ~wclk;

  initial begin
    if (!$value$plusargs("result=%s", result_path) || !$value$plusargs("words=%d", words))
      $fatal(1, "prbs_tb: give +result=FILE and +words=N");
    result = $fopen(result_path, "w");
    if (result == 0)
      $fatal(1, "prbs_tb: can't open %s", result_path);
    rate3g = $test$plusargs("rate3g");

    // Hold the seed for a few words, then run twice, stopping in between
    repeat (2) @(negedge wclk);
    rst_n = 1'b1;
    repeat (3) @(negedge wclk);
    for (int pass = 0; pass < 2; pass++) begin
      run = 1'b1;
      for (int word = 0; word < words; word++) begin
        $fwrite(result, "%0d %h %h\n", pass, prbs7_word, prbs31_word);
        @(negedge wclk);
      end
      run = 1'b0;
      repeat (2) @(negedge wclk);
    end

    $fclose(result);
    $finish;
  end

endmodule
