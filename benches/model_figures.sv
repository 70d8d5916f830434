`timescale 1ns / 1ps

module model_figures;

  parameter real VDD = 1.8;
  parameter real CLK_WLEN_SCALE_NS = 0.0;
  parameter real CLK_WLEN_VT_V = 0.0;
  parameter real CLK_WLEN_ALPHA = 0.0;
  parameter real WLEN_SAE_SCALE_NS = 0.0;
  parameter real WLEN_SAE_VT_V = 0.0;
  parameter real WLEN_SAE_ALPHA = 0.0;
  parameter real SAE_OUT1_SCALE_NS = 0.0;
  parameter real SAE_OUT1_VT_V = 0.0;
  parameter real SAE_OUT1_ALPHA = 0.0;
  parameter real SAE_OUT0_SCALE_NS = 0.0;
  parameter real SAE_OUT0_VT_V = 0.0;
  parameter real SAE_OUT0_ALPHA = 0.0;
  parameter real OUT_DOUT1_SCALE_NS = 0.0;
  parameter real OUT_DOUT1_VT_V = 0.0;
  parameter real OUT_DOUT1_ALPHA = 0.0;
  parameter real OUT_DOUT0_SCALE_NS = 0.0;
  parameter real OUT_DOUT0_VT_V = 0.0;
  parameter real OUT_DOUT0_ALPHA = 0.0;
  parameter real CLAMP_DROP_V = 0.0;
  parameter real CLAMP_LOG_SLOPE_V = 0.0;
  parameter real VDDP_SETTLE_NS = 0.0;

  localparam real PERIOD_NS = 20.0;

  real vdd = VDD, access_ns, vdda;
  logic clk = 0, rst_n = 1, sleep = 0, ce = 0, we = 0;
  logic [3:0] addr = '0;
  logic [15:0] din = '0, dout;
  logic ready, data_lost, vddp_late;

  // the array is never left in retention with data here, so no loss level is needed
  basram_model #(
      .CLK_WLEN_SCALE_NS(CLK_WLEN_SCALE_NS),
      .CLK_WLEN_VT_V(CLK_WLEN_VT_V),
      .CLK_WLEN_ALPHA(CLK_WLEN_ALPHA),
      .WLEN_SAE_SCALE_NS(WLEN_SAE_SCALE_NS),
      .WLEN_SAE_VT_V(WLEN_SAE_VT_V),
      .WLEN_SAE_ALPHA(WLEN_SAE_ALPHA),
      .SAE_OUT1_SCALE_NS(SAE_OUT1_SCALE_NS),
      .SAE_OUT1_VT_V(SAE_OUT1_VT_V),
      .SAE_OUT1_ALPHA(SAE_OUT1_ALPHA),
      .SAE_OUT0_SCALE_NS(SAE_OUT0_SCALE_NS),
      .SAE_OUT0_VT_V(SAE_OUT0_VT_V),
      .SAE_OUT0_ALPHA(SAE_OUT0_ALPHA),
      .OUT_DOUT1_SCALE_NS(OUT_DOUT1_SCALE_NS),
      .OUT_DOUT1_VT_V(OUT_DOUT1_VT_V),
      .OUT_DOUT1_ALPHA(OUT_DOUT1_ALPHA),
      .OUT_DOUT0_SCALE_NS(OUT_DOUT0_SCALE_NS),
      .OUT_DOUT0_VT_V(OUT_DOUT0_VT_V),
      .OUT_DOUT0_ALPHA(OUT_DOUT0_ALPHA),
      .CLAMP_DROP_V(CLAMP_DROP_V),
      .CLAMP_LOG_SLOPE_V(CLAMP_LOG_SLOPE_V),
      .VDDP_SETTLE_NS(VDDP_SETTLE_NS)
  ) macro (.*);

  always #(PERIOD_NS / 2) clk = ~clk;

  // inputs change 1 ns after a rising edge
  task automatic cycle(input logic access, input logic write, input logic [3:0] word, input logic [15:0] data);
    @(posedge clk);
    #1;
    ce = access;
    we = write;
    addr = word;
    din = data;
  endtask

  // clock to dout of a read of word, which must move every bit to expected
  task automatic timed_read(input logic [3:0] word, input logic [15:0] expected, output real delay_ns);
    real edge_at;
    @(posedge clk);
    #1 ce = 1;
    we = 0;
    addr = word;
    @(posedge clk);
    edge_at = $realtime;
    #1 ce = 0;
    wait (dout === expected);
    delay_ns = $realtime - edge_at;
  endtask

  int edges;
  real access_1_ns, access_0_ns;

  // wake from reset, edge 0 raising periph_on
  // the first read is registered at the first edge that finds ready high and is captured one edge later
  // ready is a flop output, so at an edge it still reads as it was before the edge
  initial begin
    #1 rst_n = 0;
    #30 rst_n = 1;
    @(posedge macro.periph_on);
    edges = 0;
    do begin
      @(posedge clk);
      edges++;
    end while (ready !== 1'b1 && edges < 12);
    if (ready !== 1'b1) $fatal(1, "ready did not rise within 12 edges of periph_on");
    $display("wake_clocks = %0d", edges + 1);
    $display("vddp_late = %0d", vddp_late);

    // words 0 and 1, then each read moves every bit
    cycle(1, 1, 4'd0, 16'hffff);
    cycle(1, 1, 4'd1, 16'h0000);
    cycle(0, 0, 4'd0, 16'h0000);
    timed_read(4'd1, 16'h0000, access_0_ns);
    timed_read(4'd0, 16'hffff, access_1_ns);
    timed_read(4'd1, 16'h0000, access_0_ns);
    $display("access1_ns = %.4f", access_1_ns);
    $display("access0_ns = %.4f", access_0_ns);
    $finish;
  end

  initial begin
    #(200 * PERIOD_NS);
    $fatal(1, "model figures did not finish");
  end

endmodule
