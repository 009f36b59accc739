// Reset testbench for unknown outputs

`timescale 1ns / 1ps

module reset_tb;

  localparam int RESET_WORDS = 8;
  localparam int CHECKED_WORDS = 1000;

  logic wclk = 1'b0;
  logic wclk_sym;
  logic rst_n = 1'b0;
  logic rate3g = 1'b0;
  logic [23:0] tx_data = 24'hACE1B5;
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
  logic [136:0] outputs;
  logic [15:0] pattern = 16'h1D0F;
  int unknown_bits = 0;
  int checked_edges = 0;

  // Tie the sym clock port to wclk, as the top does
  assign wclk_sym = wclk;

  jurtex_logic dut (.*);

  assign outputs = {reg_rdata, sym, pu_code, pd_code, rep_pu_code, rep_pd_code, rep_pu_en,
                    rep_pd_en, rep_pu_plus, rep_pu_minus, rep_pd_plus, rep_pd_minus, cmp_clk,
                    locked, cal_error};

  always #4 wclk = ~wclk;

  // Count unknown output bits just after every edge once reset is released
  task automatic check(string edge_name, int word);
    int found;
    found = 0;
    for (int index = 0; index < $bits(outputs); index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
        found++;
    if (found > 0 && unknown_bits == 0)
      $display("reset_tb: first unknown output after the %s edge of word %0d: %b", edge_name, word,
               outputs);
    unknown_bits += found;
    checked_edges++;
  endtask

  // Step the data and comparator patterns on every word
  // A 24-bit Galois register gives tx_data, and a 16-bit Fibonacci register the comparator
  // decision.
  always @(posedge wclk) begin
    #1;
    tx_data <= {tx_data[22:0], 1'b0} ^ (tx_data[23] ? 24'h000087 : 24'h000000);
    pattern <= {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
    cmp_out <= pattern[0];
  end

  // Write one register for one word
  task automatic write(logic [3:0] address, logic [15:0] value);
    @(posedge wclk);
    #1;
    reg_write = 1'b1;
    reg_addr = address;
    reg_wdata = value;
    @(posedge wclk);
    #1;
    reg_write = 1'b0;
  endtask

  // Check both edges of every word while the registers are read and the modes change
  task automatic exercise();
    fork
      for (int word = 0; word < CHECKED_WORDS; word++) begin
        @(posedge wclk);
        #1 check("rising", word);
        @(negedge wclk);
        #1 check("falling", word);
      end

      begin
        // Read every address in turn, then select PRBS7, PRBS31 and other modes
        for (int address = 0; address < 16; address++) begin
          @(posedge wclk);
          #1 reg_addr = 4'(address);
        end
        repeat (100) @(posedge wclk);
        $display("reset_tb: PRBS7 selected");
        write(4'd9, 16'd1);
        repeat (150) @(posedge wclk);
        $display("reset_tb: PRBS31 selected, FFE 3-tap");
        write(4'd9, 16'd2);
        write(4'd8, 16'd1);
        repeat (150) @(posedge wclk);
        $display("reset_tb: tx_data selected, FFE off");
        write(4'd9, 16'd0);
        write(4'd8, 16'd0);
        repeat (150) @(posedge wclk);
        $display("reset_tb: calibration restarted, FFE 8-tap");
        write(4'd10, 16'd3);
        write(4'd8, 16'd2);
        for (int address = 0; address < 16; address++) begin
          @(posedge wclk);
          #1 reg_addr = 4'(address);
        end
      end
    join
  endtask

  initial begin
    // Hold reset from power-up at 2 Gb/s, with every flop unknown
    $display("reset_tb: rst_n low for %0d words, rate3g %b", RESET_WORDS, rate3g);
    repeat (RESET_WORDS) @(posedge wclk);
    #2 rst_n = 1'b1;
    $display("reset_tb: rst_n released, checking %0d words", CHECKED_WORDS);
    exercise();

    // Change to 3 Gb/s under reset, as the host does with the phase source
    @(negedge wclk);
    #1 rst_n = 1'b0;
    #2 rate3g = 1'b1;
    $display("reset_tb: rst_n low for %0d words, rate3g %b", RESET_WORDS, rate3g);
    repeat (RESET_WORDS) @(posedge wclk);
    #2 rst_n = 1'b1;
    $display("reset_tb: rst_n released, checking %0d words", CHECKED_WORDS);
    exercise();

    $display("reset_tb: result checked_edges %0d unknown_bits %0d", checked_edges, unknown_bits);
    $finish;
  end

endmodule
