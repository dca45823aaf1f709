// Counts feedback edges in their own clock domain and carries the count into the reference domain in Gray code.
module fb_counter #(
  parameter int WIDTH = 10
) (
  input  logic             clk,       // reference clock
  input  logic             rst_n,     // reference-domain reset, already synchronised
  input  logic             rst_fb_n,  // raw reset for the feedback domain
  input  logic             fb,
  output logic [WIDTH-1:0] count      // feedback edges, as seen in the reference domain
);

  // FEEDBACK DOMAIN RESET
  // The divider is held while rst_n is low, so the release is synchronised on the first fb edges.
  logic [1:0] fb_reset_pipe;
  logic       fb_reset_n;

  always_ff @(posedge fb or negedge rst_fb_n)
    if (!rst_fb_n) fb_reset_pipe <= '0;
    else           fb_reset_pipe <= {fb_reset_pipe[0], 1'b1};

  assign fb_reset_n = fb_reset_pipe[1];

  // GRAY COUNTER
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;
  logic [WIDTH-1:0] gray;

  assign binary_next = binary + 1'b1;

  always_ff @(posedge fb or negedge fb_reset_n)
    if (!fb_reset_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

  // SYNCHRONISER
  logic [WIDTH-1:0] gray_meta;
  logic [WIDTH-1:0] gray_stable;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta   <= '0;
      gray_stable <= '0;
    end else begin
      gray_meta   <= gray;
      gray_stable <= gray_meta;
    end

  // GRAY TO BINARY
  always_comb
    for (int i = 0; i < WIDTH; i++)
      count[i] = ^(gray_stable >> i);

endmodule
