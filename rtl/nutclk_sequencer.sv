module nutclk_sequencer
  import nutclk_pkg::*;
(
  input  logic                          clk,
  input  logic                          reset_n,

  input  logic                          restart,
  input  logic                          enable_set,
  input  logic                          auto_relock,
  input  logic [2:0]                    nsel_set,
  input  logic                          band_override_set,
  input  logic [3:0]                    band_set,
  input  logic                          trim_override_set,
  input  logic [5:0]                    code_set,

  input  logic                          done,
  input  logic [COUNT_WIDTH-1:0]        count,
  input  logic                          ref_missing,
  input  logic                          in_window,

  output logic [3:0]                    band,
  output logic [5:0]                    ip_code,
  output logic [2:0]                    nsel,
  output logic                          prescale,
  output logic                          vint_force,
  output logic [2:0]                    sel,
  output logic                          div_rst,
  output logic                          gate,
  output logic                          pfd_en,
  output logic                          watch,
  output logic                          lock,
  output logic                          lost_event,
  output logic                          miss_event,
  output logic                          cal_done,
  output logic                          cal_error,
  output logic                          busy,
  output logic signed [COUNT_WIDTH:0]   dcount
);

  typedef enum logic [3:0] {
    IDLE, START, SEARCH, NEAR_CHOSEN, NEAR_OTHER, TRIM_LOW, TRIM_HIGH,
    CLOSE, RELEASE, ACQUIRE, LOCKED, LOST, FAILED
  } state_t;

  typedef enum logic [1:0] {SETTLE, RESET, GATE, WAIT} phase_t;

  // ladder taps, in fourteenths of the window from vlo: 7, 0, 14, then the release taps 3, 5, 9 and 11
  localparam logic [2:0] TAP_MID = 3'b000;
  localparam logic [2:0] TAP_LOW = 3'b001;
  localparam logic [2:0] TAP_HIGH = 3'b010;
  localparam logic [2:0] TAP_3 = 3'b011;
  localparam logic [2:0] TAP_5 = 3'b100;
  localparam logic [2:0] TAP_9 = 3'b101;
  localparam logic [2:0] TAP_11 = 3'b110;

  localparam int unsigned NUMERATOR_WIDTH = $clog2(TRIM_DIVIDE * (TRIM_CONSTANT + DCOUNT_CEILING) + 1);
  localparam int unsigned STEP_WIDTH = $clog2(NUMERATOR_WIDTH + 1);
  localparam int unsigned BIAS_WIDTH = $clog2(BIAS_WAIT + 1);
  localparam int unsigned WINDOWS_WIDTH = $clog2(ACQUIRE_WINDOWS);
  localparam int unsigned MISSES_WIDTH = $clog2(MISS_WINDOWS);

  state_t                          state;
  phase_t                          phase;
  logic [TIMER_WIDTH-1:0]          timer;
  logic                            load;
  logic                            band_override;
  logic                            trim_override;
  logic [1:0]                      bit_index;
  logic [3:0]                      chosen;
  logic [COUNT_WIDTH-1:0]          chosen_count;
  logic [COUNT_WIDTH-1:0]          low_count;
  logic                            good;
  logic [WINDOWS_WIDTH-1:0]        windows;
  logic                            missed;
  logic [MISSES_WIDTH-1:0]         miss_windows;
  logic [BIAS_WIDTH-1:0]           bias_count;
  logic                            bias_ready;
  logic                            gate_request;
  logic                            pfd_request;
  logic                            trimmed;

  logic [NUMERATOR_WIDTH-1:0]      numerator;
  logic [NUMERATOR_WIDTH-1:0]      denominator;
  logic [NUMERATOR_WIDTH-1:0]      remainder;
  logic [NUMERATOR_WIDTH-1:0]      quotient;
  logic [STEP_WIDTH-1:0]           steps;
  logic [NUMERATOR_WIDTH:0]        shifted;

  logic signed [COUNT_WIDTH:0]     difference;
  logic [4:0]                      divide;
  logic [COUNT_WIDTH-1:0]          target;
  logic [11:0]                     floor_limit;
  logic [11:0]                     ceiling_limit;
  logic signed [COUNT_WIDTH+4:0]   scaled_difference;
  logic signed [COUNT_WIDTH:0]     excess;
  logic [COUNT_WIDTH:0]            placed;
  logic [NUMERATOR_WIDTH-1:0]      product;
  logic [2:0]                      nearest_tap;
  logic                            placing;
  logic [COUNT_WIDTH-1:0]          distance;
  logic [COUNT_WIDTH-1:0]          chosen_distance;
  logic [TIMER_WIDTH-1:0]          window;
  logic                            calibrating;
  logic                            in_lock;
  logic                            slow;
  logic                            timed_out;
  logic                            window_bad;
  logic                            window_done;
  logic                            window_good;
  logic                            last_window;
  logic                            last_miss;

  assign bias_ready = bias_count == BIAS_WIDTH'(BIAS_WAIT);
  assign calibrating = state == SEARCH || state == NEAR_CHOSEN || state == NEAR_OTHER
                       || state == TRIM_LOW || state == TRIM_HIGH;
  assign in_lock = state == ACQUIRE || state == LOCKED;
  assign busy = calibrating || state == START || state == CLOSE || state == RELEASE;
  assign cal_error = state == FAILED;
  assign difference = $signed({1'b0, low_count}) - $signed({1'b0, count});
  assign distance = count > COUNT_WIDTH'(NEAREST_WINDOW) ? count - COUNT_WIDTH'(NEAREST_WINDOW)
                                                        : COUNT_WIDTH'(NEAREST_WINDOW) - count;
  assign chosen_distance = chosen_count > COUNT_WIDTH'(NEAREST_WINDOW)
                           ? chosen_count - COUNT_WIDTH'(NEAREST_WINDOW)
                           : COUNT_WIDTH'(NEAREST_WINDOW) - chosen_count;
  assign slow = count < COUNT_WIDTH'(SEARCH_WINDOW);
  assign shifted = {remainder, numerator[NUMERATOR_WIDTH-1]};
  assign timed_out = phase == WAIT && !done && timer == 0;
  assign window_done = phase == WAIT && done;
  assign window_bad = window_done && count != COUNT_WIDTH'(LOCK_WINDOW);
  assign window_good = count == COUNT_WIDTH'(LOCK_WINDOW) && !missed;
  assign last_window = windows == WINDOWS_WIDTH'(ACQUIRE_WINDOWS - 1);
  assign last_miss = miss_windows == MISSES_WIDTH'(MISS_WINDOWS - 1);
  assign miss_event = state == LOCKED && !in_window;

  // trim: prescaler edges at the target, the bounds on 16 dcount / N, and K N for the code
  assign divide = 5'd12 + 5'(nsel);
  assign target = COUNT_WIDTH'(TRIM_WINDOW / TRIM_PRESCALE) * COUNT_WIDTH'(divide);
  assign floor_limit = 12'(DCOUNT_FLOOR) * 12'(divide);
  assign ceiling_limit = 12'(DCOUNT_CEILING) * 12'(divide);
  assign scaled_difference = difference <<< $clog2(TRIM_DIVIDE);

  always_comb begin
    product = '0;
    for (int n = 0; n <= 4; n++)
      if (nsel == 3'(n))
        product = NUMERATOR_WIDTH'(TRIM_CONSTANT * (12 + n));
  end

  // release tap: the divider's second quotient is 112 (low - target) / dcount, the lock voltage's place
  // between vlo and vhi on a straight line, clamped to 0 to 112. A band curve bows about 0.045 of its
  // span above that line at vmid, so the midpoints between the taps at 0, 3, 5, 7, 9, 11 and 14
  // fourteenths of the window fall at 10, 28, 43, 59, 76 and 98
  assign excess = $signed({1'b0, low_count}) - $signed({1'b0, target});
  assign placed = excess < 0 ? '0 : excess > dcount ? COUNT_WIDTH'(dcount) : COUNT_WIDTH'(excess);

  always_comb
    if (quotient < NUMERATOR_WIDTH'(10))
      nearest_tap = TAP_LOW;
    else if (quotient < NUMERATOR_WIDTH'(28))
      nearest_tap = TAP_3;
    else if (quotient < NUMERATOR_WIDTH'(43))
      nearest_tap = TAP_5;
    else if (quotient < NUMERATOR_WIDTH'(59))
      nearest_tap = TAP_MID;
    else if (quotient < NUMERATOR_WIDTH'(76))
      nearest_tap = TAP_9;
    else if (quotient < NUMERATOR_WIDTH'(98))
      nearest_tap = TAP_11;
    else
      nearest_tap = TAP_HIGH;

  // the prescaler is held at divide by 4 and its counter runs through both trim counts
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      prescale <= 1'b0;
    else
      prescale <= state == TRIM_LOW || state == TRIM_HIGH;

  always_comb
    case (state)
      SEARCH:                  window = TIMER_WIDTH'(SEARCH_WINDOW - 1);
      NEAR_CHOSEN, NEAR_OTHER: window = TIMER_WIDTH'(NEAREST_WINDOW - 1);
      TRIM_LOW, TRIM_HIGH:     window = TIMER_WIDTH'(TRIM_WINDOW - 1);
      default:                 window = TIMER_WIDTH'(LOCK_WINDOW - 1);
    endcase

  // pump bias wait, counted once from reset
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      bias_count <= '0;
    else if (!bias_ready)
      bias_count <= bias_count + 1'b1;

  // phase misses of a lock window, from its gate opening to its done; the samples of the divider edges
  // in its gate arrive one to two cycles after each edge, before the done
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      missed <= 1'b0;
    else if (!in_lock || window_done)
      missed <= in_lock && !in_window;
    else if (!in_window)
      missed <= 1'b1;

  // gate and pfd enable change on falling edges, half a period from every locked divider edge
  // the reference watchdog runs in calibration and in lock, from a flop for its synchroniser
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      gate <= 1'b0;
      pfd_en <= 1'b0;
      watch <= 1'b0;
    end else begin
      gate <= gate_request;
      pfd_en <= pfd_request;
      watch <= calibrating || in_lock;
    end

  // trim division, round(K N / (16 d)) as floor((K N + 8 d) / 16 d), one bit a cycle; then, once the
  // code is written, the release tap's quotient
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      numerator <= '0;
      denominator <= '0;
      remainder <= '0;
      quotient <= '0;
      steps <= '0;
    end else if (state == TRIM_HIGH && phase == WAIT && done) begin
      numerator <= product + (NUMERATOR_WIDTH'(difference) << ($clog2(TRIM_DIVIDE) - 1));
      denominator <= NUMERATOR_WIDTH'(difference) << $clog2(TRIM_DIVIDE);
      remainder <= '0;
      quotient <= '0;
      steps <= STEP_WIDTH'(NUMERATOR_WIDTH);
    end else if (state == CLOSE && trimmed && steps == 0) begin
      numerator <= (NUMERATOR_WIDTH'(placed) << 7) - (NUMERATOR_WIDTH'(placed) << 4);
      denominator <= NUMERATOR_WIDTH'(dcount);
      remainder <= '0;
      quotient <= '0;
      steps <= STEP_WIDTH'(NUMERATOR_WIDTH);
    end else if (steps != 0) begin
      numerator <= numerator << 1;
      if (shifted >= {1'b0, denominator}) begin
        remainder <= NUMERATOR_WIDTH'(shifted - {1'b0, denominator});
        quotient <= {quotient[NUMERATOR_WIDTH-2:0], 1'b1};
      end else begin
        remainder <= NUMERATOR_WIDTH'(shifted);
        quotient <= {quotient[NUMERATOR_WIDTH-2:0], 1'b0};
      end
      steps <= steps - 1'b1;
    end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= START;
      phase <= SETTLE;
      timer <= TIMER_WIDTH'(FORCE_WAIT - 1);
      load <= 1'b1;
      band_override <= 1'b0;
      trim_override <= 1'b0;
      nsel <= 3'd4;
      band <= 4'd8;
      ip_code <= 6'd32;
      bit_index <= 2'd3;
      chosen <= 4'd8;
      chosen_count <= '0;
      low_count <= '0;
      good <= 1'b0;
      windows <= '0;
      miss_windows <= '0;
      vint_force <= 1'b1;
      sel <= TAP_MID;
      div_rst <= 1'b0;
      gate_request <= 1'b0;
      pfd_request <= 1'b0;
      lock <= 1'b0;
      lost_event <= 1'b0;
      cal_done <= 1'b0;
      trimmed <= 1'b0;
      placing <= 1'b0;
      dcount <= '0;
    end else begin
      lost_event <= 1'b0;

      if (restart) begin
        state <= START;
        timer <= TIMER_WIDTH'(FORCE_WAIT - 1);
        load <= 1'b1;
        vint_force <= 1'b1;
        sel <= TAP_MID;
        div_rst <= 1'b0;
        gate_request <= 1'b0;
        pfd_request <= 1'b0;
        lock <= 1'b0;
        cal_done <= 1'b0;

      // loss of lock: a count off in lock, misses in MISS_WINDOWS successive lock windows, no lock
      // after ACQUIRE_WINDOWS windows, or the reference lost in calibration
      end else if ((in_lock && (ref_missing || timed_out
                                || (state == LOCKED && (window_bad || (window_done && missed && last_miss)))
                                || (state == ACQUIRE && window_done && last_window && !(window_good && good))))
                   || (calibrating && ref_missing)) begin
        lock <= 1'b0;
        div_rst <= 1'b0;
        pfd_request <= 1'b0;
        gate_request <= 1'b0;
        lost_event <= 1'b1;
        vint_force <= 1'b1;
        sel <= TAP_MID;
        if (auto_relock) begin
          state <= START;
          timer <= TIMER_WIDTH'(FORCE_WAIT - 1);
          load <= 1'b1;
          cal_done <= 1'b0;
        end else begin
          state <= LOST;
        end

      // count timeout in calibration
      end else if (calibrating && timed_out) begin
        state <= FAILED;
        vint_force <= 1'b1;
        sel <= TAP_MID;

      end else begin
        case (state)
          START:
            if (load) begin
              load <= 1'b0;
              trimmed <= 1'b0;
              nsel <= nsel_set;
              band_override <= band_override_set;
              trim_override <= trim_override_set;
              ip_code <= code_set;
              if (band_override_set)
                band <= band_set;
              if (!enable_set)
                state <= IDLE;
            end else if (timer != 0) begin
              timer <= timer - 1'b1;
            end else if (band_override) begin
              start_trim();
            end else begin
              state <= SEARCH;
              band <= 4'd8;
              bit_index <= 2'd3;
              start_count(TIMER_WIDTH'(BAND_WAIT - 1));
            end

          SEARCH, NEAR_CHOSEN, NEAR_OTHER, TRIM_LOW, TRIM_HIGH, ACQUIRE, LOCKED:
            case (phase)
              SETTLE:
                if (timer != 0) begin
                  timer <= timer - 1'b1;
                end else begin
                  phase <= RESET;
                  div_rst <= 1'b1;
                  timer <= TIMER_WIDTH'(DIVIDER_RESET - 1);
                end
              RESET:
                if (timer != 0) begin
                  timer <= timer - 1'b1;
                end else begin
                  div_rst <= 1'b0;
                  open_gate();
                end
              GATE:
                if (timer != 0) begin
                  timer <= timer - 1'b1;
                end else begin
                  gate_request <= 1'b0;
                  phase <= WAIT;
                  timer <= TIMER_WIDTH'(DONE_TIMEOUT - 1);
                end
              WAIT:
                if (!done) begin
                  timer <= timer - 1'b1;
                end else begin
                  case (state)
                    SEARCH: begin
                      if (bit_index == 0) begin
                        state <= NEAR_CHOSEN;
                        band <= slow ? band : band & ~4'd1;
                        chosen <= slow ? band : band & ~4'd1;
                      end else begin
                        band <= (slow ? band : band & ~(4'd1 << bit_index)) | (4'd1 << (bit_index - 1'b1));
                        bit_index <= bit_index - 1'b1;
                      end
                      start_count(TIMER_WIDTH'(BAND_WAIT - 1));
                    end
                    NEAR_CHOSEN: begin
                      chosen_count <= count;
                      if (count < COUNT_WIDTH'(NEAREST_WINDOW) && band != 4'd15) begin
                        state <= NEAR_OTHER;
                        band <= band + 1'b1;
                        start_count(TIMER_WIDTH'(BAND_WAIT - 1));
                      end else if (count > COUNT_WIDTH'(NEAREST_WINDOW) && band != 4'd0) begin
                        state <= NEAR_OTHER;
                        band <= band - 1'b1;
                        start_count(TIMER_WIDTH'(BAND_WAIT - 1));
                      end else begin
                        start_trim();
                      end
                    end
                    NEAR_OTHER: begin
                      if (distance >= chosen_distance)
                        band <= chosen;
                      start_trim();
                    end
                    TRIM_LOW: begin
                      low_count <= count;
                      state <= TRIM_HIGH;
                      sel <= TAP_HIGH;
                      start_count(TIMER_WIDTH'(TRIM_WAIT - 1));
                    end
                    TRIM_HIGH: begin
                      dcount <= difference;
                      // an end band fails only when the target lies beyond its window
                      if (scaled_difference < $signed({1'b0, floor_limit})
                          || scaled_difference > $signed({1'b0, ceiling_limit})
                          || (band == 4'd15 && low_count < target)
                          || (band == 4'd0 && count > target)) begin
                        state <= FAILED;
                        sel <= TAP_MID;
                      end else begin
                        trimmed <= 1'b1;
                        start_close();
                      end
                    end
                    // every window counts towards ACQUIRE_WINDOWS, a good one as well
                    ACQUIRE: begin
                      good <= window_good;
                      if (window_good && good) begin
                        state <= LOCKED;
                        lock <= 1'b1;
                        miss_windows <= '0;
                      end
                      windows <= windows + 1'b1;
                      open_gate();
                    end
                    LOCKED: begin
                      miss_windows <= missed ? miss_windows + 1'b1 : '0;
                      open_gate();
                    end
                    default:
                      open_gate();
                  endcase
                end
            endcase

          // the code is written as soon as the quotient is ready, and the pfd waits PUMP_WAIT after it
          // the release tap follows the code by one division, early in PUMP_WAIT
          CLOSE: begin
            if (placing && steps == 0) begin
              sel <= nearest_tap;
              placing <= 1'b0;
            end
            if (trimmed && steps == 0) begin
              ip_code <= quotient > NUMERATOR_WIDTH'(CODE_MAX) ? 6'(CODE_MAX)
                       : quotient < NUMERATOR_WIDTH'(CODE_MIN) ? 6'(CODE_MIN) : quotient[5:0];
              trimmed <= 1'b0;
              placing <= 1'b1;
              timer <= TIMER_WIDTH'(PUMP_WAIT - 1);
            end else if (timer != 0) begin
              timer <= timer - 1'b1;
            end else if (bias_ready && !trimmed && !placing) begin
              vint_force <= 1'b0;
              div_rst <= 1'b1;
              timer <= TIMER_WIDTH'(DIVIDER_RESET - 1);
              state <= RELEASE;
            end
          end

          // divider released on a rising edge, pfd enabled on the falling edge after it
          RELEASE:
            if (timer != 0) begin
              timer <= timer - 1'b1;
            end else begin
              div_rst <= 1'b0;
              pfd_request <= 1'b1;
              cal_done <= 1'b1;
              good <= 1'b0;
              windows <= '0;
              state <= ACQUIRE;
              open_gate();
            end

          default: ;
        endcase
      end
    end

  task automatic start_count(input logic [TIMER_WIDTH-1:0] settle);
    phase <= SETTLE;
    timer <= settle;
  endtask

  task automatic open_gate();
    phase <= GATE;
    gate_request <= 1'b1;
    timer <= window;
  endtask

  task automatic start_trim();
    if (trim_override) begin
      start_close();
    end else begin
      state <= TRIM_LOW;
      sel <= TAP_LOW;
      start_count(TIMER_WIDTH'(TRIM_WAIT - 1));
    end
  endtask

  // an override code was written at the configuration copy, so the close waits PUMP_WAIT for it
  // vint goes to vmid until the trim's release tap is found
  task automatic start_close();
    state <= CLOSE;
    placing <= 1'b0;
    sel <= TAP_MID;
    vint_force <= 1'b1;
    timer <= TIMER_WIDTH'((trim_override ? PUMP_WAIT : FORCE_WAIT) - 1);
  endtask

endmodule
