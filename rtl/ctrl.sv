// Control logic of the ring PLL: registers, start-up sequencer, band search, pump trim and lock detector.
module ctrl #(
  parameter int BIAS_CYCLES        = 128,   // bias settle
  parameter int PRESET_CYCLES      = 416,   // vctrl from 0 V to vmid
  parameter int BAND_SETTLE_CYCLES = 8,     // after each band change
  parameter int KV_SETTLE_CYCLES   = 304,   // each 50 mV preset step
  parameter int CLOSE_CYCLES       = 376,   // vmid + 50 mV back to vmid, C1 included, before closing
  parameter int ACQUIRE_WINDOWS    = 40,    // lock timeout in 64-cycle windows
  parameter int BAND_TOLERANCE     = 2,     // counts from 64 that an end band may miss by at vmid
  parameter int WINDOW_CYCLES      = 128,   // vctrl inside before a lock, and a steady exit in lock
  parameter int QUIET_EDGES        = 6,     // fb edges without a reference toggle before the reference is lost
  parameter int TIMER_WIDTH        = 13     // holds the longest settle count
) (
  input  logic        clk,       // reference clock, 250 MHz
  input  logic        rst_n,
  input  logic        fb,
  input  logic        vlo,       // vctrl under the window's low trip point, asynchronous
  input  logic        vhi,       // vctrl over the window's high trip point, asynchronous

  input  logic        psel,
  input  logic        pwrite,
  input  logic [2:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,

  output logic [4:0]  band,
  output logic [3:0]  n,         // divider ratio and pump current in units
  output logic [4:0]  trim,
  output logic [1:0]  sel,       // preset level
  output logic        vpre,      // preset on, pump off
  output logic        div_rstb,
  output logic        fa_rstb,
  output logic [5:0]  w,
  output logic        ph_en      // phase buffers' assists on
);

  localparam int COUNT_WIDTH  = 10;
  localparam int SEARCH_COUNT = 64;
  localparam int KV_COUNT     = 128;

  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_N      = 3'd1;
  localparam logic [2:0] ADDR_TRIM   = 3'd2;
  localparam logic [2:0] ADDR_W      = 3'd3;
  localparam logic [2:0] ADDR_BAND   = 3'd4;
  localparam logic [2:0] ADDR_STATUS = 3'd5;

  typedef enum logic [3:0] {
    IDLE    = 4'd0,
    BIAS    = 4'd1,
    PRESET  = 4'd2,
    SEARCH  = 4'd3,
    PICK    = 4'd4,
    KV_LOW  = 4'd5,
    KV_HIGH = 4'd6,
    TRIM    = 4'd7,
    CLOSE   = 4'd8,
    ACQUIRE = 4'd9,
    LOCKED  = 4'd10,
    HOLD    = 4'd11,
    FAIL    = 4'd12
  } state_t;

  // RESET SYNCHRONISER
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= '0;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // FEEDBACK COUNT AND LOCK DETECTOR
  logic [COUNT_WIDTH-1:0] fb_count;
  logic                   window_end;
  logic                   lock;
  logic                   lose;
  state_t                 state;

  fb_counter #(.WIDTH(COUNT_WIDTH)) feedback (
    .clk(clk), .rst_n(reset_n), .rst_fb_n(rst_n), .fb(fb), .count(fb_count)
  );

  lock_detect #(.WIDTH(COUNT_WIDTH)) detector (
    .clk(clk), .rst_n(reset_n),
    .run(state == ACQUIRE || state == LOCKED), .locked(state == LOCKED),
    .fb_count(fb_count), .window_end(window_end), .lock(lock), .lose(lose)
  );

  // REFERENCE AND WINDOW WATCHES
  logic armed;         // locked on the last edge, arms the reference watch
  logic ref_lost_fb;   // fb-domain flag, clears fa_rstb at once
  logic ref_lost;      // the same flag on clk
  logic vctrl_inside;  // vctrl inside the window for the last WINDOW_CYCLES cycles
  logic window_exit;

  ref_watch #(.QUIET_EDGES(QUIET_EDGES)) reference_watch (
    .clk(clk), .rst_n(reset_n), .fb(fb), .armed(armed), .lost_fb(ref_lost_fb), .lost(ref_lost)
  );

  window_watch #(.CYCLES(WINDOW_CYCLES)) vctrl_watch (
    .clk(clk), .rst_n(reset_n), .vlo(vlo), .vhi(vhi), .run(state == LOCKED),
    .settled(vctrl_inside), .exit(window_exit)
  );

  // REGISTERS
  logic       enable;
  logic       auto_relock;
  logic       band_override;
  logic       trim_manual;
  logic       start;            // one-cycle pulse from a CTRL write
  logic [3:0] n_reg;
  logic [4:0] trim_reg;         // manual trim
  logic [4:0] band_reg;         // override band
  logic [5:0] w_reg;            // last accepted W, applied while the adder is held
  logic       error_n;
  logic       error_w;
  logic       lost;
  logic       cal_fail;
  logic       end_band;
  logic       ref_lost_seen;    // sticky STATUS bit 6
  logic       window_seen;      // sticky STATUS bit 7

  logic       write_ok;
  logic       n_valid;
  logic       w_valid;
  logic       stopped;          // idle, held or failed
  logic       retune;           // a new N while the loop calibrates or runs
  logic       restart;
  logic       stays_locked;     // locked now and on the next edge
  logic       ctrl_stops;       // a CTRL write that leaves LOCKED one edge later

  assign write_ok = psel && pwrite;
  assign n_valid  = (pwdata >= 16'd10) && (pwdata <= 16'd14);
  assign w_valid  = (pwdata >= 16'd40) && (pwdata <= 16'd63);

  assign stopped = (state == IDLE) || (state == HOLD) || (state == FAIL);

  // A new ratio needs its own band and trim, so a changed N restarts the calibration.
  assign retune = write_ok && (paddr == ADDR_N) && n_valid && (pwdata[3:0] != n_reg) && !stopped;

  assign restart = (start && (stopped || state == LOCKED)) || retune;

  // Every way out of LOCKED that the sequencer below can take on this edge.
  assign stays_locked = (state == LOCKED) && enable && !restart && !ref_lost && !lose
                        && !(window_exit && auto_relock);

  // enable and start act one edge after their write, and the adder is held from the write's edge
  assign ctrl_stops = write_ok && (paddr == ADDR_CTRL) && (!pwdata[0] || pwdata[1]);

  // SEQUENCER STATE
  logic [TIMER_WIDTH-1:0] timer;
  logic                   counting;     // settle done, fb being counted
  logic [COUNT_WIDTH-1:0] count_start;
  logic [COUNT_WIDTH-1:0] measured;
  logic                   measure_done;
  logic [2:0]             step;         // search bit, 5 for the extra look at band 0
  logic [4:0]             result;       // search code so far
  logic [4:0]             band_code;
  logic [COUNT_WIDTH-1:0] fast_count;   // last band that ran fast (count above 64)
  logic [COUNT_WIDTH-1:0] slow_count;   // last band that ran slow
  logic                   have_fast;
  logic                   have_slow;
  logic [COUNT_WIDTH-1:0] kv_low_count;
  logic [COUNT_WIDTH-1:0] kv_delta;
  logic [4:0]             trim_auto;
  logic [4:0]             trim_code;
  logic [5:0]             windows_left;

  logic                   ring_fast;    // count above 64, so the band code must go up

  assign measured     = fb_count - count_start;
  assign measure_done = counting && (timer == '0);
  assign ring_fast    = measured > COUNT_WIDTH'(SEARCH_COUNT);

  pump_trim trimmer (.delta(kv_delta), .n(n_reg), .code(trim_code));

  // NEAREST BAND
  logic signed [COUNT_WIDTH:0] fast_error;
  logic signed [COUNT_WIDTH:0] slow_error;
  logic [4:0]                  nearest;
  logic [COUNT_WIDTH:0]        nearest_error;

  assign fast_error = signed'({1'b0, fast_count}) - (COUNT_WIDTH+1)'(SEARCH_COUNT);
  assign slow_error = (COUNT_WIDTH+1)'(SEARCH_COUNT) - signed'({1'b0, slow_count});

  always_comb begin
    if (!have_slow || (have_fast && fast_error <= slow_error)) begin
      nearest       = result;
      nearest_error = (fast_error < 0) ? -fast_error : fast_error;
    end else begin
      nearest       = result + 1'b1;
      nearest_error = slow_error;
    end
  end

  // SEQUENCER
  // Every measurement settles for the loaded time, then counts fb for the loaded length.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state        <= IDLE;
      timer        <= '0;
      counting     <= 1'b0;
      count_start  <= '0;
      step         <= '0;
      result       <= '0;
      band_code    <= 5'd16;
      fast_count   <= '0;
      slow_count   <= '0;
      have_fast    <= 1'b0;
      have_slow    <= 1'b0;
      kv_low_count <= '0;
      kv_delta     <= '0;
      trim_auto    <= 5'd8;
      windows_left <= '0;
      lost          <= 1'b0;
      cal_fail      <= 1'b0;
      end_band      <= 1'b0;
      ref_lost_seen <= 1'b0;
      window_seen   <= 1'b0;
    end else begin
      if (timer != '0) timer <= timer - 1'b1;

      if (!enable) begin
        state    <= IDLE;
        counting <= 1'b0;
      end else if (restart) begin
        state         <= BIAS;
        timer         <= TIMER_WIDTH'(BIAS_CYCLES);
        counting      <= 1'b0;
        lost          <= 1'b0;
        cal_fail      <= 1'b0;
        end_band      <= 1'b0;
        ref_lost_seen <= 1'b0;
        window_seen   <= 1'b0;
      end else begin
        case (state)
          IDLE, HOLD, FAIL: ;

          BIAS:
            if (timer == '0) begin
              state <= PRESET;
              timer <= TIMER_WIDTH'(PRESET_CYCLES);
            end

          PRESET:
            if (timer == '0) begin
              if (band_override) begin
                if (trim_manual) begin
                  state <= CLOSE;
                  timer <= TIMER_WIDTH'(CLOSE_CYCLES);
                end else begin
                  state <= KV_LOW;
                  timer <= TIMER_WIDTH'(KV_SETTLE_CYCLES);
                end
              end else begin
                state     <= SEARCH;
                timer     <= TIMER_WIDTH'(BAND_SETTLE_CYCLES);
                step      <= 3'd4;
                result    <= '0;
                band_code <= 5'd16;
                have_fast <= 1'b0;
                have_slow <= 1'b0;
              end
            end

          SEARCH:
            if (timer == '0 && !counting) begin
              counting    <= 1'b1;
              count_start <= fb_count;
              timer       <= TIMER_WIDTH'(SEARCH_COUNT);
            end else if (measure_done) begin
              counting <= 1'b0;
              timer    <= TIMER_WIDTH'(BAND_SETTLE_CYCLES);
              if (step == 3'd5) begin
                // band 0 itself, looked at only when every trial ran slow
                fast_count <= measured;
                have_fast  <= 1'b1;
                state      <= PICK;
              end else begin
                if (ring_fast) begin
                  result     <= band_code;
                  fast_count <= measured;
                  have_fast  <= 1'b1;
                end else begin
                  slow_count <= measured;
                  have_slow  <= 1'b1;
                end
                if (step != '0) begin
                  step      <= step - 1'b1;
                  band_code <= (ring_fast ? band_code : result)
                               | (5'd1 << (step - 1'b1));
                end else if (!have_fast && !ring_fast) begin
                  step      <= 3'd5;
                  band_code <= '0;
                end else begin
                  state <= PICK;
                end
              end
            end

          PICK: begin
            band_code <= nearest;
            end_band  <= (nearest == 5'd0 || nearest == 5'd31)
                         && (nearest_error > (COUNT_WIDTH+1)'(BAND_TOLERANCE));
            if (trim_manual) begin
              state <= CLOSE;
              timer <= TIMER_WIDTH'(CLOSE_CYCLES);
            end else begin
              state <= KV_LOW;
              timer <= TIMER_WIDTH'(KV_SETTLE_CYCLES);
            end
          end

          KV_LOW:
            if (timer == '0 && !counting) begin
              counting    <= 1'b1;
              count_start <= fb_count;
              timer       <= TIMER_WIDTH'(KV_COUNT);
            end else if (measure_done) begin
              counting     <= 1'b0;
              kv_low_count <= measured;
              state        <= KV_HIGH;
              timer        <= TIMER_WIDTH'(KV_SETTLE_CYCLES);
            end

          KV_HIGH:
            if (timer == '0 && !counting) begin
              counting    <= 1'b1;
              count_start <= fb_count;
              timer       <= TIMER_WIDTH'(KV_COUNT);
            end else if (measure_done) begin
              counting <= 1'b0;
              kv_delta <= (measured > kv_low_count) ? measured - kv_low_count : '0;
              state    <= TRIM;
            end

          TRIM: begin
            trim_auto <= trim_code;
            state     <= CLOSE;
            timer     <= TIMER_WIDTH'(CLOSE_CYCLES);
          end

          CLOSE:
            if (timer == '0) begin
              state        <= ACQUIRE;
              windows_left <= 6'(ACQUIRE_WINDOWS);
            end

          ACQUIRE:
            if (lock && vctrl_inside) begin
              state <= LOCKED;
            end else if (window_end) begin
              if (windows_left == 6'd1) begin
                state    <= FAIL;
                cal_fail <= 1'b1;
              end
              windows_left <= windows_left - 1'b1;
            end

          LOCKED:
            if (ref_lost || lose || (window_exit && auto_relock)) begin
              // a lost reference is not a lost lock, though the lock detector sees the fb count jump on the same edge
              if (lose && !ref_lost) lost <= 1'b1;
              if (auto_relock) begin
                state <= PRESET;
                timer <= TIMER_WIDTH'(PRESET_CYCLES);
              end else begin
                state <= HOLD;
              end
            end

          default: state <= IDLE;
        endcase
      end

      if (write_ok && paddr == ADDR_STATUS) begin
        if (pwdata[2]) lost          <= 1'b0;
        if (pwdata[3]) cal_fail      <= 1'b0;
        if (pwdata[6]) ref_lost_seen <= 1'b0;
        if (pwdata[7]) window_seen   <= 1'b0;
      end

      // An event on the edge of a clearing write stays flagged. The synchronised flag stays high
      // for three edges after the state leaves LOCKED, so it counts only in lock and on the edge after.
      if (enable && !restart) begin
        if (ref_lost && (state == LOCKED || armed)) ref_lost_seen <= 1'b1;
        if (window_exit && state == LOCKED)         window_seen   <= 1'b1;
      end
    end

  // REGISTER WRITES
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      enable        <= 1'b0;
      auto_relock   <= 1'b0;
      band_override <= 1'b0;
      trim_manual   <= 1'b0;
      start         <= 1'b0;
      n_reg         <= 4'd12;
      trim_reg      <= 5'd8;
      band_reg      <= 5'd16;
      w_reg         <= 6'd44;
      error_n       <= 1'b0;
      error_w       <= 1'b0;
    end else begin
      start <= 1'b0;
      if (write_ok) begin
        case (paddr)
          ADDR_CTRL: begin
            enable        <= pwdata[0];
            start         <= pwdata[1];
            auto_relock   <= pwdata[2];
            band_override <= pwdata[3];
            trim_manual   <= pwdata[4];
          end
          ADDR_N:
            if (n_valid) n_reg <= pwdata[3:0];
            else         error_n <= 1'b1;
          ADDR_TRIM: trim_reg <= pwdata[4:0];
          ADDR_W:
            if (w_valid) w_reg <= pwdata[5:0];
            else         error_w <= 1'b1;
          ADDR_BAND: band_reg <= pwdata[4:0];
          ADDR_STATUS: begin
            if (pwdata[12]) error_n <= 1'b0;
            if (pwdata[13]) error_w <= 1'b0;
          end
          default: ;
        endcase
      end
    end

  // READ BACK
  logic [15:0] status;

  assign status = {2'b00, error_w, error_n, state, window_seen, ref_lost_seen, (w != w_reg), end_band,
                   cal_fail, lost, (state == LOCKED),
                   !(state == IDLE || state == LOCKED || state == HOLD || state == FAIL)};

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) prdata <= '0;
    else if (psel && !pwrite)
      case (paddr)
        ADDR_CTRL:   prdata <= {11'd0, trim_manual, band_override, auto_relock, 1'b0, enable};
        ADDR_N:      prdata <= {12'd0, n_reg};
        ADDR_TRIM:   prdata <= {11'd0, trim};
        ADDR_W:      prdata <= {10'd0, w_reg};
        ADDR_BAND:   prdata <= {11'd0, band};
        ADDR_STATUS: prdata <= status;
        default:     prdata <= '0;
      endcase

  // OUTPUTS
  // Every analog control comes from a flop, so decode glitches never reach the blocks.
  // n moves only with the adder held and the divider held or the sequencer stopped. w loads no
  // later than the cycle before fa_rstb rises, so the adder leaves reset on a settled step.
  logic [3:0] ph_start;  // low bits of the fb count while the divider was held

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      band     <= 5'd16;
      n        <= 4'd12;
      trim     <= 5'd8;
      sel      <= 2'b00;
      vpre     <= 1'b1;
      div_rstb <= 1'b0;
      w        <= 6'd44;
      ph_en    <= 1'b0;
      ph_start <= '0;
      armed    <= 1'b0;
    end else begin
      band     <= band_override ? band_reg : band_code;
      trim     <= trim_manual ? trim_reg : trim_auto;
      div_rstb <= !(state == IDLE || state == BIAS);
      armed    <= (state == LOCKED);
      if (!fa_rstb && (!div_rstb || state == HOLD || state == FAIL)) n <= n_reg;
      if (!fa_rstb && state != LOCKED) w <= w_reg;

      case (state)
        KV_LOW:  sel <= 2'b01;
        KV_HIGH: sel <= 2'b11;
        CLOSE:   sel <= 2'b10;
        default: sel <= 2'b00;
      endcase
      vpre <= !(state == ACQUIRE || state == LOCKED || state == HOLD);

      // The assists stay off until the fb count has moved by two after the divider's release, so
      // that they never act on a ring that is not running.
      if (!enable || restart || state == IDLE || state == BIAS) begin
        ph_en    <= 1'b0;
        ph_start <= fb_count[3:0];
      end else if (4'(fb_count[3:0] - ph_start) >= 4'd2) begin
        ph_en <= 1'b1;
      end
    end

  // ADDER RELEASE
  // Released one edge after lock is declared, so w has settled, and only on an edge that keeps
  // the state in LOCKED, nor one that a register write will take out of it. A lost reference
  // clears the adder at once without a clk edge.
  logic fa_clear_n;

  assign fa_clear_n = reset_n && !ref_lost_fb;

  always_ff @(posedge clk or negedge fa_clear_n)
    if (!fa_clear_n) fa_rstb <= 1'b0;
    else             fa_rstb <= stays_locked && !ctrl_stops;

endmodule
