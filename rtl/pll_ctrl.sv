// Sequencer, calibration, lock watch and register block of the kamsa-ring PLL.
module pll_ctrl #(
    parameter int MIN_TRIM_RUN = 3
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cnt_clk,
    input  logic        lk,
    input  logic [1:0]  coh,
    input  logic        standby,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,
    output logic [14:0] therm,
    output logic [2:0]  trim,
    output logic [3:0]  icp,
    output logic [2:0]  m,
    output logic [1:0]  preset,
    output logic        bias_en,
    output logic        vco_en,
    output logic        div_en,
    output logic        cp_en,
    output logic        pfd_en,
    output logic        inj_en,
    output logic        chk_en,
    output logic        coh_clr,
    output logic        sel,
    output logic        div_rst,
    output logic        locked,
    output logic        cal_fail,
    output logic        ratio_fail
);

  // TIMING IN REFERENCE CYCLES
  localparam int START_CYCLES = 25;
  localparam int SETTLE_CYCLES = 4;
  localparam int SYNC_CYCLES = 4;
  localparam int SEARCH_WINDOW = 16;
  localparam int REACH_WINDOW = 64;
  localparam int TRIM_WINDOW = 8;
  localparam int CHECK_WINDOW = 16;
  localparam int FLAG_SYNC = 2;
  localparam int LOCK_RUN = 128;
  localparam int MISS_LIMIT = 4;
  localparam int LOCK_TIMEOUT = 400;
  localparam int CHECK_PERIOD = 256;
  localparam int WAKE_CYCLES = 8;

  // The counter's value reaches the reference domain two to three cycles late, so each window opens
  // after the settling cycles plus that latency and closes the same distance after its last cycle.
  localparam int COUNT_OPEN = SETTLE_CYCLES + SYNC_CYCLES - 1;
  localparam int SEARCH_CLOSE = COUNT_OPEN + SEARCH_WINDOW;
  localparam int REACH_CLOSE = COUNT_OPEN + REACH_WINDOW;
  localparam int TRIM_CLEAR = SETTLE_CYCLES - 1;
  localparam int TRIM_READ = SETTLE_CYCLES + TRIM_WINDOW + FLAG_SYNC - 1;
  localparam int CHECK_READ = CHECK_WINDOW + FLAG_SYNC;
  localparam int CHECK_OPEN = CHECK_READ - CHECK_WINDOW;

  // CLOSED-LOOP COUNT
  // Each closed-loop window counts cnt_clk through the divider over its last 16 cycles against 2N, the search's
  // target, and fails outside an eighth of it (6 counts at N = 24, 8 at N = 32). The tolerance holds even if the
  // loop, still pulling in from mid-window after calibration, corrected nothing: there the kept band runs within
  // half a band step and two search counts of the target, or one band step after a reach step, under 8% at a
  // 6.9% step, and the window's count reads within one (2% at N = 24). A dead divider reads 0, and one dividing
  // by 4 or 3 reads a half or two thirds of 2N.
  localparam int COUNT_TOLERANCE_SHIFT = 3;

  // CODES
  localparam logic [2:0] M_MAX = 3'd4;
  localparam logic [2:0] M_RESET = 3'd4;
  localparam logic [3:0] BAND_FIRST = 4'd8;
  localparam logic [2:0] TRIM_RESET = 3'd3;
  localparam logic [2:0] CLASS_RESET = 3'd4;
  localparam logic [1:0] PRESET_OFF = 2'd0;
  localparam logic [1:0] PRESET_LOW = 2'd1;
  localparam logic [1:0] PRESET_MID = 2'd2;
  localparam logic [1:0] PRESET_HIGH = 2'd3;

  // GAIN CLASS AND PUMP TABLE
  // Thresholds in sixteenths of a count for each unit of 12 + m; class 0 is the lowest gain.
  localparam int CLASSES = 8;
  // A dead band reads a difference within one count of zero, so below two there is no gain to read.
  localparam int MINIMUM_DIFFERENCE = 2;
  localparam int BANDS = 16;
  localparam logic [(CLASSES - 1) * 8 - 1:0] GAIN_THRESHOLDS = {8'd23, 8'd26, 8'd30, 8'd34, 8'd39, 8'd44, 8'd50};

  // Pump code by band and gain class, one row a band from band 0, class 0 first in each row. Icarus takes no
  // array parameters, so the table is one vector read through pump_code.
  localparam logic [BANDS * CLASSES * 4 - 1:0] PUMP_TABLE = {
      4'd13, 4'd10, 4'd8, 4'd6, 4'd4, 4'd3, 4'd1, 4'd0,
      4'd13, 4'd10, 4'd8, 4'd6, 4'd4, 4'd3, 4'd1, 4'd0,
      4'd13, 4'd10, 4'd8, 4'd6, 4'd4, 4'd3, 4'd1, 4'd0,
      4'd13, 4'd10, 4'd8, 4'd6, 4'd4, 4'd3, 4'd1, 4'd0,
      4'd13, 4'd10, 4'd8, 4'd6, 4'd4, 4'd3, 4'd1, 4'd0,
      4'd13, 4'd10, 4'd8, 4'd6, 4'd4, 4'd3, 4'd1, 4'd0,
      4'd13, 4'd10, 4'd8, 4'd6, 4'd4, 4'd3, 4'd1, 4'd0,
      4'd13, 4'd10, 4'd8, 4'd6, 4'd4, 4'd3, 4'd1, 4'd0,
      4'd13, 4'd10, 4'd8, 4'd6, 4'd4, 4'd3, 4'd1, 4'd0,
      4'd13, 4'd10, 4'd8, 4'd6, 4'd4, 4'd3, 4'd1, 4'd0,
      4'd13, 4'd10, 4'd8, 4'd6, 4'd4, 4'd3, 4'd1, 4'd0,
      4'd13, 4'd10, 4'd8, 4'd6, 4'd4, 4'd3, 4'd1, 4'd0,
      4'd13, 4'd10, 4'd8, 4'd6, 4'd4, 4'd3, 4'd1, 4'd0,
      4'd13, 4'd10, 4'd8, 4'd6, 4'd4, 4'd3, 4'd1, 4'd0,
      4'd13, 4'd10, 4'd8, 4'd6, 4'd4, 4'd3, 4'd1, 4'd0,
      4'd13, 4'd10, 4'd8, 4'd6, 4'd4, 4'd3, 4'd1, 4'd0
  };

  // REGISTER ADDRESSES
  localparam logic [3:0] ADDR_CONTROL = 4'h0;
  localparam logic [3:0] ADDR_BAND = 4'h1;
  localparam logic [3:0] ADDR_TRIM = 4'h2;
  localparam logic [3:0] ADDR_STATUS = 4'h3;
  localparam logic [3:0] ADDR_STATE = 4'h4;
  localparam logic [3:0] ADDR_COUNT_SEARCH = 4'h5;
  localparam logic [3:0] ADDR_COUNT_LOW = 4'h6;
  localparam logic [3:0] ADDR_COUNT_HIGH = 4'h7;
  localparam logic [3:0] ADDR_TRIM_MAP = 4'h8;
  localparam logic [3:0] ADDR_ICP = 4'h9;
  localparam logic [3:0] ADDR_COUNT_TOP = 4'hA;
  localparam logic [3:0] ADDR_CLASS = 4'hB;

  // STATES
  typedef enum logic [3:0] {
    START    = 4'd0,
    SEARCH   = 4'd1,
    REACH    = 4'd2,
    TRIM     = 4'd3,
    CLOSE    = 4'd4,
    ACQUIRE  = 4'd5,
    LOCKED   = 4'd6,
    CHECK    = 4'd7,
    STANDBY  = 4'd8,
    WAKE     = 4'd9,
    FAIL     = 4'd10
  } state_t;

  // RESET SYNCHRONISERS
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  logic [1:0] count_reset_sync;
  logic       count_reset_n;

  always_ff @(posedge cnt_clk or negedge rst_n)
    if (!rst_n) count_reset_sync <= 2'b00;
    else count_reset_sync <= {count_reset_sync[0], 1'b1};

  assign count_reset_n = count_reset_sync[1];

  // FREQUENCY COUNTER
  logic [9:0] count_binary;
  logic [9:0] count_gray;
  logic [9:0] count_next;

  assign count_next = count_binary + 10'd1;

  always_ff @(posedge cnt_clk or negedge count_reset_n)
    if (!count_reset_n) begin
      count_binary <= '0;
      count_gray <= '0;
    end else begin
      count_binary <= count_next;
      count_gray <= count_next ^ (count_next >> 1);
    end

  // COUNT CROSSING
  logic [9:0] gray_sync1;
  logic [9:0] gray_sync2;
  logic [9:0] count_now;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      gray_sync1 <= '0;
      gray_sync2 <= '0;
    end else begin
      gray_sync1 <= count_gray;
      gray_sync2 <= gray_sync1;
    end

  function automatic logic [9:0] gray_to_binary(input logic [9:0] gray);
    logic [9:0] binary;
    binary[9] = gray[9];
    for (int k = 8; k >= 0; k--) binary[k] = binary[k + 1] ^ gray[k];
    return binary;
  endfunction

  assign count_now = gray_to_binary(gray_sync2);

  // INPUT SYNCHRONISERS
  logic [1:0] lk_sync;
  logic [1:0] coh_sync1;
  logic [1:0] coh_sync2;
  logic [1:0] standby_sync;
  logic       lk_seen;
  logic       standby_seen;
  logic       coherent;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      lk_sync <= 2'b00;
      coh_sync1 <= 2'b00;
      coh_sync2 <= 2'b00;
      standby_sync <= 2'b00;
    end else begin
      lk_sync <= {lk_sync[0], lk};
      coh_sync1 <= coh;
      coh_sync2 <= coh_sync1;
      standby_sync <= {standby_sync[0], standby};
    end

  assign lk_seen = lk_sync[1];
  assign standby_seen = standby_sync[1];

  // A code locks when at least one flag stayed clear: one sampler may sit on its data's transition.
  assign coherent = (coh_sync2 != 2'b11);

  // TRIM RUN
  function automatic logic [6:0] longest_run(input logic [7:0] map);
    logic [2:0] run_start;
    logic [3:0] run_length;
    logic [2:0] best_start;
    logic [3:0] best_length;
    run_start = 3'd0;
    run_length = 4'd0;
    best_start = 3'd0;
    best_length = 4'd0;
    for (int code = 0; code < 8; code++) begin
      if (map[code]) begin
        if (run_length == 4'd0) run_start = 3'(code);
        run_length = run_length + 4'd1;
        if (run_length > best_length) begin
          best_length = run_length;
          best_start = run_start;
        end
      end else begin
        run_length = 4'd0;
      end
    end
    return {best_start, best_length};
  endfunction

  // GAIN CLASS AND PUMP CODE
  function automatic logic [2:0] class_of(input logic [9:0] difference, input logic [2:0] m_value);
    logic [13:0] scaled_difference;
    logic [13:0] scaled_threshold;
    logic [2:0]  met;
    scaled_difference = {difference, 4'd0};
    met = 3'd0;
    for (int k = 0; k < CLASSES - 1; k++) begin
      scaled_threshold = 14'(GAIN_THRESHOLDS[(CLASSES - 2 - k) * 8 +: 8]) * (14'd12 + 14'(m_value));
      if (scaled_difference >= scaled_threshold) met = met + 3'd1;
    end
    return met;
  endfunction

  function automatic logic [3:0] pump_code(input logic [3:0] band_value, input logic [2:0] class_value);
    return PUMP_TABLE[(BANDS * CLASSES - 1 - int'({band_value, class_value})) * 4 +: 4];
  endfunction

  // SEQUENCER STATE
  state_t     state, state_d;
  logic [8:0] timer, timer_d;
  logic [2:0] step, step_d;
  logic [3:0] band, band_d;
  logic [2:0] trim_code, trim_code_d;
  logic [2:0] m_code, m_code_d;
  logic       override, override_d;
  logic [3:0] band_override, band_override_d;
  logic [2:0] trim_override, trim_override_d;
  logic [2:0] class_override, class_override_d;
  logic [2:0] gain_class, gain_class_d;
  logic [3:0] best_band, best_band_d;
  logic [9:0] best_error, best_error_d;
  logic [9:0] count_open, count_open_d;
  logic [7:0] count_search, count_search_d;
  logic [9:0] count_low, count_low_d;
  logic [9:0] count_high, count_high_d;
  logic       reach_stepped, reach_stepped_d;
  logic [7:0] trim_map, trim_map_d;
  logic [7:0] lk_run, lk_run_d;
  logic [2:0] misses, misses_d;
  logic [8:0] acquire_timer, acquire_timer_d;
  logic [8:0] check_timer, check_timer_d;
  logic       locked_q, locked_d;
  logic       cal_fail_q, cal_fail_d;
  logic       ratio_fail_q, ratio_fail_d;
  logic [15:0] failed_bands, failed_bands_d;
  logic       calibrated, calibrated_d;
  logic       window_failed, window_failed_d;
  logic       count_failed, count_failed_d;

  // DECISION TERMS
  logic [9:0] measured;
  logic [7:0] measured_saturated;
  logic signed [10:0] count_difference;
  logic [2:0] reach_class;
  logic [9:0] search_target;
  logic [9:0] reach_target;
  logic [9:0] count_error;
  logic       check_counted;
  logic       search_better;
  logic [6:0] run;
  logic [2:0] run_start;
  logic [3:0] run_length;
  logic [7:0] trim_map_final;
  logic       write_control;
  logic       write_band;
  logic       write_trim;
  logic       write_class;
  logic       restart;
  logic [2:0] m_written;
  logic       override_written;
  logic [3:0] band_written;
  logic [2:0] trim_written;
  logic [2:0] class_written;

  assign measured = count_now - count_open;
  // Only the search count's register saturates; every decision reads the 10-bit count
  assign measured_saturated = (measured > 10'd255) ? 8'd255 : measured[7:0];
  assign count_difference = $signed({1'b0, measured}) - $signed({1'b0, count_low});
  assign reach_class = class_of(count_difference[9:0], m_code);
  assign search_target = 10'd4 * (10'd12 + {7'd0, m_code});
  assign reach_target = 10'd16 * (10'd12 + {7'd0, m_code});
  assign count_error = (measured > search_target) ? measured - search_target : search_target - measured;
  assign search_better = (step == 3'd0) || (count_error < best_error);
  assign check_counted = (count_error <= (search_target >> COUNT_TOLERANCE_SHIFT));
  assign trim_map_final = trim_map | (8'(coherent) << step);
  assign run = longest_run(trim_map_final);
  assign run_start = run[6:4];
  assign run_length = run[3:0];

  assign write_control = reg_we && reg_addr == ADDR_CONTROL;
  assign write_band = reg_we && reg_addr == ADDR_BAND;
  assign write_trim = reg_we && reg_addr == ADDR_TRIM;
  assign write_class = reg_we && reg_addr == ADDR_CLASS;
  assign m_written = (reg_wdata[2:0] > M_MAX) ? M_MAX : reg_wdata[2:0];
  assign override_written = reg_wdata[4];
  assign band_written = reg_wdata[3:0];
  assign trim_written = reg_wdata[2:0];
  assign class_written = reg_wdata[2:0];
  assign restart = write_control || write_band || ((write_trim || write_class) && override);

  // NEXT STATE
  always_comb begin
    state_d = state;
    timer_d = timer;
    step_d = step;
    band_d = band;
    trim_code_d = trim_code;
    m_code_d = m_code;
    override_d = override;
    band_override_d = band_override;
    trim_override_d = trim_override;
    class_override_d = class_override;
    gain_class_d = gain_class;
    best_band_d = best_band;
    best_error_d = best_error;
    count_open_d = count_open;
    count_search_d = count_search;
    count_low_d = count_low;
    count_high_d = count_high;
    reach_stepped_d = reach_stepped;
    trim_map_d = trim_map;
    lk_run_d = lk_run;
    misses_d = misses;
    acquire_timer_d = acquire_timer;
    check_timer_d = check_timer;
    locked_d = locked_q;
    cal_fail_d = cal_fail_q;
    ratio_fail_d = ratio_fail_q;
    failed_bands_d = failed_bands;
    calibrated_d = calibrated;
    window_failed_d = window_failed;
    count_failed_d = count_failed;

    case (state)
      // Start-up
      START: begin
        timer_d = timer + 9'd1;
        if (timer == 9'(START_CYCLES - 1)) begin
          state_d = SEARCH;
          timer_d = '0;
          step_d = '0;
          band_d = override ? band_override : BAND_FIRST;
        end
      end

      // Binary band search at mid-window
      SEARCH: begin
        timer_d = timer + 9'd1;
        if (timer == 9'(COUNT_OPEN)) count_open_d = count_now;
        if (override && timer == 9'(SETTLE_CYCLES - 1)) begin
          state_d = CLOSE;
          timer_d = '0;
          band_d = band_override;
          trim_code_d = trim_override;
          gain_class_d = class_override;
          acquire_timer_d = '0;
          lk_run_d = '0;
          calibrated_d = 1'b1;
        end else if (timer == 9'(SEARCH_CLOSE)) begin
          timer_d = '0;
          count_search_d = measured_saturated;
          if (search_better) begin
            best_band_d = band;
            best_error_d = count_error;
          end
          if (step == 3'd3) begin
            state_d = REACH;
            step_d = '0;
            reach_stepped_d = 1'b0;
            band_d = search_better ? band : best_band;
          end else begin
            step_d = step + 3'd1;
            // Too fast a count keeps the bit, since a higher band is slower
            if (measured > search_target)
              band_d = band | (4'd4 >> step);
            else
              band_d = (band & ~(4'd8 >> step)) | (4'd4 >> step);
          end
        end
      end

      // Reach check at both ends of the window
      REACH: begin
        timer_d = timer + 9'd1;
        if (timer == 9'(COUNT_OPEN)) count_open_d = count_now;
        if (timer == 9'(REACH_CLOSE)) begin
          timer_d = '0;
          if (step == 3'd0) begin
            count_low_d = measured;
            step_d = 3'd1;
          end else begin
            count_high_d = measured;
            step_d = 3'd0;
            // A dead band or a ring that did not start gives no gain to pick a pump code from
            if (count_difference < 11'sd1 * MINIMUM_DIFFERENCE) begin
              cal_fail_d = 1'b1;
              state_d = FAIL;
            end else if (reach_target < count_low) begin
              if (reach_stepped || band == 4'd15) begin
                cal_fail_d = 1'b1;
                state_d = FAIL;
              end else begin
                band_d = band + 4'd1;
                reach_stepped_d = 1'b1;
              end
            end else if (reach_target > measured) begin
              if (reach_stepped || band == 4'd0) begin
                cal_fail_d = 1'b1;
                state_d = FAIL;
              end else begin
                band_d = band - 4'd1;
                reach_stepped_d = 1'b1;
              end
            end else begin
              state_d = TRIM;
              gain_class_d = reach_class;
              trim_code_d = '0;
              trim_map_d = '0;
            end
          end
        end
      end

      // Trim by coherence, every code
      TRIM: begin
        timer_d = timer + 9'd1;
        if (timer == 9'(TRIM_READ)) begin
          timer_d = '0;
          trim_map_d = trim_map_final;
          if (step == 3'd7) begin
            step_d = '0;
            // A run of all eight codes keeps its middle code too; the closed-loop count catches a dead divider
            if (run_length < 4'(MIN_TRIM_RUN)) begin
              ratio_fail_d = 1'b1;
              state_d = FAIL;
            end else begin
              trim_code_d = run_start + 3'((run_length - 4'd1) >> 1);
              state_d = CLOSE;
              acquire_timer_d = '0;
              lk_run_d = '0;
              calibrated_d = 1'b1;
            end
          end else begin
            step_d = step + 3'd1;
            trim_code_d = step + 3'd1;
          end
        end
      end

      // Coherence window and count with the loop closed
      CLOSE, CHECK: begin
        timer_d = timer + 9'd1;
        if (timer == 9'(CHECK_OPEN)) count_open_d = count_now;
        if (timer == 9'(CHECK_READ)) begin
          timer_d = '0;
          if (coherent && check_counted) begin
            if (state == CLOSE) state_d = ACQUIRE;
            else state_d = LOCKED;
            check_timer_d = '0;
          end else begin
            locked_d = 1'b0;
            window_failed_d = 1'b1;
            count_failed_d = !check_counted;
            // A second failure at a band fails the ratio. m changes only by a write, which clears the bands,
            // and a search that alternates between two bands still ends.
            if (failed_bands[band]) begin
              ratio_fail_d = 1'b1;
              state_d = FAIL;
            end else begin
              failed_bands_d = failed_bands | (16'd1 << band);
              state_d = SEARCH;
              step_d = '0;
              band_d = override ? band_override : BAND_FIRST;
              calibrated_d = 1'b0;
            end
          end
        end
      end

      // Acquisition
      ACQUIRE: begin
        if (lk_run == 8'(LOCK_RUN - 1) && lk_seen) begin
          state_d = LOCKED;
          locked_d = 1'b1;
          misses_d = '0;
          check_timer_d = '0;
        end
      end

      // In lock
      LOCKED: begin
        check_timer_d = check_timer + 9'd1;
        if (check_timer == 9'(CHECK_PERIOD - 1)) begin
          state_d = CHECK;
          timer_d = '0;
        end
      end

      // Standby and its exit
      STANDBY: begin
        if (!standby_seen) begin
          if (calibrated) state_d = WAKE;
          else state_d = START;
          timer_d = '0;
        end
      end

      WAKE: begin
        timer_d = timer + 9'd1;
        if (timer == 9'(WAKE_CYCLES - 1)) begin
          state_d = CLOSE;
          timer_d = '0;
          acquire_timer_d = '0;
          lk_run_d = '0;
        end
      end

      FAIL: ;

      default: begin
        state_d = START;
        timer_d = '0;
      end
    endcase

    // Lock counting with the loop closed
    if (state == CLOSE || state == ACQUIRE) begin
      lk_run_d = lk_seen ? ((lk_run == 8'(LOCK_RUN)) ? lk_run : lk_run + 8'd1) : 8'd0;
      acquire_timer_d = acquire_timer + 9'd1;
      if (acquire_timer == 9'(LOCK_TIMEOUT - 1) && state_d != LOCKED && state_d != FAIL) begin
        cal_fail_d = 1'b1;
        state_d = FAIL;
      end
    end

    // Loss of lock
    if (state == LOCKED || state == CHECK) begin
      misses_d = lk_seen ? 3'd0 : misses + 3'd1;
      if (!lk_seen && misses == 3'(MISS_LIMIT - 1) && state_d != FAIL) begin
        locked_d = 1'b0;
        state_d = SEARCH;
        timer_d = '0;
        step_d = '0;
        band_d = override ? band_override : BAND_FIRST;
        calibrated_d = 1'b0;
      end
    end

    // Standby entry
    if (standby_seen && state != STANDBY && state != FAIL && state_d != FAIL) begin
      state_d = STANDBY;
      timer_d = '0;
      locked_d = 1'b0;
      if (state == START || state == SEARCH || state == REACH || state == TRIM) calibrated_d = 1'b0;
    end

    // Register writes
    if (write_control) begin
      m_code_d = m_written;
      override_d = override_written;
    end
    if (write_band) band_override_d = band_written;
    if (write_trim) trim_override_d = trim_written;
    if (write_class) class_override_d = class_written;
    if (restart) begin
      locked_d = 1'b0;
      cal_fail_d = 1'b0;
      ratio_fail_d = 1'b0;
      failed_bands_d = '0;
      window_failed_d = 1'b0;
      count_failed_d = 1'b0;
      calibrated_d = 1'b0;
      timer_d = '0;
      step_d = '0;
      if (state == STANDBY || (standby_seen && state != FAIL)) begin
        state_d = STANDBY;
      end else if (state == FAIL || state == START) begin
        state_d = START;
      end else begin
        state_d = SEARCH;
        band_d = override_d ? band_override_d : BAND_FIRST;
      end
    end
  end

  // SEQUENCER REGISTERS
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= START;
      timer <= '0;
      step <= '0;
      band <= BAND_FIRST;
      trim_code <= TRIM_RESET;
      m_code <= M_RESET;
      override <= 1'b0;
      band_override <= BAND_FIRST;
      trim_override <= TRIM_RESET;
      class_override <= CLASS_RESET;
      gain_class <= CLASS_RESET;
      best_band <= BAND_FIRST;
      best_error <= '0;
      count_open <= '0;
      count_search <= '0;
      count_low <= '0;
      count_high <= '0;
      reach_stepped <= 1'b0;
      trim_map <= '0;
      lk_run <= '0;
      misses <= '0;
      acquire_timer <= '0;
      check_timer <= '0;
      locked_q <= 1'b0;
      cal_fail_q <= 1'b0;
      ratio_fail_q <= 1'b0;
      failed_bands <= '0;
      calibrated <= 1'b0;
      window_failed <= 1'b0;
      count_failed <= 1'b0;
    end else begin
      state <= state_d;
      timer <= timer_d;
      step <= step_d;
      band <= band_d;
      trim_code <= trim_code_d;
      m_code <= m_code_d;
      override <= override_d;
      band_override <= band_override_d;
      trim_override <= trim_override_d;
      class_override <= class_override_d;
      gain_class <= gain_class_d;
      best_band <= best_band_d;
      best_error <= best_error_d;
      count_open <= count_open_d;
      count_search <= count_search_d;
      count_low <= count_low_d;
      count_high <= count_high_d;
      reach_stepped <= reach_stepped_d;
      trim_map <= trim_map_d;
      lk_run <= lk_run_d;
      misses <= misses_d;
      acquire_timer <= acquire_timer_d;
      check_timer <= check_timer_d;
      locked_q <= locked_d;
      cal_fail_q <= cal_fail_d;
      ratio_fail_q <= ratio_fail_d;
      failed_bands <= failed_bands_d;
      calibrated <= calibrated_d;
      window_failed <= window_failed_d;
      count_failed <= count_failed_d;
    end

  // OUTPUT DECODE
  // Outputs are decoded from the next state and registered, so the analog blocks see no glitches.
  logic [14:0] therm_d;
  logic [3:0]  icp_d;
  logic [1:0]  preset_d;
  logic        bias_en_d;
  logic        vco_en_d;
  logic        div_en_d;
  logic        cp_en_d;
  logic        pfd_en_d;
  logic        inj_en_d;
  logic        chk_en_d;
  logic        coh_clr_d;
  logic        sel_d;
  logic        div_rst_d;

  always_comb begin
    for (int k = 0; k < 15; k++) therm_d[k] = (band_d > 4'(k));
    icp_d = pump_code(band_d, gain_class_d);
    preset_d = PRESET_OFF;
    bias_en_d = 1'b0;
    vco_en_d = 1'b0;
    div_en_d = 1'b0;
    cp_en_d = 1'b0;
    pfd_en_d = 1'b0;
    inj_en_d = 1'b0;
    chk_en_d = 1'b0;
    coh_clr_d = 1'b0;
    sel_d = 1'b1;
    div_rst_d = 1'b1;

    case (state_d)
      START, SEARCH, REACH, TRIM: begin
        bias_en_d = 1'b1;
        vco_en_d = 1'b1;
        div_en_d = 1'b1;
        cp_en_d = 1'b1;
        chk_en_d = 1'b1;
        preset_d = PRESET_MID;
        if (state_d == REACH) preset_d = (step_d == 3'd0) ? PRESET_LOW : PRESET_HIGH;
        if (state_d == TRIM) begin
          inj_en_d = 1'b1;
          coh_clr_d = (timer_d == 9'(TRIM_CLEAR));
        end
      end
      CLOSE, CHECK, ACQUIRE, LOCKED: begin
        bias_en_d = 1'b1;
        vco_en_d = 1'b1;
        div_en_d = 1'b1;
        cp_en_d = 1'b1;
        pfd_en_d = 1'b1;
        inj_en_d = 1'b1;
        sel_d = 1'b0;
        div_rst_d = 1'b0;
        if (state_d == CLOSE || state_d == CHECK) begin
          chk_en_d = 1'b1;
          coh_clr_d = (timer_d == 9'd0);
        end
      end
      WAKE: begin
        bias_en_d = 1'b1;
        vco_en_d = 1'b1;
        div_en_d = 1'b1;
        cp_en_d = 1'b1;
        inj_en_d = 1'b1;
        sel_d = 1'b0;
      end
      // The pump's buffer keeps the filter voltage, so the bias stays on
      STANDBY: bias_en_d = 1'b1;
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      therm <= '0;
      icp <= '0;
      preset <= PRESET_OFF;
      bias_en <= 1'b0;
      vco_en <= 1'b0;
      div_en <= 1'b0;
      cp_en <= 1'b0;
      pfd_en <= 1'b0;
      inj_en <= 1'b0;
      chk_en <= 1'b0;
      coh_clr <= 1'b0;
      sel <= 1'b1;
      div_rst <= 1'b1;
    end else begin
      therm <= therm_d;
      icp <= icp_d;
      preset <= preset_d;
      bias_en <= bias_en_d;
      vco_en <= vco_en_d;
      div_en <= div_en_d;
      cp_en <= cp_en_d;
      pfd_en <= pfd_en_d;
      inj_en <= inj_en_d;
      chk_en <= chk_en_d;
      coh_clr <= coh_clr_d;
      sel <= sel_d;
      div_rst <= div_rst_d;
    end

  assign trim = trim_code;
  assign m = m_code;
  assign locked = locked_q;
  assign cal_fail = cal_fail_q;
  assign ratio_fail = ratio_fail_q;

  // REGISTER READ
  // The selects sit outside the read process, since Icarus makes a process sensitive to every bit of a selected
  // vector and warns of it.
  logic [7:0] count_low_read;
  logic [7:0] count_high_read;
  logic [7:0] count_top_read;

  assign count_low_read = count_low[7:0];
  assign count_high_read = count_high[7:0];
  assign count_top_read = {2'd0, count_high[9:8], 2'd0, count_low[9:8]};

  always_comb begin
    case (reg_addr)
      ADDR_CONTROL: reg_rdata = {3'd0, override, 1'b0, m_code};
      ADDR_BAND: reg_rdata = {4'd0, band};
      ADDR_TRIM: reg_rdata = {5'd0, trim_code};
      ADDR_STATUS: reg_rdata = {2'd0, count_failed, state == STANDBY, window_failed, ratio_fail_q, cal_fail_q,
                                locked_q};
      ADDR_STATE: reg_rdata = {4'd0, state};
      ADDR_COUNT_SEARCH: reg_rdata = count_search;
      ADDR_COUNT_LOW: reg_rdata = count_low_read;
      ADDR_COUNT_HIGH: reg_rdata = count_high_read;
      ADDR_TRIM_MAP: reg_rdata = trim_map;
      ADDR_ICP: reg_rdata = {4'd0, icp};
      ADDR_COUNT_TOP: reg_rdata = count_top_read;
      ADDR_CLASS: reg_rdata = {5'd0, gain_class};
      default: reg_rdata = 8'd0;
    endcase
  end

endmodule
