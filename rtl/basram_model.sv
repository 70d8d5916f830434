`timescale 1ns / 1ps

module basram_model #(
    // no defaults that could pass for a corner: the model benches write every one
    // read path stages, t = SCALE * vdd / (vdd - VT) ** ALPHA each, from the rising clock
    parameter real CLK_WLEN_SCALE_NS = 0.0,
    parameter real CLK_WLEN_VT_V = 0.0,
    parameter real CLK_WLEN_ALPHA = 0.0,
    parameter real WLEN_SAE_SCALE_NS = 0.0,
    parameter real WLEN_SAE_VT_V = 0.0,
    parameter real WLEN_SAE_ALPHA = 0.0,
    parameter real SAE_OUT1_SCALE_NS = 0.0,
    parameter real SAE_OUT1_VT_V = 0.0,
    parameter real SAE_OUT1_ALPHA = 0.0,
    parameter real SAE_OUT0_SCALE_NS = 0.0,
    parameter real SAE_OUT0_VT_V = 0.0,
    parameter real SAE_OUT0_ALPHA = 0.0,
    parameter real OUT_DOUT1_SCALE_NS = 0.0,
    parameter real OUT_DOUT1_VT_V = 0.0,
    parameter real OUT_DOUT1_ALPHA = 0.0,
    parameter real OUT_DOUT0_SCALE_NS = 0.0,
    parameter real OUT_DOUT0_VT_V = 0.0,
    parameter real OUT_DOUT0_ALPHA = 0.0,
    // retention rail and data loss
    parameter real CLAMP_DROP_V = 0.0,
    parameter real CLAMP_LOG_SLOPE_V = 0.0,
    parameter real LOSS_VDDA_V = 0.0,
    // periphery rail, periph_on to vddp within 2% of vdd
    parameter real VDDP_SETTLE_NS = 0.0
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
    output logic        data_lost,
    output logic        vddp_late
);

  logic iso_n, periph_on, array_on;
  logic [15:0] words[16];
  logic [15:0] lost_words = '0;
  logic [15:0] held = '0;
  logic [15:0] dout_latch;
  int periph_downs = 0;
  real access_1_ns, access_0_ns;
  realtime periph_on_at = 0.0;

  basram_seq sequencer (.*);

  // each group is checked where it is first used, so a bench of one figure sets only its own
  function automatic void require(input bit unset, input string group);
    if (unset) $fatal(1, "basram_model: %s parameters not set, run the model bench for the corner", group);
  endfunction

  function automatic real stage_ns(input real supply, input real scale_ns, input real vt, input real alpha);
    return supply > vt ? scale_ns * supply / (supply - vt) ** alpha : 1.0e9;
  endfunction

  // access time, the read path's stages summed for each read polarity
  always_comb begin
    access_1_ns = stage_ns(vdd, CLK_WLEN_SCALE_NS, CLK_WLEN_VT_V, CLK_WLEN_ALPHA)
                + stage_ns(vdd, WLEN_SAE_SCALE_NS, WLEN_SAE_VT_V, WLEN_SAE_ALPHA)
                + stage_ns(vdd, SAE_OUT1_SCALE_NS, SAE_OUT1_VT_V, SAE_OUT1_ALPHA)
                + stage_ns(vdd, OUT_DOUT1_SCALE_NS, OUT_DOUT1_VT_V, OUT_DOUT1_ALPHA);
    access_0_ns = stage_ns(vdd, CLK_WLEN_SCALE_NS, CLK_WLEN_VT_V, CLK_WLEN_ALPHA)
                + stage_ns(vdd, WLEN_SAE_SCALE_NS, WLEN_SAE_VT_V, WLEN_SAE_ALPHA)
                + stage_ns(vdd, SAE_OUT0_SCALE_NS, SAE_OUT0_VT_V, SAE_OUT0_ALPHA)
                + stage_ns(vdd, OUT_DOUT0_SCALE_NS, OUT_DOUT0_VT_V, OUT_DOUT0_ALPHA);
    access_ns = access_1_ns > access_0_ns ? access_1_ns : access_0_ns;
  end

  // array rail, vdd less the clamp drop in retention
  // the drop is the clamp's gate-source voltage at the array leakage, logarithmic in the supply
  function automatic real retention_rail(input real supply);
    return supply > 0.0 ? supply - (CLAMP_DROP_V + CLAMP_LOG_SLOPE_V * $ln(supply)) : 0.0;
  endfunction

  always_comb vdda = array_on ? vdd : retention_rail(vdd);

  // data loss on the retention rail, flagged until every lost word is written again
  // the rail is recomputed here, so the order of updates within a time step can't matter
  // only written words can be lost, so a bench that never writes needs no loss level
  always @(vdd or array_on)
    if (array_on === 1'b0) begin
      require(CLAMP_DROP_V <= 0.0, "retention rail");
      if (|held) begin
        require(LOSS_VDDA_V <= 0.0, "data loss");
        if (retention_rail(vdd) < LOSS_VDDA_V) begin
          lost_words = lost_words | held;
          held = '0;
          foreach (words[word]) words[word] = 'x;
        end
      end
    end

  assign data_lost = |lost_words;

  // wake: vddp must have settled by the edge at which ready rises
  always @(posedge periph_on) periph_on_at = $realtime;

  always @(posedge ready or negedge rst_n)
    if (!rst_n) vddp_late <= 1'b0;
    else begin
      require(VDDP_SETTLE_NS <= 0.0, "periphery rail");
      vddp_late <= $realtime - periph_on_at < VDDP_SETTLE_NS;
    end

  // one access a clock, registered while ready was high before the edge
  // a read lands only if the periphery stayed up, so a reset or entry during it leaves dout unknown
  always @(posedge clk)
    if (ready && ce && periph_on) begin
      if (we) begin
        words[addr] <= din;
        held[addr] <= 1'b1;
        lost_words[addr] <= 1'b0;
      end else begin
        require(CLK_WLEN_SCALE_NS <= 0.0 || WLEN_SAE_SCALE_NS <= 0.0 || SAE_OUT1_SCALE_NS <= 0.0
                || SAE_OUT0_SCALE_NS <= 0.0 || OUT_DOUT1_SCALE_NS <= 0.0 || OUT_DOUT0_SCALE_NS <= 0.0, "access");
        fork
          read(words[addr], periph_downs, 1'b1, access_1_ns);
          read(words[addr], periph_downs, 1'b0, access_0_ns);
        join_none
      end
    end

  // bits that read as level land after that polarity's access time, unknown bits after the later one
  task automatic read(input logic [15:0] word, input int downs, input logic level, input real delay_ns);
    #(delay_ns) if (downs == periph_downs)
      foreach (word[bit_index])
        if (word[bit_index] === level || (word[bit_index] !== 1'b0 && word[bit_index] !== 1'b1 && delay_ns >= access_ns))
          dout_latch[bit_index] = word[bit_index];
  endtask

  // the dout latch sits on the periphery rail
  always @(negedge periph_on) begin
    periph_downs++;
    dout_latch <= 'x;
  end

  assign dout = iso_n ? dout_latch : '0;

endmodule
