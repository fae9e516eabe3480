// Control logic of the stophop PLL, clocked by the 100 MHz reference.
// After a start command it holds the filter at vmid, searches the VCO bank for each rate by counting divided
// edges against the reference, seeds the boost codes from the two counts and releases the loop, then watches lock.
// A loss of lock, or 16 windows in RUN without lock, starts the search again.
// A rate change switches the divider and the bank at once and fires two boost pulses, and a sign-LMS trim moves
// that direction's boost code by one LSB from the early sampler's count after the pulses against a baseline.

module stophop_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       div,
  input  logic       early,
  input  logic [3:0] addr,
  input  logic [8:0] wdata,
  input  logic       we,
  output logic [8:0] rdata,
  output logic       a,
  output logic [2:0] bank,
  output logic       preset,
  output logic       pump_en,
  output logic [1:0] icp,
  output logic       bup,
  output logic       bdn,
  output logic [7:0] bst
);

  localparam int WAIT_CYCLES = 4096;   // over five time constants of the bias cell's vvar filter (5.9 us at wcs)
  localparam int WINDOW = 1024;
  localparam int SEARCH_SETTLE = 8;
  localparam int FAIL_COUNTS = 16;
  localparam int LOCK_WINDOWS = 4;
  localparam int LOCK_TIMEOUT = 16;
  localparam int TRIM_WINDOW = 32;
  localparam int DEAD_BAND = 1;      // in early cycles, so 2 counts of early minus late
  localparam int REVERSALS = 4;
  localparam int MAX_STEPS = 64;
  localparam logic [8:0] SEED_RESET = 9'd198;   // 12.4 LSB a count from the design values, 4 fractional bits

  localparam logic [3:0] ADDR_CTRL = 4'd0, ADDR_STATUS = 4'd1, ADDR_ICP = 4'd2, ADDR_BANK30 = 4'd3,
                         ADDR_BANK31 = 4'd4, ADDR_PULSE1 = 4'd5, ADDR_GAP = 4'd6, ADDR_PULSE2 = 4'd7,
                         ADDR_BOOST_UP = 4'd8, ADDR_BOOST_DN = 4'd9, ADDR_SEED = 4'd10;

  typedef enum logic [1:0] {IDLE, WAIT, SEARCH, RUN} seq_t;
  typedef enum logic [2:0] {STEP_IDLE, STEP_PULSE1, STEP_GAP, STEP_PULSE2, STEP_WINDOW} step_t;

  // reset synchronisers

  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= '0;
    else        reset_pipe <= {reset_pipe[0], 1'b1};
  assign reset_n = reset_pipe[1];

  logic [1:0] div_reset_pipe;
  logic       div_reset_n;

  always_ff @(posedge div or negedge rst_n)
    if (!rst_n) div_reset_pipe <= '0;
    else        div_reset_pipe <= {div_reset_pipe[0], 1'b1};
  assign div_reset_n = div_reset_pipe[1];

  // divided-edge counter in the div domain

  logic [3:0] div_binary, div_gray;

  always_ff @(posedge div or negedge div_reset_n)
    if (!div_reset_n) begin
      div_binary <= '0;
      div_gray   <= '0;
    end else begin
      div_binary <= div_binary + 4'd1;
      div_gray   <= (div_binary + 4'd1) ^ ((div_binary + 4'd1) >> 1);
    end

  // The first stage samples on the falling edge because in lock the rising edges of div and clk coincide.
  // Half a period away from them the window counts stay exact instead of dithering by one.
  logic [3:0] gray_fall, gray_sync, gray_last;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) gray_fall <= '0;
    else          gray_fall <= div_gray;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      gray_sync <= '0;
      gray_last <= '0;
    end else begin
      gray_sync <= gray_fall;
      gray_last <= gray_sync;
    end

  function automatic logic [3:0] gray_to_binary(input logic [3:0] gray);
    for (int i = 3; i >= 0; i--)
      gray_to_binary[i] = ^(gray >> i);
  endfunction

  logic [3:0] div_edges;
  assign div_edges = gray_to_binary(gray_sync) - gray_to_binary(gray_last);

  // early sampler history

  logic                   early_q;
  logic [TRIM_WINDOW-1:0] early_history;
  logic [5:0]             early_recent;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      early_q       <= 1'b0;
      early_history <= '0;
    end else begin
      early_q       <= early;
      early_history <= {early_history[TRIM_WINDOW-2:0], early_q};
    end

  always_comb begin
    early_recent = '0;
    for (int i = 0; i < TRIM_WINDOW; i++)
      early_recent = early_recent + 6'(early_history[i]);
  end

  // registers

  logic       rate_request, pulses_en, trim_en;
  logic [1:0] icp_code;
  logic [2:0] bank30, bank31;
  logic [8:0] pulse1, gap, pulse2, boost_up, boost_dn, seed;
  logic       locked, search_done, search_fail, fallback, lost, timeout;
  logic [1:0] converged;
  logic       seed_pending;

  logic write_ctrl, write_status, start_cmd, warm_cmd;
  assign write_ctrl   = we && addr == ADDR_CTRL;
  assign write_status = we && addr == ADDR_STATUS;
  assign start_cmd    = write_ctrl && wdata[3];
  assign warm_cmd     = write_ctrl && wdata[4] && !wdata[3];

  // sequencer state

  seq_t        state;
  logic [11:0] timer;
  logic [11:0] window_edges;
  logic        search_rate;
  logic [2:0]  search_code, best_code;
  logic [11:0] best_error, best_count, count30;
  logic [2:0]  good_windows;
  logic [3:0]  unlocked_windows;
  logic signed [3:0] slip;
  logic        rate_active;

  // step and trim state

  step_t      step;
  logic [8:0] step_timer;
  logic       step_dir, step_source_first, trim_armed;
  logic [7:0] step_magnitude;
  logic [5:0] baseline, window_early;
  logic [5:0] quiet;
  logic [1:0] have_sign, last_sign;
  logic [2:0] reversals [2];
  logic [6:0] steps [2];

  // search arithmetic

  logic [11:0] window_total, window_error, new_best_error, new_best_count;
  logic [2:0]  new_best_code;
  logic        search_window_end, search_settling;

  assign search_settling   = timer < 12'(SEARCH_SETTLE);
  assign search_window_end = timer == 12'(SEARCH_SETTLE + WINDOW - 1);
  assign window_total      = window_edges + 12'(div_edges);
  assign window_error      = window_total >= 12'(WINDOW) ? window_total - 12'(WINDOW) : 12'(WINDOW) - window_total;

  always_comb begin
    if (search_code == 3'd0 || window_error < best_error) begin
      new_best_error = window_error;
      new_best_count = window_total;
      new_best_code  = search_code;
    end else begin
      new_best_error = best_error;
      new_best_count = best_count;
      new_best_code  = best_code;
    end
  end

  // seed from the two search counts

  logic signed [12:0] count_difference;
  logic [7:0]         difference_magnitude, seed_magnitude;
  logic [16:0]        seed_product;
  logic [12:0]        seed_rounded;
  logic [8:0]         seed_up, seed_dn;

  // The seed is taken a cycle after the last window, from the registered best count. The window count, the
  // choice of band and the multiply in one cycle missed the 10 ns period at the slow library corner.
  assign count_difference     = $signed({1'b0, count30}) - $signed({1'b0, best_count});
  assign difference_magnitude = count_difference > 13'sd255 || count_difference < -13'sd255 ? 8'd255 :
                                count_difference < 0 ? 8'(-count_difference) : 8'(count_difference);
  assign seed_product         = seed * difference_magnitude;
  assign seed_rounded         = 13'((seed_product + 17'd8) >> 4);
  assign seed_magnitude       = seed_rounded > 13'd255 ? 8'd255 : seed_rounded[7:0];
  assign seed_up              = seed_magnitude == 0 ? 9'd0 : {count_difference < 0, seed_magnitude};
  assign seed_dn              = seed_magnitude == 0 ? 9'd0 : {count_difference >= 0, seed_magnitude};

  // step start

  logic       step_request, step_now, pulsed, step_negative;
  logic [8:0] step_code;
  logic [7:0] step_code_magnitude;
  logic [2:0] target_bank;

  // no step in the cycle that takes the seed, so that a step never starts from the old code
  assign step_request = state == RUN && step == STEP_IDLE && rate_request != rate_active && !seed_pending;
  assign pulsed       = pulses_en && !fallback;
  assign step_code    = rate_request ? boost_up : boost_dn;
  assign step_negative = step_code[8];
  assign step_code_magnitude = step_code[7:0];
  assign target_bank  = rate_request ? bank31 : bank30;

  // pulse and window sequence, skipping phases of zero length

  step_t      step_next;
  logic [8:0] step_length;

  function automatic step_t next_phase(input step_t after, input logic [8:0] p1, input logic [8:0] g,
                                        input logic [8:0] p2, input logic window);
    next_phase = STEP_IDLE;
    if (window) next_phase = STEP_WINDOW;
    if (after < STEP_PULSE2 && p2 != 0) next_phase = STEP_PULSE2;
    if (after < STEP_GAP && g != 0) next_phase = STEP_GAP;
    if (after < STEP_PULSE1 && p1 != 0) next_phase = STEP_PULSE1;
    if (after == STEP_WINDOW) next_phase = STEP_IDLE;
  endfunction

  always_comb begin
    case (step)
      STEP_PULSE1: step_length = pulse1;
      STEP_GAP:    step_length = gap;
      STEP_PULSE2: step_length = pulse2;
      STEP_WINDOW: step_length = 9'(TRIM_WINDOW);
      default:     step_length = '0;
    endcase

    step_next = step;
    if (state != RUN) step_next = STEP_IDLE;
    else if (step == STEP_IDLE) begin
      if (step_request && pulsed) step_next = next_phase(STEP_IDLE, pulse1, gap, pulse2, trim_en);
    end else if (step_timer == step_length - 9'd1)
      step_next = next_phase(step, pulse1, gap, pulse2, trim_en);
  end

  assign step_now = step_request;

  // trim arithmetic

  logic [5:0]        window_final;
  logic signed [6:0] residual;
  logic              in_dead_band, fast;
  logic signed [9:0] code_value, code_moved;
  logic [8:0]        code_new;
  logic [8:0]        trimmed_code;
  logic [2:0]        reversals_new;
  logic [6:0]        steps_new;
  logic              direction_converged;

  // A baseline of all late or all early means the lock offset has saturated the sampler, and it then holds no
  // measure of the offset. Subtracting it would park the code where the first early (or late) cycle appears,
  // so in that case we count early against late after the pulses alone (half the window as the reference).
  logic baseline_saturated;

  assign window_final       = window_early + 6'(early_q);
  assign baseline_saturated = baseline == 6'd0 || baseline == 6'(TRIM_WINDOW);
  assign residual           = $signed({1'b0, window_final}) -
                              (baseline_saturated ? $signed(7'(TRIM_WINDOW / 2)) : $signed({1'b0, baseline}));
  assign in_dead_band       = residual <= 7'(DEAD_BAND) && residual >= -7'(DEAD_BAND);
  assign fast               = residual > 0;
  assign trimmed_code       = step_dir ? boost_up : boost_dn;

  logic signed [9:0] code_step;

  assign code_value = trimmed_code[8] ? -$signed({2'b0, trimmed_code[7:0]}) : $signed({2'b0, trimmed_code[7:0]});
  assign code_step  = fast ? code_value - 10'sd1 : code_value + 10'sd1;
  assign code_moved = code_step > 10'sd255 ? 10'sd255 : code_step < -10'sd255 ? -10'sd255 : code_step;
  assign code_new   = code_moved < 0 ? {1'b1, 8'(-code_moved)} : {1'b0, 8'(code_moved)};

  always_comb begin
    reversals_new = reversals[step_dir];
    if (!in_dead_band && have_sign[step_dir] && last_sign[step_dir] != fast && reversals_new != 3'd7)
      reversals_new = reversals_new + 3'd1;
    direction_converged = converged[step_dir] || in_dead_band || reversals_new >= 3'(REVERSALS);
    steps_new = steps[step_dir];
    if (!converged[step_dir] && !in_dead_band && steps_new != 7'(MAX_STEPS)) steps_new = steps_new + 7'd1;
  end

  // lock detector

  logic run_window_end, lock_now;
  logic signed [3:0] slip_next;

  assign run_window_end = timer == 12'(WINDOW - 1);
  assign lock_now       = window_total == 12'(WINDOW) && good_windows == 3'(LOCK_WINDOWS - 1);
  assign slip_next      = slip + $signed({1'b0, div_edges[2:0]}) - 4'sd1;

  logic trim_update;
  assign trim_update = step == STEP_WINDOW && step_timer == 9'(TRIM_WINDOW - 1) && trim_armed;

  // sequencer, lock detector, registers and trim

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      rate_request <= 1'b0;
      pulses_en    <= 1'b1;
      trim_en      <= 1'b1;
      icp_code     <= 2'd1;
      bank30       <= '0;
      bank31       <= '0;
      pulse1       <= 9'd8;
      gap          <= 9'd2;
      pulse2       <= 9'd3;
      boost_up     <= '0;
      boost_dn     <= '0;
      seed         <= SEED_RESET;
      locked       <= 1'b0;
      search_done  <= 1'b0;
      search_fail  <= 1'b0;
      fallback     <= 1'b0;
      lost         <= 1'b0;
      timeout      <= 1'b0;
      converged    <= '0;
      seed_pending <= 1'b0;
      state        <= IDLE;
      timer        <= '0;
      window_edges <= '0;
      search_rate  <= 1'b0;
      search_code  <= '0;
      best_code    <= '0;
      best_error   <= '0;
      best_count   <= '0;
      count30      <= '0;
      good_windows <= '0;
      unlocked_windows <= '0;
      slip         <= '0;
      rate_active  <= 1'b0;
      step         <= STEP_IDLE;
      step_timer   <= '0;
      step_dir     <= 1'b0;
      step_source_first <= 1'b0;
      step_magnitude <= '0;
      trim_armed   <= 1'b0;
      baseline     <= '0;
      window_early <= '0;
      quiet        <= '0;
      have_sign    <= '0;
      last_sign    <= '0;
      reversals[0] <= '0;
      reversals[1] <= '0;
      steps[0]     <= '0;
      steps[1]     <= '0;
    end else begin

      // step sequence
      step <= step_next;
      step_timer <= step_next != step ? 9'd0 : step_timer + 9'd1;
      if (step == STEP_IDLE && state == RUN) quiet <= quiet == 6'(TRIM_WINDOW) ? quiet : quiet + 6'd1;
      else quiet <= '0;
      if (step == STEP_WINDOW) window_early <= step_next == STEP_WINDOW ? window_final : '0;
      else window_early <= '0;

      if (step_now) begin
        rate_active       <= rate_request;
        step_dir          <= rate_request;
        step_source_first <= !step_negative;
        step_magnitude    <= step_code_magnitude;
        baseline          <= early_recent;
        trim_armed        <= pulsed && trim_en && locked && quiet == 6'(TRIM_WINDOW);
        quiet             <= '0;
      end

      // seed, a cycle after the search
      seed_pending <= 1'b0;
      if (seed_pending) begin
        boost_up <= seed_up;
        boost_dn <= seed_dn;
      end

      // trim update
      if (trim_update) begin
        if (!in_dead_band) begin
          if (step_dir) boost_up <= code_new;
          else          boost_dn <= code_new;
          have_sign[step_dir] <= 1'b1;
          last_sign[step_dir] <= fast;
          if (code_new[7:0] == 8'd255) fallback <= 1'b1;
        end
        reversals[step_dir] <= reversals_new;
        steps[step_dir]     <= steps_new;
        converged[step_dir] <= direction_converged;
        if (!direction_converged && steps_new == 7'(MAX_STEPS)) fallback <= 1'b1;
      end

      // sequencer
      timer <= timer + 12'd1;
      case (state)
        IDLE: timer <= '0;

        WAIT:
          if (timer == 12'(WAIT_CYCLES - 1)) begin
            state        <= SEARCH;
            timer        <= '0;
            search_fail  <= 1'b0;
            search_rate  <= 1'b0;
            search_code  <= '0;
            window_edges <= '0;
          end

        SEARCH: begin
          window_edges <= search_settling ? 12'd0 : window_total;
          if (search_window_end) begin
            timer        <= '0;
            window_edges <= '0;
            best_error   <= new_best_error;
            best_count   <= new_best_count;
            best_code    <= new_best_code;
            search_code  <= search_code + 3'd1;
            if (search_code == 3'd7) begin
              if (new_best_error > 12'(FAIL_COUNTS)) search_fail <= 1'b1;
              if (!search_rate) begin
                bank30      <= new_best_code;
                count30     <= new_best_count;
                search_rate <= 1'b1;
              end else begin
                bank31       <= new_best_code;
                seed_pending <= 1'b1;
                search_done  <= 1'b1;
                state        <= RUN;
                rate_active  <= rate_request;
                good_windows <= '0;
              end
            end
          end
        end

        RUN: begin
          window_edges <= window_total;
          if (run_window_end) begin
            timer        <= '0;
            window_edges <= '0;
            if (window_total == 12'(WINDOW)) begin
              if (good_windows != 3'(LOCK_WINDOWS)) good_windows <= good_windows + 3'd1;
              if (!locked && lock_now) begin
                locked <= 1'b1;
                slip   <= '0;
              end
            end else good_windows <= '0;

            // lock time-out
            if (locked || lock_now) unlocked_windows <= '0;
            else if (unlocked_windows != 4'(LOCK_TIMEOUT - 1)) unlocked_windows <= unlocked_windows + 4'd1;
            else begin
              timeout          <= 1'b1;
              search_done      <= 1'b0;
              state            <= WAIT;
              good_windows     <= '0;
              unlocked_windows <= '0;
            end
          end

          // loss of lock from the running count difference
          if (locked) begin
            slip <= slip_next;
            if (slip_next >= 4'sd2 || slip_next <= -4'sd2) begin
              lost         <= 1'b1;
              locked       <= 1'b0;
              search_done  <= 1'b0;
              state        <= WAIT;
              timer        <= '0;
              good_windows <= '0;
              slip         <= '0;
            end
          end
        end

        default: state <= IDLE;
      endcase

      // start commands restart the sequencer and clear the trim
      if (start_cmd || warm_cmd) begin
        locked       <= 1'b0;
        search_fail  <= 1'b0;
        fallback     <= 1'b0;
        converged    <= '0;
        have_sign    <= '0;
        reversals[0] <= '0;
        reversals[1] <= '0;
        steps[0]     <= '0;
        steps[1]     <= '0;
        timer        <= '0;
        window_edges <= '0;
        good_windows <= '0;
        unlocked_windows <= '0;
        slip         <= '0;
        step         <= STEP_IDLE;
        step_timer   <= '0;
        quiet        <= '0;
        rate_active  <= wdata[0];
      end
      if (start_cmd) begin
        state       <= WAIT;
        search_done <= 1'b0;
      end
      if (warm_cmd) begin
        state       <= RUN;
        search_done <= 1'b1;
      end

      // a new search clears the trim, because the seed replaces both codes
      if (state == SEARCH && search_window_end && search_code == 3'd7 && search_rate) begin
        fallback     <= 1'b0;
        converged    <= '0;
        have_sign    <= '0;
        reversals[0] <= '0;
        reversals[1] <= '0;
        steps[0]     <= '0;
        steps[1]     <= '0;
      end

      // register writes win over the sequencer and the trim
      if (we)
        case (addr)
          ADDR_CTRL: begin
            rate_request <= wdata[0];
            pulses_en    <= wdata[1];
            trim_en      <= wdata[2];
          end
          ADDR_STATUS: begin
            lost    <= 1'b0;
            timeout <= 1'b0;
          end
          ADDR_ICP:      icp_code <= wdata[1:0];
          ADDR_BANK30:   bank30   <= wdata[2:0];
          ADDR_BANK31:   bank31   <= wdata[2:0];
          ADDR_PULSE1:   pulse1   <= wdata;
          ADDR_GAP:      gap      <= wdata;
          ADDR_PULSE2:   pulse2   <= wdata;
          ADDR_BOOST_UP: boost_up <= wdata;
          ADDR_BOOST_DN: boost_dn <= wdata;
          ADDR_SEED:     seed     <= wdata;
          default: ;
        endcase
    end

  // registered outputs

  logic       a_next, preset_next, pump_next, bup_next, bdn_next;
  logic [2:0] bank_next;

  always_comb begin
    a_next    = state == RUN ? rate_active : rate_request;
    bank_next = (state == RUN ? rate_active : rate_request) ? bank31 : bank30;
    if (step_now) begin
      a_next    = rate_request;
      bank_next = target_bank;
    end
    if (state == SEARCH) begin
      a_next    = search_rate;
      bank_next = search_code;
    end
    preset_next = state != RUN;
    pump_next   = state == RUN;

    bup_next = 1'b0;
    bdn_next = 1'b0;
    if (state == RUN) begin
      if (step_now) begin
        if (step_next == STEP_PULSE1) begin
          bup_next = !step_negative;
          bdn_next = step_negative;
        end else if (step_next == STEP_PULSE2) begin
          bup_next = step_negative;
          bdn_next = !step_negative;
        end
        if (step_code_magnitude == 0) begin
          bup_next = 1'b0;
          bdn_next = 1'b0;
        end
      end else if (step_magnitude != 0) begin
        if (step_next == STEP_PULSE1) begin
          bup_next = step_source_first;
          bdn_next = !step_source_first;
        end else if (step_next == STEP_PULSE2) begin
          bup_next = !step_source_first;
          bdn_next = step_source_first;
        end
      end
    end
  end

  logic preset_rise, pump_rise;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      a           <= 1'b0;
      bank        <= '0;
      preset_rise <= 1'b1;
      pump_rise   <= 1'b0;
      icp         <= 2'd1;
      bup         <= 1'b0;
      bdn         <= 1'b0;
      bst         <= '0;
      rdata       <= '0;
    end else begin
      a           <= a_next;
      bank        <= bank_next;
      preset_rise <= preset_next;
      pump_rise   <= pump_next;
      icp         <= icp_code;
      bup         <= bup_next;
      bdn         <= bdn_next;
      bst         <= bup_next || bdn_next ? (step_now ? step_code_magnitude : step_magnitude) : 8'd0;
      case (addr)
        ADDR_CTRL:     rdata <= {6'b0, trim_en, pulses_en, rate_request};
        ADDR_STATUS:   rdata <= {2'b0, timeout, lost, &converged, fallback, search_fail, search_done, locked};
        ADDR_ICP:      rdata <= {7'b0, icp_code};
        ADDR_BANK30:   rdata <= {6'b0, bank30};
        ADDR_BANK31:   rdata <= {6'b0, bank31};
        ADDR_PULSE1:   rdata <= pulse1;
        ADDR_GAP:      rdata <= gap;
        ADDR_PULSE2:   rdata <= pulse2;
        ADDR_BOOST_UP: rdata <= boost_up;
        ADDR_BOOST_DN: rdata <= boost_dn;
        ADDR_SEED:     rdata <= seed;
        default:       rdata <= '0;
      endcase
    end

  // preset and pump_en change on the falling edge. The PFD ignores the reference edge that comes before
  // its enable, and with the enable half a period after it the first edge the PFD sees is the next
  // rising one, which pairs with the nearest div edge.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      preset  <= 1'b1;
      pump_en <= 1'b0;
    end else begin
      preset  <= preset_rise;
      pump_en <= pump_rise;
    end

endmodule
