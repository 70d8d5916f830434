`timescale 1ns / 1ps

module model_loss_figures;

  parameter real VDD = 1.95;
  parameter real CLAMP_DROP_V = 0.0;
  parameter real CLAMP_LOG_SLOPE_V = 0.0;
  parameter real LOSS_VDDA_V = 0.0;

  localparam real PERIOD_NS = 20.0;
  localparam real STEP_V = 0.001;

  // a bench stimulus that belongs to no corner. The model loses only written words, so the bench
  // wakes once to write them, and vddp_late is not read here.
  localparam real VDDP_SETTLE_NS = 10.0;

  real vdd = VDD, access_ns, vdda;
  logic clk = 0, rst_n = 1, sleep = 0, ce = 0, we = 0;
  logic [3:0] addr = '0;
  logic [15:0] din = '0, dout;
  logic ready, data_lost, vddp_late;
  int steps = 0;

  basram_model #(
      .CLAMP_DROP_V(CLAMP_DROP_V),
      .CLAMP_LOG_SLOPE_V(CLAMP_LOG_SLOPE_V),
      .LOSS_VDDA_V(LOSS_VDDA_V),
      .VDDP_SETTLE_NS(VDDP_SETTLE_NS)
  ) macro (.*);

  always #(PERIOD_NS / 2) clk = ~clk;

  initial begin
    #1 rst_n = 0;
    #30 rst_n = 1;
    wait (ready === 1'b1);

    // every word written, inputs 1 ns after an edge
    for (int word = 0; word < 16; word++) begin
      @(posedge clk);
      #1 ce = 1;
      we = 1;
      addr = word;
      din = 16'h9e37 ^ 16'(word);
    end
    @(posedge clk);
    #1 ce = 0;
    we = 0;

    // retention at the start supply
    sleep = 1;
    wait (macro.array_on === 1'b0);
    @(posedge clk);
    if (ready !== 1'b0 || macro.periph_on !== 1'b0) $fatal(1, "the sequencer did not reach retention");

    // supply lowered in 1 mV steps until the words are lost
    while (!data_lost && vdd > STEP_V) begin
      vdd = vdd - STEP_V;
      #1;
      steps++;
    end
    if (!data_lost) $fatal(1, "no data loss down to 0 V");
    $display("loss_supply_v = %.4f", vdd);
    $display("loss_vdda_model_v = %.4f", vdda);
    $display("loss_steps = %0d", steps);
    $finish;
  end

  initial begin
    #(40 * PERIOD_NS + 3000);
    $fatal(1, "model loss figures did not finish");
  end

endmodule
