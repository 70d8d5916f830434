`timescale 1ns / 1ps

module basram_seq_tb;

  logic clk = 0, rst_n, sleep = 1;
  logic ready, iso_n, periph_on, array_on;
  logic reset_seen = 0;
  int failures = 0, unknowns = 0, checks = 0;

  basram_seq dut (.*);

  always #10 clk = ~clk;

  wire [3:0] outputs = {ready, iso_n, periph_on, array_on};

  // unknown outputs once reset has been asserted
  always @(outputs or posedge clk)
    if (reset_seen && $isunknown(outputs)) begin
      unknowns++;
      $display("%0t: unknown output %b", $time, outputs);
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

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", unknowns);
    if (failures || unknowns) $fatal(1, "sequencer test failed");
    $finish;
  end

endmodule
