`timescale 1ns / 1ps

module basram_seq_tb;

  localparam int WALK_CLOCKS = 4000;

  real vdd = 1.8, access_ns, vdda;
  logic clk = 0, rst_n, sleep = 1, ce = 0, we = 0;
  logic [3:0] addr = '0;
  logic [15:0] din = '0, dout;
  logic ready, data_lost, vddp_late;
  logic reset_seen = 0;
  int failures = 0, unknowns = 0, checks = 0;

  // the model's values are bench stimuli that belong to no corner, and no check here depends on them
  basram_model #(
      .CLK_WLEN_SCALE_NS(0.5),
      .CLK_WLEN_VT_V(0.45),
      .CLK_WLEN_ALPHA(1.3),
      .WLEN_SAE_SCALE_NS(1.0),
      .WLEN_SAE_VT_V(0.45),
      .WLEN_SAE_ALPHA(1.3),
      .SAE_OUT1_SCALE_NS(0.25),
      .SAE_OUT1_VT_V(0.45),
      .SAE_OUT1_ALPHA(1.3),
      .SAE_OUT0_SCALE_NS(0.25),
      .SAE_OUT0_VT_V(0.45),
      .SAE_OUT0_ALPHA(1.3),
      .OUT_DOUT1_SCALE_NS(0.25),
      .OUT_DOUT1_VT_V(0.45),
      .OUT_DOUT1_ALPHA(1.3),
      .OUT_DOUT0_SCALE_NS(0.25),
      .OUT_DOUT0_VT_V(0.45),
      .OUT_DOUT0_ALPHA(1.3),
      .CLAMP_DROP_V(0.45),
      .CLAMP_LOG_SLOPE_V(0.05),
      .LOSS_VDDA_V(0.3),
      .VDDP_SETTLE_NS(10.0)
  ) macro (.*);

  always #10 clk = ~clk;

  wire [3:0] outputs = {macro.sequencer.ready, macro.sequencer.iso_n, macro.sequencer.periph_on, macro.sequencer.array_on};
  wire [4:0] watched = {ready, outputs};

  // unknown outputs of the sequencer, or ready of the model, once reset has been asserted
  always @(watched or posedge clk)
    if (reset_seen && $isunknown(watched)) begin
      unknowns++;
      if (unknowns <= 50) $display("%0t: unknown output %b", $time, watched);
    end

  // walk with sleep and reset at random times from fixed seeds
  logic walking = 0;
  int sleep_seed = 11, reset_seed = 23, resets = 0, offset, states = 0;
  logic [4:0] state;
  bit visited[32], reset_high[32], reset_low[32];

  always @(posedge clk)
    if (walking) begin
      if (!$isunknown(macro.sequencer.state)) visited[macro.sequencer.state] = 1;
      #1 sleep = $random(sleep_seed) & 1;
    end

  task automatic expect_now(input logic [3:0] value, input string what);
    checks++;
    if ($isunknown(outputs)) unknowns++;
    if (outputs !== value) begin
      failures++;
      $display("%0t: %s: outputs %b, expected %b", $time, what, outputs, value);
    end
  endtask

  // one rising edge, then the outputs it gave, then sleep 1 ns after the edge
  task automatic step(input logic [3:0] value, input logic next_sleep, input string what);
    @(posedge clk);
    #0.5 expect_now(value, what);
    #0.5 sleep = next_sleep;
  endtask

  initial begin
    // asynchronous reset with sleep high holds retention
    #1 rst_n = 0;
    reset_seen = 1;
    #0.1 expect_now(4'b0000, "reset asserted");
    step(4'b0000, 1, "in reset");
    step(4'b0000, 1, "in reset");
    rst_n = 1;
    repeat (4) step(4'b0000, 1, "reset released, sleep high");

    // wake
    sleep = 0;
    step(4'b0011, 0, "wake edge 0");
    step(4'b0011, 0, "wake edge 1");
    step(4'b1111, 0, "wake edge 2");
    step(4'b1111, 1, "active");

    // entry
    step(4'b0111, 1, "entry edge 0");
    step(4'b0011, 1, "entry edge 1");
    step(4'b0001, 1, "entry edge 2");
    step(4'b0000, 1, "entry edge 3");
    step(4'b0000, 0, "retention");

    // wake turned around at each step
    step(4'b0011, 1, "wake edge 0, then sleep");
    step(4'b0001, 1, "turned at wake edge 0");
    step(4'b0000, 0, "turned at wake edge 0");
    step(4'b0011, 0, "wake edge 0");
    step(4'b0011, 1, "wake edge 1, then sleep");
    step(4'b0001, 0, "turned at wake edge 1, then wake");

    // entry turned around at each step, the count kept
    step(4'b0011, 0, "wake from periphery off");
    step(4'b0011, 0, "count from periphery off");
    step(4'b1111, 1, "ready from periphery off");
    step(4'b0111, 0, "entry edge 0, then wake");
    step(4'b0111, 0, "count after not ready");
    step(4'b1111, 1, "ready again");
    step(4'b0111, 1, "entry edge 0");
    step(4'b0011, 0, "entry edge 1, then wake");
    step(4'b0011, 0, "count after isolation");
    step(4'b1111, 0, "ready after isolation");

    // reset while active, released with sleep low
    #3 rst_n = 0;
    #0.1 expect_now(4'b0000, "reset asserted while active");
    step(4'b0000, 0, "in reset");
    rst_n = 1;
    step(4'b0000, 0, "reset release synchronized");
    step(4'b0000, 0, "reset release synchronized");
    step(4'b0011, 0, "wake after reset edge 0");
    step(4'b0011, 0, "wake after reset edge 1");
    step(4'b1111, 0, "wake after reset edge 2");

    // reset asserted or released in one clock of eight, at 0 to 19 ns after the edge
    walking = 1;
    for (int cycle = 0; cycle < WALK_CLOCKS; cycle++) begin
      @(posedge clk);
      if ({$random(reset_seed)} % 8 == 0) begin
        offset = {$random(reset_seed)} % 20;
        #(offset);
        if (rst_n) begin
          // the state and sleep are taken clear of the edge and of the sleep change
          if (offset > 1) begin
            state = macro.sequencer.state;
            if (sleep) reset_high[state] = 1;
            else reset_low[state] = 1;
          end
          rst_n = 0;
          resets++;
        end else rst_n = 1;
      end
    end
    walking = 0;
    rst_n = 1;

    // every state reached must have been reset with sleep high and with sleep low
    foreach (visited[code])
      if (visited[code]) begin
        states++;
        checks++;
        if (!reset_high[code] || !reset_low[code]) begin
          failures++;
          $display("walk: state %b not reset with sleep high and low", code[4:0]);
        end
      end
    checks++;
    if (states != 7) begin
      failures++;
      $display("walk: %0d states reached, 7 expected", states);
    end
    $display("walk: %0d clocks, %0d resets, %0d states", WALK_CLOCKS, resets, states);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
