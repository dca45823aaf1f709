`timescale 1ns/1ps
// Reset test of the control logic: no output may be unknown from the moment reset is asserted.
module reset_tb;

  // STIMULUS
  logic        clk    = 1'b0;
  logic        rst_n  = 1'b1;
  logic        fb     = 1'b0;
  logic        psel   = 1'b0;
  logic        pwrite = 1'b0;
  logic [2:0]  paddr  = '0;
  logic [15:0] pwdata = '0;

  wire [15:0] prdata;
  wire [4:0]  band;
  wire [3:0]  n;
  wire [4:0]  trim;
  wire [1:0]  sel;
  wire        vpre;
  wire        div_rstb;
  wire        fa_rstb;
  wire [5:0]  w;

  ctrl dut (.*);

  always #2 clk = ~clk;
  always #1.9 fb = ~fb;  // free-running feedback a little off the reference

  // MONITOR
  wire [40:0] outputs  = {prdata, band, n, trim, sel, vpre, div_rstb, fa_rstb, w};
  wire [40:0] in_reset = {16'd0, 5'd16, 4'd12, 5'd8, 2'b00, 1'b1, 1'b0, 1'b0, 6'd44};

  logic checking = 1'b0;
  int   samples  = 0;
  int   unknown  = 0;
  int   wrong    = 0;

  always #0.1 if (checking) begin
    samples++;
    if ($isunknown(outputs)) begin
      unknown++;
      if (unknown <= 5) $display("unknown output at %t: %b", $time, outputs);
    end
  end

  task automatic write(input logic [2:0] address, input logic [15:0] data);
    @(negedge clk);
    psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
    @(negedge clk);
    psel = 1'b0; pwrite = 1'b0;
  endtask

  task automatic assert_reset(input realtime hold);
    rst_n = 1'b0;
    #0.001;
    checking = 1'b1;
    if (outputs !== in_reset) begin
      wrong++;
      $display("outputs at %t in reset: %b", $time, outputs);
    end
    #(hold);
    rst_n = 1'b1;
  endtask

  // SEQUENCE
  initial begin
    #5.3 assert_reset(20);
    #100 write(3'd1, 16'd13);
    write(3'd0, 16'h0007);
    #3000.7 assert_reset(17.3);
    #50 write(3'd0, 16'h0007);
    #1000.2 assert_reset(9);
    #200;
    $display("reset test: %0d samples, %0d unknown, %0d wrong in reset", samples, unknown, wrong);
    if (unknown == 0 && wrong == 0 && samples > 1000) $display("RESET TEST PASS");
    else $display("RESET TEST FAIL");
    $finish;
  end

endmodule
