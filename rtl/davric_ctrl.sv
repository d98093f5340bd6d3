module davric_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] cal_pairs,
    input  logic [3:0] test_force_cycle,
    input  logic [1:0] test_force_value,
    input  logic       cmp_hi,
    input  logic       cmp_lo,
    output logic       m_idle,
    output logic       m_sample,
    output logic       m_first,
    output logic       m_amp,
    output logic       m_resamp,
    output logic       m_stop,
    output logic       dac_p,
    output logic       dac_z,
    output logic       dac_n,
    output logic       cal,
    output logic       ramp_reset,
    output logic       ramp_hold,
    output logic [9:0] dout,
    output logic [5:0] dout_fine,
    output logic       dout_valid,
    output logic       cal_busy,
    output logic       cal_fail
);

  localparam logic [17:0] POWER_ONE = 18'd131072;
  // test_force_cycle at 15 on the first clock after reset skips the 256-clock start wait,
  // for benches that start from an operating point with the bias already settled
  localparam logic [3:0] SKIP_WAIT = 4'd15;

  typedef enum logic [1:0] {
    WAIT,
    CALIBRATE,
    SOLVE,
    RUN
  } state_t;

  typedef enum logic [1:0] {
    RAMP_RESET,
    SEARCH,
    FORCED
  } phase_t;

  // sequencer state
  state_t      state, state_next;
  phase_t      phase, phase_next;
  logic [4:0]  cycle, cycle_next;
  logic [7:0]  timer, timer_next;
  logic        upper, upper_next;
  logic [3:0]  pair, pair_next;
  logic [1:0]  pairs_code, pairs_code_next;
  logic [2:0]  forced_index, forced_index_next;
  logic        seen, seen_next;
  logic        hold, hold_next;
  logic        force_on, force_on_next;
  logic [1:0]  force_code, force_code_next;
  logic        fail_next;

  // pair bookkeeping
  logic        drop;
  logic        run_positive, run_negative;
  logic [3:0]  merge_count;
  logic        merge_keep;
  logic [5:0]  kept;
  logic signed [4:0] pair_sum [13];
  logic signed [9:0] total_sum [13];

  // solver
  logic [17:0] beta;
  logic [17:0] solve_multiplicand;
  logic        solve_rotate, solve_done, solve_fail;

  // forward correction
  logic [17:0] power;
  logic signed [32:0] acc;

  // effective decision and DAC select
  logic [1:0] code;
  logic       positive, negative;

  assign code = force_on ? force_code : {cmp_hi, cmp_lo};
  assign positive = code[1] & code[0];
  assign negative = ~code[1] & ~code[0];

  // The DAC select takes the forcing from copies made at the falling edge of clk. The mode
  // registers change at the rising edge while phia_dac is still high for a nanosecond or two;
  // a select that followed force_on there would switch C1 to another reference just before
  // its top plate leaves the summing node. The copies change only while phia_dac is low.
  logic       select_force_on;
  logic [1:0] select_force_code, select_code;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      select_force_on <= 1'b0;
      select_force_code <= 2'b01;
    end else begin
      select_force_on <= force_on;
      select_force_code <= force_code;
    end
  end

  assign select_code = select_force_on ? select_force_code : {cmp_hi, cmp_lo};
  assign dac_p = select_code[1] & select_code[0];
  assign dac_n = ~select_code[1] & ~select_code[0];
  assign dac_z = select_code[1] ^ select_code[0];

  // events of the clock that is ending
  logic converting, capture, pair_end, merging, solving;
  logic forced_high, before_flip, flipped;
  logic [3:0] last_pair;
  logic [2:0] pair_shift;

  assign converting = (state == CALIBRATE) || (state == RUN);
  assign capture = converting && (cycle >= 5'd1) && (cycle <= 5'd14);
  assign pair_end = (state == CALIBRATE) && (phase == FORCED) && (forced_index == 3'd7)
                    && (cycle == 5'd19);
  assign merging = merge_count != 4'd0;
  assign solving = (state == SOLVE) && !merging;

  // d(1) order L, H, H, L, H, L, L, H
  function automatic logic high_step_of(input logic [2:0] index);
    return (index == 3'd1) || (index == 3'd2) || (index == 3'd4) || (index == 3'd7);
  endfunction

  assign forced_high = high_step_of(forced_index);
  assign before_flip = upper ? !positive : negative;
  assign flipped = upper ? positive : !negative;

  always_comb begin
    case (pairs_code)
      2'd0: begin last_pair = 4'd0; pair_shift = 3'd0; end
      2'd1: begin last_pair = 4'd3; pair_shift = 3'd2; end
      2'd2: begin last_pair = 4'd7; pair_shift = 3'd3; end
      default: begin last_pair = 4'd15; pair_shift = 3'd4; end
    endcase
  end

  // shared multiplier
  logic [17:0] multiplicand;
  logic [35:0] product, rounded;
  logic [17:0] scaled;
  logic        unused_product;

  assign multiplicand = (state == SOLVE) ? solve_multiplicand : power;
  assign product = multiplicand * beta;
  // q(k) = (2 beta)^(k-1) in Q1.17 would pass 2 after k = 8, so q(9) is taken at
  // half scale and its addends are doubled from there on
  assign rounded = product + ((cycle == 5'd8) ? 36'h0_0002_0000 : 36'h0_0001_0000);
  assign scaled = (cycle == 5'd8) ? rounded[35:18] : rounded[34:17];
  assign unused_product = ^rounded[16:0];

  // beta solve
  davric_solve solver (
      .clk(clk),
      .rst_n(rst_n),
      .enable(solving),
      .pair_shift(pair_shift),
      .coefficient(total_sum[12]),
      .kept(kept),
      .product(product),
      .multiplicand(solve_multiplicand),
      .rotate(solve_rotate),
      .beta(beta),
      .done(solve_done),
      .fail(solve_fail)
  );

  // sequencer
  always_comb begin
    state_next = state;
    phase_next = phase;
    cycle_next = 5'd0;
    timer_next = timer;
    upper_next = upper;
    pair_next = pair;
    pairs_code_next = pairs_code;
    forced_index_next = forced_index;
    seen_next = seen;
    hold_next = hold;
    fail_next = cal_fail;

    if (converting) cycle_next = (cycle == 5'd19) ? 5'd0 : cycle + 5'd1;

    case (state)
      WAIT: begin
        timer_next = timer + 8'd1;
        if (timer == 8'd255 || (timer == 8'd0 && test_force_cycle == SKIP_WAIT)) begin
          state_next = CALIBRATE;
          phase_next = RAMP_RESET;
          pairs_code_next = cal_pairs;
          timer_next = 8'd0;
        end
      end

      CALIBRATE: begin
        if (phase == SEARCH && cycle == 5'd1) begin
          if (!seen) seen_next = before_flip;
          else if (flipped) hold_next = 1'b1;
        end

        if (cycle == 5'd19) begin
          case (phase)
            RAMP_RESET: begin
              phase_next = SEARCH;
              seen_next = 1'b0;
              timer_next = 8'd0;
            end
            SEARCH: begin
              if (hold) begin
                phase_next = FORCED;
                forced_index_next = 3'd0;
              end else if (timer == 8'd255) begin
                state_next = RUN;
                fail_next = 1'b1;
              end else begin
                timer_next = timer + 8'd1;
              end
            end
            default: begin
              forced_index_next = forced_index + 3'd1;
              if (forced_index == 3'd7) begin
                hold_next = 1'b0;
                phase_next = RAMP_RESET;
                pair_next = pair + 4'd1;
                if (pair == last_pair) begin
                  pair_next = 4'd0;
                  upper_next = 1'b1;
                  if (upper) state_next = SOLVE;
                end
              end
            end
          endcase
        end
      end

      SOLVE: begin
        if (solve_done) begin
          state_next = RUN;
          fail_next = solve_fail;
        end
      end

      default: ;
    endcase

    // forcing for the next clock
    force_on_next = 1'b0;
    force_code_next = 2'b01;
    if (state_next == CALIBRATE && phase_next == FORCED && cycle_next == 5'd1) begin
      force_on_next = 1'b1;
      force_code_next = {upper_next & high_step_of(forced_index_next),
                         upper_next | high_step_of(forced_index_next)};
    end else if (state_next == RUN && test_force_cycle != 4'd0 && test_force_cycle <= 4'd14
                 && cycle_next == {1'b0, test_force_cycle}) begin
      force_on_next = 1'b1;
      force_code_next = test_force_value;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= WAIT;
      phase <= RAMP_RESET;
      cycle <= 5'd0;
      timer <= 8'd0;
      upper <= 1'b0;
      pair <= 4'd0;
      pairs_code <= 2'd0;
      forced_index <= 3'd0;
      seen <= 1'b0;
      hold <= 1'b0;
      force_on <= 1'b0;
      force_code <= 2'b01;
      m_idle <= 1'b1;
      m_sample <= 1'b0;
      m_first <= 1'b0;
      m_amp <= 1'b0;
      m_resamp <= 1'b0;
      m_stop <= 1'b0;
      cal <= 1'b0;
      ramp_reset <= 1'b0;
      ramp_hold <= 1'b0;
      cal_busy <= 1'b1;
      cal_fail <= 1'b0;
    end else begin
      state <= state_next;
      phase <= phase_next;
      cycle <= cycle_next;
      timer <= timer_next;
      upper <= upper_next;
      pair <= pair_next;
      pairs_code <= pairs_code_next;
      forced_index <= forced_index_next;
      seen <= seen_next;
      hold <= hold_next;
      force_on <= force_on_next;
      force_code <= force_code_next;
      cal_fail <= fail_next;

      // mode outputs for the next clock
      // the phases stop in clocks 15 to 19 and through the solve; they run in the start wait,
      // where the common-mode loop settles
      if (state_next == CALIBRATE || state_next == RUN) begin
        m_idle <= (cycle_next == 5'd0) || (cycle_next >= 5'd15);
        m_sample <= cycle_next == 5'd0;
        m_first <= cycle_next == 5'd1;
        m_amp <= (cycle_next >= 5'd1) && (cycle_next <= 5'd13);
        m_resamp <= (cycle_next >= 5'd2) && (cycle_next <= 5'd14);
        m_stop <= cycle_next >= 5'd15;
      end else begin
        m_idle <= 1'b1;
        m_sample <= 1'b0;
        m_first <= 1'b0;
        m_amp <= 1'b0;
        m_resamp <= 1'b0;
        m_stop <= state_next == SOLVE;
      end
      cal <= state_next == CALIBRATE;
      ramp_reset <= (state_next == CALIBRATE) && (phase_next == RAMP_RESET);
      ramp_hold <= hold_next;
      cal_busy <= state_next != RUN;
    end
  end

  // overrange and pair merge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      drop <= 1'b0;
      run_positive <= 1'b0;
      run_negative <= 1'b0;
      merge_count <= 4'd0;
      merge_keep <= 1'b0;
      kept <= 6'd0;
    end else begin
      if (state == CALIBRATE && phase == FORCED) begin
        case (cycle)
          5'd2: begin
            run_positive <= positive;
            run_negative <= negative;
          end
          5'd3: begin
            run_positive <= run_positive & positive;
            run_negative <= run_negative & negative;
          end
          5'd4: if ((run_positive & positive) | (run_negative & negative)) drop <= 1'b1;
          default: ;
        endcase
      end

      if (pair_end) begin
        merge_count <= 4'd13;
        merge_keep <= !drop;
        drop <= 1'b0;
        if (!drop) kept <= kept + 6'd1;
      end else if (merging) begin
        merge_count <= merge_count - 4'd1;
      end
    end
  end

  // S(k) for k = 2..14. Capture enters at index 0 while the merge and the solve
  // take index 12, so the pair register shifts both ways.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 13; i++) begin
        pair_sum[i] <= 5'sd0;
        total_sum[i] <= 10'sd0;
      end
    end else begin
      if (state == CALIBRATE && phase == FORCED && cycle >= 5'd2 && cycle <= 5'd14) begin
        for (int i = 0; i < 12; i++) pair_sum[i] <= pair_sum[i+1];
        if (positive) pair_sum[12] <= forced_high ? pair_sum[0] + 5'sd1 : pair_sum[0] - 5'sd1;
        else if (negative) pair_sum[12] <= forced_high ? pair_sum[0] - 5'sd1 : pair_sum[0] + 5'sd1;
        else pair_sum[12] <= pair_sum[0];
      end else if (merging) begin
        for (int i = 1; i < 13; i++) pair_sum[i] <= pair_sum[i-1];
        pair_sum[0] <= 5'sd0;
      end

      if (merging || solve_rotate) begin
        for (int i = 1; i < 13; i++) total_sum[i] <= total_sum[i-1];
        total_sum[0] <= (merging && merge_keep) ? total_sum[12] + 10'(pair_sum[12])
                                                 : total_sum[12];
      end
    end
  end

  // forward correction, acc doubles at every decision so d(k) q(k) ends at weight 2^(14-k)
  logic signed [32:0] addend;
  logic signed [17:0] code_biased;
  logic [15:0] code16;
  logic        unused_fraction;

  always_comb begin
    addend = 33'sd0;
    if (positive) addend = signed'({15'd0, power});
    else if (negative) addend = -signed'({15'd0, power});
    if (cycle >= 5'd9) addend = addend <<< 1;
  end

  assign code_biased = 18'(signed'(acc[32:16])) + 18'sd32768;
  assign unused_fraction = ^acc[15:0];
  assign code16 = code_biased[17] ? 16'd0 : (code_biased[16] ? 16'hffff : code_biased[15:0]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      power <= POWER_ONE;
      acc <= 33'sd0;
      dout <= 10'd0;
      dout_fine <= 6'd0;
      dout_valid <= 1'b0;
    end else begin
      if (converting && cycle == 5'd0) begin
        power <= POWER_ONE;
        acc <= 33'sd0;
      end else if (capture) begin
        acc <= (acc <<< 1) + addend;
        if (cycle != 5'd14) power <= scaled;
      end

      dout_valid <= (state == RUN) && (cycle == 5'd15);
      if (state == RUN && cycle == 5'd15) begin
        dout <= code16[15:6];
        dout_fine <= code16[5:0];
      end
    end
  end

endmodule
