// Logic symbol stream for the lane bench

`timescale 1ns / 1ps

module symstream_tb;

  localparam int RESET_WORDS = 8;
  localparam int IDLE_WORDS = 8;
  localparam int LOCK_LIMIT_WORDS = 4000;
  localparam int ROUND_WORDS = 2048;
  localparam int SCHEDULE_WORDS = 2 * ROUND_WORDS;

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
  int mode;
  int words;
  int tap_value;
  int pull_up_words = 0;
  int pull_down_words = 0;
  int decisions = 0;

  // Tie the sym clock port to wclk, as the top does
  assign wclk_sym = wclk;

  jurtex_logic dut (.*);

  always #4 wclk = ~wclk;

  // Decide as a comparator with no offset on a replica of fixed trip points
  always @(posedge cmp_clk)
    if (rep_pu_en)
      cmp_out <= 2 * rep_pu_code + rep_pu_plus - rep_pu_minus > PULL_UP_TRIP;
    else if (rep_pd_en)
      cmp_out <= 2 * rep_pd_code + rep_pd_plus - rep_pd_minus < PULL_DOWN_TRIP;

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

  initial begin
    if (!$value$plusargs("mode=%d", mode) || !$value$plusargs("words=%d", words)) begin
      $display("symstream_tb: error: give +mode=N and +words=N");
      $finish;
    end

    // Set the rate under reset, select the mode and let the idle stream settle, then select PRBS7
    rate3g = $test$plusargs("rate3g");
    repeat (RESET_WORDS) @(posedge wclk);
    #2 rst_n = 1'b1;
    repeat (4) @(posedge wclk);

    // Write the taps given as +tapN=register value, c-1 at N = 0, over the reset values
    for (int index = 0; index < 8; index++)
      if ($value$plusargs($sformatf("tap%0d=%%d", index), tap_value)) begin
        write(4'(index), 16'(tap_value));
        $display("symstream_tb: tap register %0d written %0d", index, tap_value);
      end
    write(4'd8, 16'(mode));
    repeat (IDLE_WORDS) @(posedge wclk);
    write(4'd9, 16'd1);
    $display("symstream_tb: mode %0d, rate3g %b, PRBS7 selected", mode, rate3g);

    // Print sym once per word, when the early and late groups hold the same word
    for (int word = 0; word < words; word++) begin
      @(posedge wclk);
      #1 $display("symstream_tb: word %0d sym %h", word, sym);
    end

    if (!$test$plusargs("schedule")) begin
      $display("symstream_tb: done");
      $finish;
    end

    // Wait for lock by a count of words
    for (int word = 0; word < LOCK_LIMIT_WORDS && !locked; word++)
      @(posedge wclk);
    if (!locked) begin
      $display("symstream_tb: error: no lock within %0d words, cal_error %b", LOCK_LIMIT_WORDS,
               cal_error);
      $finish;
    end
    $display("symstream_tb: locked at pu_code %0d pd_code %0d", pu_code, pd_code);

    // Start at a round's first comparison, so the count spans whole rounds
    for (int word = 0; word < 2 * ROUND_WORDS && !rep_pu_en; word++) begin
      @(posedge wclk);
      #1;
    end
    if (!rep_pu_en) begin
      $display("symstream_tb: error: no comparison within %0d words of lock", 2 * ROUND_WORDS);
      $finish;
    end

    // Count the replica's enabled words and the decisions
    fork
      for (int word = 0; word < SCHEDULE_WORDS; word++) begin
        #1;
        pull_up_words += rep_pu_en;
        pull_down_words += rep_pd_en;
        @(posedge wclk);
      end
      forever @(posedge cmp_clk) decisions++;
    join_any
    disable fork;
    $display("symstream_tb: schedule words %0d pull_up_words %0d pull_down_words %0d decisions %0d",
             SCHEDULE_WORDS, pull_up_words, pull_down_words, decisions);
    $display("symstream_tb: cal_error %b", cal_error);
    $display("symstream_tb: done");
    $finish;
  end

endmodule
