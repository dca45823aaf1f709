// Judges lock from feedback counts over 64-cycle reference windows and from a running feedback-minus-reference count.
module lock_detect #(
  parameter int WIDTH = 10
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             run,          // loop closed
  input  logic             locked,       // sequencer is in lock
  input  logic [WIDTH-1:0] fb_count,
  output logic             window_end,
  output logic             lock,         // lock rule met at this window end
  output logic             lose          // a loss-of-lock rule broken while locked
);

  localparam int WINDOW = 64;

  // WINDOW TIMING
  logic [5:0]       phase;
  logic [WIDTH-1:0] window_start;
  logic [2:0]       windows;  // windows completed since closing, up to 3

  assign window_end = run && (phase == 6'(WINDOW - 1));

  // WINDOW ERROR
  logic [WIDTH-1:0]        window_count;
  logic signed [WIDTH:0]   raw_error;
  logic signed [7:0]       error;
  logic signed [7:0]       history [3];  // errors of the three windows before
  logic signed [9:0]       error_sum;
  logic                    sum_ok;
  logic                    steps_ok;

  assign window_count = fb_count - window_start;
  assign raw_error    = signed'({1'b0, window_count}) - (WIDTH+1)'(WINDOW);

  assign error = (raw_error > 127)  ? 8'sd127 :
                 (raw_error < -128) ? -8'sd128 : 8'(raw_error);

  assign error_sum = 10'(error) + 10'(history[0]) + 10'(history[1]) + 10'(history[2]);
  assign sum_ok    = (error_sum >= -10'sd1) && (error_sum <= 10'sd1);

  function automatic logic modest(input logic signed [7:0] value);
    return (value > -8'sd4) && (value < 8'sd4);
  endfunction

  assign steps_ok = modest(error) && modest(history[0]) && modest(history[1]) && modest(history[2]);

  // RUNNING COUNT
  // Cleared only by reset, so a slow slip adds up across windows; the offset is taken at lock.
  logic [WIDTH-1:0] ref_count;
  logic [WIDTH-1:0] offset;
  logic [WIDTH-1:0] offset_at_lock;
  logic [WIDTH-1:0] drift;
  logic             drift_ok;

  assign offset   = fb_count - ref_count;
  assign drift    = offset - offset_at_lock;
  assign drift_ok = (drift == '0) || (drift == WIDTH'(1)) || (drift == '1);

  // DECISIONS
  assign lock = window_end && !locked && (windows == 3'd3) && sum_ok && steps_ok;
  assign lose = locked && ((window_end && !(sum_ok && modest(error))) || !drift_ok);

  // STATE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase          <= '0;
      window_start   <= '0;
      windows        <= '0;
      history[0]     <= '0;
      history[1]     <= '0;
      history[2]     <= '0;
      ref_count      <= '0;
      offset_at_lock <= '0;
    end else begin
      ref_count <= ref_count + 1'b1;

      if (!run) begin
        phase        <= '0;
        window_start <= fb_count;
        windows      <= '0;
        history[0]   <= '0;
        history[1]   <= '0;
        history[2]   <= '0;
      end else begin
        phase <= phase + 1'b1;
        if (window_end) begin
          window_start <= fb_count;
          history[0]   <= error;
          history[1]   <= history[0];
          history[2]   <= history[1];
          if (windows != 3'd3) windows <= windows + 1'b1;
        end
      end

      if (lock) offset_at_lock <= offset;
    end

endmodule
