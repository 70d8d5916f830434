`timescale 1ns / 1ps

module model_figures;

  parameter real VDD = 1.8;
  parameter real ACCESS_SCALE_NS = 0.0;
  parameter real ACCESS_VT_V = 0.0;
  parameter real ACCESS_ALPHA = 0.0;
  parameter real CLAMP_DROP_V = 0.0;
  parameter real CLAMP_LOG_SLOPE_V = 0.0;
  parameter real LOSS_VDDA_V = 0.0;

  localparam real PERIOD_NS = 20.0;

  real vdd = VDD, access_ns, vdda;
  logic clk = 0, rst_n = 1, sleep = 0, ce = 0, we = 0;
  logic [3:0] addr = '0;
  logic [15:0] din = '0, dout;
  logic ready, data_lost;

  basram_model #(
      .ACCESS_SCALE_NS(ACCESS_SCALE_NS),
      .ACCESS_VT_V(ACCESS_VT_V),
      .ACCESS_ALPHA(ACCESS_ALPHA),
      .CLAMP_DROP_V(CLAMP_DROP_V),
      .CLAMP_LOG_SLOPE_V(CLAMP_LOG_SLOPE_V),
      .LOSS_VDDA_V(LOSS_VDDA_V)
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

  real edge_at, change_at;
  int edges;
  logic [15:0] previous;

  initial begin
    #1 rst_n = 0;
    #30 rst_n = 1;
    wait (ready);

    // words 0 and 1
    #1;
    cycle(1, 1, 4'd0, 16'hffff);
    cycle(1, 1, 4'd1, 16'h0000);
    cycle(1, 0, 4'd1, 16'h0000);
    cycle(0, 0, 4'd0, 16'h0000);

    // access: clock to dout of a read of word 0 after word 1
    @(posedge clk);
    previous = dout;
    #1 ce = 1;
    addr = 4'd0;
    @(posedge clk);
    edge_at = $realtime;
    #1 ce = 0;
    wait (dout !== previous);
    change_at = $realtime;
    if (dout !== 16'hffff) $fatal(1, "read of word 0 gave %h", dout);
    $display("access_ns = %.4f", change_at - edge_at);

    // retention, then wake with a read of word 0 at every edge
    #1 sleep = 1;
    repeat (6) @(posedge clk);
    #1 sleep = 0;
    ce = 1;
    addr = 4'd0;
    @(posedge clk);
    edges = 0;
    while (dout !== 16'hffff && edges < 12) begin
      @(posedge clk);
      edges++;
    end
    if (dout !== 16'hffff) $fatal(1, "no correct read within 12 edges of wake");
    $display("wake_clocks = %0d", edges);

    // retention again, supply lowered until the array's data are lost
    #1 sleep = 1;
    ce = 0;
    repeat (6) @(posedge clk);
    while (!data_lost && vdd > 0.0) #1 vdd = vdd - 0.001;
    if (!data_lost) $fatal(1, "no data loss down to 0 V");
    $display("loss_supply_v = %.4f", vdd);
    $display("loss_vdda_v = %.4f", vdda);
    $finish;
  end

  initial begin
    #(2000 * PERIOD_NS);
    $fatal(1, "model figures did not finish");
  end

endmodule
