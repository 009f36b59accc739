// Impedance calibration loop

module jurtex_zcal (
  input  logic       wclk,
  input  logic       rst_n,
  input  logic       start_pull_up,
  input  logic       start_pull_down,
  input  logic       tracking,
  input  logic       freeze,
  output logic       step_done,
  output logic       step_fault,
  output logic [3:0] pu_code,
  output logic [3:0] pd_code,
  output logic [3:0] rep_pu_code,
  output logic [3:0] rep_pd_code,
  output logic       rep_pu_en,
  output logic       rep_pd_en,
  output logic       rep_pu_plus,
  output logic       rep_pu_minus,
  output logic       rep_pd_plus,
  output logic       rep_pd_minus,
  output logic       cmp_clk,
  input  logic       cmp_out
);

  localparam logic [3:0] RESET_CODE = 4'd7;
  localparam logic [3:0] TOP_CODE = 4'd15;
  localparam logic [2:0] LAST_SLOT = 3'd7;
  localparam logic [2:0] STROBE_SLOT = 3'd5;
  localparam logic [2:0] SAMPLE_SLOT = 3'd6;
  localparam logic [1:0] LAST_DECISION = 2'd3;
  localparam logic [2:0] MAJORITY = 3'd3;
  localparam logic [1:0] LAST_RAIL = 2'd3;
  localparam logic [10:0] LAST_ROUND_WORD = 11'd2047;
  localparam logic [13:0] RUN_WORDS = 14'd12500;
  localparam logic [13:0] AGE_LIMIT = 14'h3fff;
  localparam int DEPTH = 3;
  localparam logic [1:0] FULL = 2'd3;
  localparam logic PULL_UP = 1'b0;
  localparam logic PULL_DOWN = 1'b1;

  typedef enum logic [2:0] {
    IDLE, SEARCH, RAIL, APPLY, LOWER, UPPER, WAIT_PULL_UP, FROZEN
  } state_t;

  state_t state;
  logic leg;
  logic [1:0] bit_index;
  logic [3:0] result;
  logic [3:0] search_pu;
  logic [1:0] rail_count;
  logic lower_up;
  logic lower_down;

  logic comparing;
  logic [2:0] slot;
  logic [1:0] decision;
  logic [2:0] votes;

  logic [3:0] shadow_pu;
  logic [3:0] shadow_pd;
  logic [10:0] round_word;
  logic round_due;

  // Steps of each leg's current run, newest first, with the codes before each step
  logic [1:0] run_count [2];
  logic run_up [2];
  logic [13:0] run_age [2][DEPTH];
  logic [3:0] run_pu [2][DEPTH];
  logic [3:0] run_pd [2][DEPTH];
  logic [1:0] rail_push [2];

  // The run history of the leg under comparison, taken a word early
  logic [1:0] leg_count;
  logic leg_up;
  logic leg_recent;
  logic leg_window;
  logic [1:0] leg_rail_push;
  logic [3:0] leg_restore_pu;
  logic [3:0] leg_restore_pd;

  // Decode the comparison
  logic vote_up;
  logic job_done;
  logic majority_up;
  logic majority_down;
  logic [3:0] trial;
  logic [3:0] next_trial;
  logic [3:0] final_code;
  logic [3:0] leg_code;
  logic move_up;
  logic move_down;
  logic at_rail;
  logic step;
  logic run_continues;
  logic run_fault;
  logic rail_fault;
  logic [3:0] restore_pu;
  logic [3:0] restore_pd;
  logic settled;

  always_comb begin
    vote_up = (leg == PULL_UP) ? !cmp_out : cmp_out;
    job_done = comparing && slot == LAST_SLOT && decision == LAST_DECISION;
    majority_up = votes >= MAJORITY;
    majority_down = votes <= 3'd4 - MAJORITY;
    trial = result | (4'd1 << bit_index);
    final_code = majority_up ? trial : result;
    next_trial = final_code | (4'd1 << (bit_index - 2'd1));
    leg_code = (leg == PULL_UP) ? shadow_pu : shadow_pd;

    // Move only where both points agree
    move_up = lower_up && majority_up;
    move_down = lower_down && majority_down;
    at_rail = (move_up && leg_code == TOP_CODE) || (move_down && leg_code == 4'd0);
    step = (move_up || move_down) && !at_rail;

    // Four steps one way within the run window, or a rail under four more pushes
    run_continues = leg_count != 2'd0 && leg_up == move_up && leg_recent;
    run_fault = step && run_continues && leg_count == FULL && leg_window;
    rail_fault = at_rail && leg_rail_push == LAST_RAIL;
    if (run_continues) begin
      restore_pu = leg_restore_pu;
      restore_pd = leg_restore_pd;
    end else begin
      restore_pu = shadow_pu;
      restore_pd = shadow_pd;
    end

    settled = pu_code == shadow_pu && pd_code == shadow_pd;
  end

  // Take the run history of the leg a word ahead of its use
  // It is used only when the upper comparison ends, at least 64 words after leg last changed
  // and a round after the leg's history last changed. The age compares one below the limit,
  // since the age counts on by one before it is used.
  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) begin
      leg_count <= 2'd0;
      leg_up <= 1'b0;
      leg_recent <= 1'b0;
      leg_window <= 1'b0;
      leg_rail_push <= 2'd0;
      leg_restore_pu <= RESET_CODE;
      leg_restore_pd <= RESET_CODE;
    end else begin
      leg_count <= run_count[leg];
      leg_up <= run_up[leg];
      leg_recent <= run_age[leg][0] < RUN_WORDS;
      leg_window <= run_age[leg][DEPTH - 1] < RUN_WORDS;
      leg_rail_push <= rail_push[leg];
      leg_restore_pu <= run_pu[leg][run_count[leg] == 2'd0 ? 2'd0 : run_count[leg] - 2'd1];
      leg_restore_pd <= run_pd[leg][run_count[leg] == 2'd0 ? 2'd0 : run_count[leg] - 2'd1];
    end

  // Comparison engine, four decisions of eight words at one point
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      slot <= 3'd0;
      decision <= 2'd0;
      votes <= 3'd0;
      cmp_clk <= 1'b0;
    end else if (!comparing || start_pull_up || start_pull_down) begin
      slot <= 3'd0;
      decision <= 2'd0;
      votes <= 3'd0;
      cmp_clk <= 1'b0;
    end else begin
      slot <= slot + 3'd1;
      if (slot == LAST_SLOT) decision <= decision + 2'd1;
      if (job_done) votes <= 3'd0;
      else if (slot == SAMPLE_SLOT) votes <= votes + {2'd0, vote_up};
      cmp_clk <= slot == STROBE_SLOT - 3'd1 || slot == STROBE_SLOT;
    end
  end

  // Apply shadow codes one LSB a word, never while comparing
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      pu_code <= RESET_CODE;
      pd_code <= RESET_CODE;
    end else if (!comparing) begin
      if (pu_code < shadow_pu) pu_code <= pu_code + 4'd1;
      else if (pu_code > shadow_pu) pu_code <= pu_code - 4'd1;
      if (pd_code < shadow_pd) pd_code <= pd_code + 4'd1;
      else if (pd_code > shadow_pd) pd_code <= pd_code - 4'd1;
    end
  end

  // Background round timer
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      round_word <= 11'd0;
      round_due <= 1'b0;
    end else if (!tracking) begin
      round_word <= 11'd0;
      round_due <= 1'b0;
    end else begin
      round_word <= round_word + 11'd1;
      if (round_word == LAST_ROUND_WORD) round_due <= 1'b1;
      else if (state == LOWER) round_due <= 1'b0;
    end
  end

  // Search, tracking and faults
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      leg <= PULL_UP;
      bit_index <= 2'd3;
      result <= 4'd0;
      search_pu <= RESET_CODE;
      rail_count <= 2'd0;
      lower_up <= 1'b0;
      lower_down <= 1'b0;
      comparing <= 1'b0;
      shadow_pu <= RESET_CODE;
      shadow_pd <= RESET_CODE;
      rep_pu_code <= RESET_CODE;
      rep_pd_code <= RESET_CODE;
      rep_pu_en <= 1'b0;
      rep_pd_en <= 1'b0;
      rep_pu_plus <= 1'b0;
      rep_pu_minus <= 1'b0;
      rep_pd_plus <= 1'b0;
      rep_pd_minus <= 1'b0;
      step_done <= 1'b0;
      step_fault <= 1'b0;
      for (int side = 0; side < 2; side++) begin
        run_count[side] <= 2'd0;
        run_up[side] <= 1'b0;
        rail_push[side] <= 2'd0;
        for (int entry = 0; entry < DEPTH; entry++) begin
          run_age[side][entry] <= AGE_LIMIT;
          run_pu[side][entry] <= RESET_CODE;
          run_pd[side][entry] <= RESET_CODE;
        end
      end
    end else begin
      step_done <= 1'b0;
      step_fault <= 1'b0;

      // Age the run entries
      for (int side = 0; side < 2; side++)
        for (int entry = 0; entry < DEPTH; entry++)
          if (run_age[side][entry] != AGE_LIMIT) run_age[side][entry] <= run_age[side][entry] + 14'd1;

      if (start_pull_up) begin
        // Restart drops any pending update and the fault history
        state <= SEARCH;
        leg <= PULL_UP;
        bit_index <= 2'd3;
        result <= 4'd0;
        comparing <= 1'b1;
        shadow_pu <= pu_code;
        shadow_pd <= pd_code;
        rep_pu_code <= 4'd7;
        rep_pu_en <= 1'b1;
        rep_pd_en <= 1'b0;
        rep_pu_plus <= 1'b1;
        rep_pu_minus <= 1'b0;
        rep_pd_plus <= 1'b0;
        rep_pd_minus <= 1'b0;
        for (int side = 0; side < 2; side++) begin
          run_count[side] <= 2'd0;
          rail_push[side] <= 2'd0;
        end
      end else if (freeze && state != FROZEN) begin
        state <= FROZEN;
        comparing <= 1'b0;
        rep_pu_en <= 1'b0;
        rep_pd_en <= 1'b0;
      end else if (start_pull_down) begin
        state <= SEARCH;
        leg <= PULL_DOWN;
        bit_index <= 2'd3;
        result <= 4'd0;
        comparing <= 1'b1;
        rep_pu_code <= search_pu;
        rep_pd_code <= 4'd7;
        rep_pu_en <= 1'b0;
        rep_pd_en <= 1'b1;
        rep_pu_plus <= 1'b0;
        rep_pu_minus <= 1'b0;
        rep_pd_plus <= 1'b1;
        rep_pd_minus <= 1'b0;
      end else begin
        case (state)
          SEARCH: if (job_done) begin
            // Keep the trial bit while the leg is still too weak at trial - 1/2
            if (bit_index != 2'd0) begin
              if (majority_up) result <= trial;
              bit_index <= bit_index - 2'd1;
              if (leg == PULL_UP) rep_pu_code <= next_trial - 4'd1;
              else rep_pd_code <= next_trial - 4'd1;
            end else begin
              result <= final_code;
              if (final_code == TOP_CODE || final_code == 4'd0) begin
                // Check a rail result at rail + 1/2 or rail - 1/2
                state <= RAIL;
                rail_count <= 2'd0;
                if (leg == PULL_UP) begin
                  rep_pu_code <= final_code;
                  rep_pu_plus <= final_code == TOP_CODE;
                  rep_pu_minus <= final_code == 4'd0;
                end else begin
                  rep_pd_code <= final_code;
                  rep_pd_plus <= final_code == TOP_CODE;
                  rep_pd_minus <= final_code == 4'd0;
                end
              end else begin
                comparing <= 1'b0;
                rep_pu_en <= 1'b0;
                rep_pd_en <= 1'b0;
                if (leg == PULL_UP) begin
                  search_pu <= final_code;
                  state <= IDLE;
                  step_done <= 1'b1;
                end else begin
                  shadow_pu <= search_pu;
                  shadow_pd <= final_code;
                  state <= APPLY;
                end
              end
            end
          end

          RAIL: if (job_done) begin
            if ((result == TOP_CODE) ? majority_up : majority_down) begin
              rail_count <= rail_count + 2'd1;
              if (rail_count == LAST_RAIL) begin
                state <= FROZEN;
                comparing <= 1'b0;
                rep_pu_en <= 1'b0;
                rep_pd_en <= 1'b0;
                step_fault <= 1'b1;
              end
            end else begin
              comparing <= 1'b0;
              rep_pu_en <= 1'b0;
              rep_pd_en <= 1'b0;
              if (leg == PULL_UP) begin
                search_pu <= result;
                state <= IDLE;
                step_done <= 1'b1;
              end else begin
                shadow_pu <= search_pu;
                shadow_pd <= result;
                state <= APPLY;
              end
            end
          end

          APPLY: if (settled) begin
            state <= IDLE;
            step_done <= 1'b1;
          end

          IDLE: if (tracking && round_due && settled) begin
            state <= LOWER;
            leg <= PULL_UP;
            comparing <= 1'b1;
            rep_pu_en <= 1'b1;
            rep_pu_code <= (pu_code == 4'd0) ? 4'd0 : pu_code - 4'd1;
            rep_pu_plus <= pu_code != 4'd0;
            rep_pu_minus <= pu_code == 4'd0;
          end

          LOWER: if (job_done) begin
            // Upper point at code + 1/2
            state <= UPPER;
            lower_up <= majority_up;
            lower_down <= majority_down;
            if (leg == PULL_UP) begin
              rep_pu_code <= pu_code;
              rep_pu_plus <= 1'b1;
              rep_pu_minus <= 1'b0;
            end else begin
              rep_pd_code <= pd_code;
              rep_pd_plus <= 1'b1;
              rep_pd_minus <= 1'b0;
            end
          end

          UPPER: if (job_done) begin
            comparing <= 1'b0;
            rep_pu_en <= 1'b0;
            rep_pd_en <= 1'b0;
            rail_push[leg] <= at_rail ? leg_rail_push + 2'd1 : 2'd0;

            if (run_fault || rail_fault) begin
              state <= FROZEN;
              shadow_pu <= restore_pu;
              shadow_pd <= restore_pd;
              step_fault <= 1'b1;
            end else begin
              if (step) begin
                // Record the codes before this step and start a new run where the way turns
                if (leg == PULL_UP) shadow_pu <= move_up ? shadow_pu + 4'd1 : shadow_pu - 4'd1;
                else shadow_pd <= move_up ? shadow_pd + 4'd1 : shadow_pd - 4'd1;
                run_up[leg] <= move_up;
                run_age[leg][0] <= 14'd0;
                run_pu[leg][0] <= shadow_pu;
                run_pd[leg][0] <= shadow_pd;
                for (int entry = 1; entry < DEPTH; entry++) begin
                  run_age[leg][entry] <= run_continues ? run_age[leg][entry - 1] : AGE_LIMIT;
                  run_pu[leg][entry] <= run_pu[leg][entry - 1];
                  run_pd[leg][entry] <= run_pd[leg][entry - 1];
                end
                if (!run_continues) run_count[leg] <= 2'd1;
                else if (leg_count != FULL) run_count[leg] <= leg_count + 2'd1;
              end
              if (leg == PULL_UP) state <= WAIT_PULL_UP;
              else begin
                state <= IDLE;
                step_done <= 1'b1;
              end
            end
          end

          WAIT_PULL_UP: if (settled) begin
            // Pull-down with leg B at the applied pull-up code
            state <= LOWER;
            leg <= PULL_DOWN;
            comparing <= 1'b1;
            rep_pd_en <= 1'b1;
            rep_pu_code <= pu_code;
            rep_pu_plus <= 1'b0;
            rep_pu_minus <= 1'b0;
            rep_pd_code <= (pd_code == 4'd0) ? 4'd0 : pd_code - 4'd1;
            rep_pd_plus <= pd_code != 4'd0;
            rep_pd_minus <= pd_code == 4'd0;
          end

          default: ;
        endcase
      end
    end
  end

endmodule
