// Symbol path and register port testbench

`timescale 1ns / 1ps

module sym_tb;

  logic wclk = 1'b0;
  logic wclk_sym;
  logic rst_n = 1'b0;
  logic rate3g = 1'b0;
  logic [23:0] tx_data = '0;
  logic reg_write = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic [95:0] sym;
  logic [3:0] pu_code;
  logic [3:0] pd_code;
  logic [3:0] rep_pu_code;
  logic [3:0] rep_pd_code;
  logic rep_pu_en;
  logic rep_pd_en;
  logic rep_pu_plus;
  logic rep_pu_minus;
  logic rep_pd_plus;
  logic rep_pd_minus;
  logic cmp_clk;
  logic cmp_out = 1'b0;
  logic locked;
  logic cal_error;
  string stimulus_path;
  string result_path;
  int stimulus;
  int result;
  int cycles;
  int write;
  int address;
  int wdata;
  int word;

  // Tie the sym clock port to wclk, as the top does
  assign wclk_sym = wclk;

  jurtex_logic dut (.*);

  always #4 wclk = ~wclk;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("result=%s", result_path))
      $fatal(1, "sym_tb: give +stimulus=FILE and +result=FILE");
    stimulus = $fopen(stimulus_path, "r");
    result = $fopen(result_path, "w");
    if (stimulus == 0 || result == 0)
      $fatal(1, "sym_tb: can't open %s or %s", stimulus_path, result_path);
    if ($fscanf(stimulus, "%d\n", cycles) != 1)
      $fatal(1, "sym_tb: no cycle count");

    // Set the rate under reset, then release reset between edges
    rate3g = $test$plusargs("rate3g");
    repeat (2) @(posedge wclk);
    #2 rst_n = 1'b1;

    // Apply one line a cycle after the rising edge, sample before each edge
    // reg_rdata is registered, so a line's read shows on the next line.
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(posedge wclk);
      #1;
      if ($fscanf(stimulus, "%d %h %h %h", write, address, wdata, word) != 4)
        $fatal(1, "sym_tb: line %0d is not write, address, data and word", cycle);
      reg_write = 1'(write);
      reg_addr = 4'(address);
      reg_wdata = 16'(wdata);
      tx_data = 24'(word);
      #2 $fwrite(result, "%h %h ", sym, reg_rdata);
      #4 $fwrite(result, "%h\n", sym);
    end

    $fclose(result);
    $finish;
  end

endmodule
