// Register block

module jurtex_regs (
  input  logic             wclk,
  input  logic             rst_n,
  input  logic             reg_write,
  input  logic [3:0]       reg_addr,
  // Bits 15:10 of a write are ignored
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0]      reg_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [15:0]      reg_rdata,    // register at reg_addr, shown one edge later
  output logic [7:0][9:0]  taps,         // taps[k + 1] is c_k
  output logic [1:0]       ffe_mode,     // 0 FFE off, 1 3-tap, 2 8-tap
  output logic [1:0]       data_source,  // 0 tx_data, 1 PRBS7, 2 PRBS31
  output logic             cal_enable,
  output logic             cal_restart,  // one word long
  input  logic [3:0]       pu_code,
  input  logic [3:0]       pd_code,
  input  logic             locked,
  input  logic             cal_error,
  input  logic             rate3g
);

  localparam logic [3:0] ADDR_MODE = 4'd8;
  localparam logic [3:0] ADDR_SOURCE = 4'd9;
  localparam logic [3:0] ADDR_CAL_CONTROL = 4'd10;
  localparam logic [3:0] ADDR_CAL_STATUS = 4'd11;
  localparam logic [3:0] ADDR_RATE = 4'd12;
  localparam logic [1:0] MODE_8TAP = 2'd2;
  localparam logic [1:0] SOURCE_TX_DATA = 2'd0;

  logic [9:0] selected_tap;

  // Write the registers
  // Codes 3 of the mode and source fields are not defined, so such a write is ignored.
  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      // Start from the specification's test taps c-1 .. c6 in steps of 1/512
      taps[0] <= -10'sd92;
      taps[1] <= 10'sd312;
      taps[2] <= -10'sd98;
      taps[3] <= 10'sd2;
      taps[4] <= -10'sd5;
      taps[5] <= -10'sd2;
      taps[6] <= -10'sd2;
      taps[7] <= 10'sd0;
      ffe_mode <= MODE_8TAP;
      data_source <= SOURCE_TX_DATA;
      cal_enable <= 1'b1;
      cal_restart <= 1'b0;
    end else begin
      cal_restart <= 1'b0;
      if (reg_write)
        case (reg_addr)
          ADDR_MODE: if (reg_wdata[1:0] != 2'd3) ffe_mode <= reg_wdata[1:0];
          ADDR_SOURCE: if (reg_wdata[1:0] != 2'd3) data_source <= reg_wdata[1:0];
          ADDR_CAL_CONTROL: begin
            cal_enable <= reg_wdata[0];
            cal_restart <= reg_wdata[1];
          end
          default: if (reg_addr < ADDR_MODE) taps[reg_addr[2:0]] <= reg_wdata[9:0];
        endcase
    end

  // Read the addressed register on the next edge
  assign selected_tap = taps[reg_addr[2:0]];

  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n)
      reg_rdata <= '0;
    else begin
      reg_rdata <= '0;
      case (reg_addr)
        ADDR_MODE: reg_rdata[1:0] <= ffe_mode;
        ADDR_SOURCE: reg_rdata[1:0] <= data_source;
        ADDR_CAL_CONTROL: reg_rdata[0] <= cal_enable;
        ADDR_CAL_STATUS: reg_rdata[9:0] <= {cal_error, locked, pd_code, pu_code};
        ADDR_RATE: reg_rdata[0] <= rate3g;
        default: if (reg_addr < ADDR_MODE) reg_rdata <= 16'(signed'(selected_tap));
      endcase
    end

endmodule
