`timescale 1ns / 1ps

module basram_model #(
    // no defaults that could pass for a corner: the model bench writes every one
    parameter real ACCESS_SCALE_NS = 0.0,
    parameter real ACCESS_VT_V = 0.0,
    parameter real ACCESS_ALPHA = 0.0,
    parameter real CLAMP_DROP_V = 0.0,
    parameter real CLAMP_LOG_SLOPE_V = 0.0,
    parameter real LOSS_VDDA_V = 0.0
) (
    input  real         vdd,
    input  logic        clk,
    input  logic        rst_n,
    input  logic        sleep,
    input  logic        ce,
    input  logic        we,
    input  logic [ 3:0] addr,
    input  logic [15:0] din,
    output logic [15:0] dout,
    output logic        ready,
    output real         access_ns,
    output real         vdda,
    output logic        data_lost
);

  logic iso_n, periph_on, array_on;
  logic [15:0] words[16];
  logic [15:0] lost_words = '0;
  logic [15:0] dout_latch;
  int periph_downs = 0;

  basram_seq sequencer (.*);

  initial
    if (ACCESS_SCALE_NS <= 0.0 || ACCESS_ALPHA <= 0.0 || CLAMP_DROP_V <= 0.0 || LOSS_VDDA_V <= 0.0)
      $fatal(1, "basram_model: parameters not set, run the model bench for the corner");

  // access time, alpha-power law in the supply
  always_comb
    access_ns = vdd > ACCESS_VT_V ? ACCESS_SCALE_NS * vdd / (vdd - ACCESS_VT_V) ** ACCESS_ALPHA : 1.0e9;

  // array rail, vdd less the clamp drop in retention
  // the drop is the clamp's gate-source voltage at the array leakage, logarithmic in the supply
  function automatic real retention_rail(input real supply);
    return supply > 0.0 ? supply - (CLAMP_DROP_V + CLAMP_LOG_SLOPE_V * $ln(supply)) : 0.0;
  endfunction

  always_comb vdda = array_on ? vdd : retention_rail(vdd);

  // data loss on the retention rail, flagged until every lost word is written again
  // the rail is recomputed here, so the order of updates within a time step can't matter
  always @(vdd or array_on)
    if (array_on === 1'b0 && retention_rail(vdd) < LOSS_VDDA_V) begin
      lost_words = '1;
      foreach (words[word]) words[word] = 'x;
    end

  assign data_lost = |lost_words;

  // one access a clock, registered while ready was high before the edge
  // a read lands only if the periphery stayed up, so a reset or entry during it leaves dout unknown
  always @(posedge clk)
    if (ready && ce && periph_on) begin
      if (we) begin
        words[addr] <= din;
        lost_words[addr] <= 1'b0;
      end else
        fork
          read(words[addr], periph_downs);
        join_none
    end

  task automatic read(input logic [15:0] word, input int downs);
    #(access_ns) if (downs == periph_downs) dout_latch = word;
  endtask

  // the dout latch sits on the periphery rail
  always @(negedge periph_on) begin
    periph_downs++;
    dout_latch <= 'x;
  end

  assign dout = iso_n ? dout_latch : '0;

endmodule
