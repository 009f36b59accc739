// Logic symbol stream for the ramp

`timescale 1ns / 1ps

module rampwords_tb;

  localparam int RESET_WORDS = 8;
  localparam int SETTLE_WORDS = 8;
  localparam logic [15:0] MODE_8TAP = 16'd2;
  localparam logic [15:0] SOURCE_PRBS31 = 16'd2;

  // Replica trip points in half trim units, so the search locks between codes 7 and 8
  localparam int PULL_UP_TRIP = 15;
  localparam int PULL_DOWN_TRIP = 15;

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
  int words;
  int tap_value;
  int output_file;
  string output_name;
  logic [15:0] taps [8];

  // Tie the sym clock port to wclk, as the top does
  assign wclk_sym = wclk;

  jurtex_logic dut (.*);

  always #4 wclk = ~wclk;

  // Decide as a comparator with no offset on a replica of fixed trip points
  always @(posedge cmp_clk)
    if (rep_pu_en)
      cmp_out <= 2 * int'(rep_pu_code) + int'(rep_pu_plus) - int'(rep_pu_minus) > PULL_UP_TRIP;
    else if (rep_pd_en)
      cmp_out <= 2 * int'(rep_pd_code) + int'(rep_pd_plus) - int'(rep_pd_minus) < PULL_DOWN_TRIP;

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

  // Print one register, shown one edge after it is addressed
  task automatic read(logic [3:0] address);
    @(posedge wclk);
    #1 reg_addr = address;
    @(posedge wclk);
    #1 $fdisplay(output_file, "rampwords_tb: register %0d reads %0d", address, reg_rdata);
  endtask

  initial begin
    // Open the output file, which holds the testbench's own lines alone
    if (!$value$plusargs("output=%s", output_name)) begin
      $display("rampwords_tb: error: give +output=FILE");
      $fatal(1);
    end
    output_file = $fopen(output_name, "w");
    if (output_file == 0) begin
      $display("rampwords_tb: error: cannot write %s", output_name);
      $fatal(1);
    end

    // Take the word count and all eight taps, c-1 at tap0, as register values
    if (!$value$plusargs("words=%d", words) || words < 1) begin
      $display("rampwords_tb: error: give +words=N of at least 1");
      $fatal(1);
    end
    for (int index = 0; index < 8; index++) begin
      if (!$value$plusargs($sformatf("tap%0d=%%d", index), tap_value) || tap_value < 0
          || tap_value > 1023) begin
        $display("rampwords_tb: error: give +tap%0d=N of 0 to 1023", index);
        $fatal(1);
      end
      taps[index] = 16'(tap_value);
    end

    // Release reset at 2 Gb/s
    repeat (RESET_WORDS) @(posedge wclk);
    #2 rst_n = 1'b1;
    repeat (4) @(posedge wclk);

    // Write the taps and 8-tap mode, then select PRBS31, which starts from its seed
    for (int index = 0; index < 8; index++)
      write(4'(index), taps[index]);
    write(4'd8, MODE_8TAP);
    write(4'd9, SOURCE_PRBS31);

    // Read back the taps, mode, source and rate
    for (int address = 0; address < 10; address++)
      read(4'(address));
    read(4'd12);

    // Let the FFE's history fill with PRBS31 bits
    repeat (SETTLE_WORDS) @(posedge wclk);

    // Print sym once per word, when the early and late groups hold the same word
    for (int word = 0; word < words; word++) begin
      @(posedge wclk);
      #1 $fdisplay(output_file, "rampwords_tb: word %0d sym %h", word, sym);
    end
    $fdisplay(output_file, "rampwords_tb: done %0d words", words);
    $fclose(output_file);
    $display("rampwords_tb: wrote %0d words to %s", words, output_name);
    $finish;
  end

endmodule
