`timescale 1ns / 1ps

module logic_bench;

  localparam real PERIOD_NS = 20.0;
  localparam real SUPPLY_V = 1.8;

  // the model's values are bench stimuli that belong to no corner. They give an access of about
  // 2.4 ns at 1.8 V and lose the data below about 0.73 V in retention. The sequencer's checks
  // hold for any access shorter than a clock.
  localparam real STAGE_VT_V = 0.45;
  localparam real STAGE_ALPHA = 1.3;
  localparam real CLK_WLEN_SCALE_NS = 0.5;
  localparam real WLEN_SAE_SCALE_NS = 1.0;
  localparam real SAE_OUT1_SCALE_NS = 0.25;
  localparam real SAE_OUT0_SCALE_NS = 0.25;
  localparam real OUT_DOUT1_SCALE_NS = 0.25;
  localparam real OUT_DOUT0_SCALE_NS = 0.25;
  localparam real CLAMP_DROP_V = 0.45;
  localparam real CLAMP_LOG_SLOPE_V = 0.05;
  localparam real LOSS_VDDA_V = 0.3;
  localparam real VDDP_SETTLE_NS = 10.0;

  // a second model whose rail settles only after the two clocks from periph_on to ready
  localparam real SLOW_RAIL_SETTLE_NS = 50.0;

  // supply steps of the loss sweeps, small against the margins around the loss level
  localparam real SUPPLY_STEP_V = 0.005;
  localparam real LOSS_MARGIN_V = 0.02;

  // output vectors: ready, iso_n, periph_on, array_on
  localparam logic [3:0] RETENTION = 4'b0000;
  localparam logic [3:0] ARRAY_ONLY = 4'b0001;
  localparam logic [3:0] ISOLATED = 4'b0011;
  localparam logic [3:0] NOT_READY = 4'b0111;
  localparam logic [3:0] ACTIVE = 4'b1111;

  // even words hold the pattern and odd words its inverse, so reads of partner words move every bit
  localparam logic [15:0] PATTERN = 16'h5a3c;

  real vdd = SUPPLY_V, access_ns, vdda;
  logic clk = 0, rst_n, sleep = 1, ce = 0, we = 0;
  logic [3:0] addr = '0;
  logic [15:0] din = '0, dout;
  logic ready, data_lost, vddp_late;
  logic [15:0] slow_dout;
  logic slow_ready, slow_data_lost, slow_late;
  real slow_access_ns, slow_vdda;

  basram_model #(
      .CLK_WLEN_SCALE_NS(CLK_WLEN_SCALE_NS),
      .CLK_WLEN_VT_V(STAGE_VT_V),
      .CLK_WLEN_ALPHA(STAGE_ALPHA),
      .WLEN_SAE_SCALE_NS(WLEN_SAE_SCALE_NS),
      .WLEN_SAE_VT_V(STAGE_VT_V),
      .WLEN_SAE_ALPHA(STAGE_ALPHA),
      .SAE_OUT1_SCALE_NS(SAE_OUT1_SCALE_NS),
      .SAE_OUT1_VT_V(STAGE_VT_V),
      .SAE_OUT1_ALPHA(STAGE_ALPHA),
      .SAE_OUT0_SCALE_NS(SAE_OUT0_SCALE_NS),
      .SAE_OUT0_VT_V(STAGE_VT_V),
      .SAE_OUT0_ALPHA(STAGE_ALPHA),
      .OUT_DOUT1_SCALE_NS(OUT_DOUT1_SCALE_NS),
      .OUT_DOUT1_VT_V(STAGE_VT_V),
      .OUT_DOUT1_ALPHA(STAGE_ALPHA),
      .OUT_DOUT0_SCALE_NS(OUT_DOUT0_SCALE_NS),
      .OUT_DOUT0_VT_V(STAGE_VT_V),
      .OUT_DOUT0_ALPHA(STAGE_ALPHA),
      .CLAMP_DROP_V(CLAMP_DROP_V),
      .CLAMP_LOG_SLOPE_V(CLAMP_LOG_SLOPE_V),
      .LOSS_VDDA_V(LOSS_VDDA_V),
      .VDDP_SETTLE_NS(VDDP_SETTLE_NS)
  ) macro (.*);

  basram_model #(
      .CLK_WLEN_SCALE_NS(CLK_WLEN_SCALE_NS),
      .CLK_WLEN_VT_V(STAGE_VT_V),
      .CLK_WLEN_ALPHA(STAGE_ALPHA),
      .WLEN_SAE_SCALE_NS(WLEN_SAE_SCALE_NS),
      .WLEN_SAE_VT_V(STAGE_VT_V),
      .WLEN_SAE_ALPHA(STAGE_ALPHA),
      .SAE_OUT1_SCALE_NS(SAE_OUT1_SCALE_NS),
      .SAE_OUT1_VT_V(STAGE_VT_V),
      .SAE_OUT1_ALPHA(STAGE_ALPHA),
      .SAE_OUT0_SCALE_NS(SAE_OUT0_SCALE_NS),
      .SAE_OUT0_VT_V(STAGE_VT_V),
      .SAE_OUT0_ALPHA(STAGE_ALPHA),
      .OUT_DOUT1_SCALE_NS(OUT_DOUT1_SCALE_NS),
      .OUT_DOUT1_VT_V(STAGE_VT_V),
      .OUT_DOUT1_ALPHA(STAGE_ALPHA),
      .OUT_DOUT0_SCALE_NS(OUT_DOUT0_SCALE_NS),
      .OUT_DOUT0_VT_V(STAGE_VT_V),
      .OUT_DOUT0_ALPHA(STAGE_ALPHA),
      .CLAMP_DROP_V(CLAMP_DROP_V),
      .CLAMP_LOG_SLOPE_V(CLAMP_LOG_SLOPE_V),
      .LOSS_VDDA_V(LOSS_VDDA_V),
      .VDDP_SETTLE_NS(SLOW_RAIL_SETTLE_NS)
  ) slow_rail (
      .*,
      .dout(slow_dout),
      .ready(slow_ready),
      .access_ns(slow_access_ns),
      .vdda(slow_vdda),
      .data_lost(slow_data_lost),
      .vddp_late(slow_late)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  wire [3:0] outputs = {ready, macro.sequencer.iso_n, macro.sequencer.periph_on, macro.sequencer.array_on};

  int checks = 0, failures = 0;

  task automatic check(input logic pass, input string what);
    checks++;
    if (pass !== 1'b1) begin
      failures++;
      if (failures <= 200) $display("%0.1f ns: %s", $realtime, what);
    end
  endtask

  // outputs move only at a rising edge or at the assertion of reset
  realtime edge_time = -1.0, reset_time = -1.0;
  logic reset_seen = 0;

  always @(posedge clk) edge_time = $realtime;

  always @(negedge rst_n) begin
    reset_time = $realtime;
    reset_seen = 1;
  end

  always @(outputs)
    if (reset_seen)
      check($realtime == edge_time || $realtime == reset_time, $sformatf("outputs moved to %b between edges", outputs));

  // reference, built from the order of the steps alone
  logic [3:0] expected = RETENTION;
  logic counted = 0;
  int held_edges = 0;
  logic [15:0] stored[16];
  logic [15:0] latch = 'x, read_word, dout_at_edge;
  logic read_pending = 0, lost = 0;
  logic [15:0] lost_words = '0;
  logic [3:0] last_read = 4'd1;

  // the slow model's flag, from the edges that periph_on has been up when ready rises
  int periph_edges = 0, slow_late_sets = 0, slow_late_clears = 0;
  logic slow_late_expected = 0;

  // one edge of the reference: entry drops the highest output still on, wake raises both rails,
  // counts once, then raises iso_n and ready
  task automatic advance(input logic sleep_sampled);
    if (!rst_n) return;
    if (held_edges > 0) begin
      held_edges--;
      return;
    end

    if (sleep_sampled) begin
      counted = 0;
      for (int position = 3; position >= 0; position--)
        if (expected[position]) begin
          expected[position] = 1'b0;
          break;
        end
    end else if (expected[1:0] != 2'b11) begin
      expected = ISOLATED;
      counted = 0;
    end else if (expected != ACTIVE) begin
      if (counted) begin
        expected = ACTIVE;
        counted = 0;
      end else counted = 1;
    end
  endtask

  // one rising edge: sleep and the access are set 1 ns after the previous edge, dout is captured
  // at the edge, and the outputs are checked 0.5 ns after it
  task automatic step(input logic sleep_next, input string what);
    logic [3:0] previous;
    logic taken;
    logic [15:0] dout_expected;

    sleep = sleep_next;
    previous = expected;
    taken = previous[3] && ce === 1'b1;

    @(posedge clk);
    dout_at_edge = dout;
    if (read_pending) latch = read_word;
    read_pending = 0;
    dout_expected = previous[2] ? latch : 16'h0000;
    check(dout === dout_expected, $sformatf("%s: dout %h at the edge, expected %h", what, dout, dout_expected));
    check(data_lost === lost, $sformatf("%s: data_lost %b, expected %b", what, data_lost, lost));

    if (taken && we) begin
      stored[addr] = din;
      lost_words[addr] = 1'b0;
      lost = |lost_words;
    end
    if (taken && !we) begin
      read_pending = 1;
      read_word = stored[addr];
      last_read = addr;
    end
    advance(sleep_next);
    if (previous[1] && !expected[1]) latch = 'x;
    if (expected[1]) periph_edges = previous[1] ? periph_edges + 1 : 0;
    if (expected[3] && !previous[3]) begin
      if (periph_edges * PERIOD_NS < SLOW_RAIL_SETTLE_NS) slow_late_sets++;
      else if (slow_late_expected) slow_late_clears++;
      slow_late_expected = periph_edges * PERIOD_NS < SLOW_RAIL_SETTLE_NS;
    end

    #0.5 check(outputs === expected, $sformatf("%s: outputs %b, expected %b", what, outputs, expected));
    check(vddp_late === 1'b0, $sformatf("%s: vddp_late set, though the rail settles within the count", what));
    check(slow_late === slow_late_expected, $sformatf("%s: slow rail's vddp_late %b, expected %b", what, slow_late,
                                                      slow_late_expected));
    #0.5;
  endtask

  // accesses
  task automatic idle();
    ce = 0;
    we = 0;
  endtask

  task automatic read(input logic [3:0] word);
    ce = 1;
    we = 0;
    addr = word;
  endtask

  task automatic write(input logic [3:0] word, input logic [15:0] data);
    ce = 1;
    we = 1;
    addr = word;
    din = data;
  endtask

  // the partner of the last read word, whose expected word is its complement
  task automatic read_partner();
    read(last_read ^ 4'd1);
  endtask

  // the sequence table, independent of the reference
  task automatic table_check(input logic [3:0] value, input string what);
    check(outputs === value, $sformatf("%s: outputs %b, sequence table gives %b", what, outputs, value));
  endtask

  // sleep sampled at successive edges, one character an edge
  task automatic run(input string pattern, input logic reads, input string what);
    for (int index = 0; index < pattern.len(); index++) begin
      if (reads) read_partner();
      else idle();
      step(pattern[index] == "1", $sformatf("%s, edge %0d", what, index));
    end
    idle();
  endtask

  function automatic string repeated(input string text, input int count);
    string result = "";
    repeat (count) result = {result, text};
    return result;
  endfunction

  task automatic to_retention(input string what);
    idle();
    while (expected != RETENTION || held_edges > 0) step(1, what);
  endtask

  task automatic write_words(input string what);
    for (int word = 0; word < 16; word++) begin
      write(word, word[0] ? ~PATTERN : PATTERN);
      step(0, $sformatf("%s, word %0d", what, word));
    end
    idle();
  endtask

  task automatic read_words(input string what);
    for (int word = 0; word < 16; word++) begin
      read(word);
      step(0, $sformatf("%s, word %0d", what, word));
    end
    idle();
    step(0, $sformatf("%s, last word captured", what));
  endtask

  // reset asserted 4 ns after an edge, held two edges, released 4 ns after an edge; the
  // accesses are idle, so no read is in flight when the periphery turns off
  task automatic reset_pulse(input logic sleep_value, input string what);
    idle();
    sleep = sleep_value;
    #3 rst_n = 0;
    if (expected[1]) latch = 'x;
    expected = RETENTION;
    counted = 0;
    held_edges = 0;
    read_pending = 0;
    slow_late_expected = 0;
    #0.5 check(outputs === RETENTION, $sformatf("%s: outputs %b at the assertion", what, outputs));
    check(vddp_late === 1'b0 && slow_late === 1'b0, $sformatf("%s: vddp_late %b, slow rail's %b at the assertion",
                                                              what, vddp_late, slow_late));
    check(data_lost === lost, $sformatf("%s: data_lost %b at the assertion, expected %b", what, data_lost, lost));

    repeat (2) step(sleep_value, {what, ", in reset"});
    #3 rst_n = 1;
    held_edges = 2;
    repeat (2) step(sleep_value, {what, ", release synchronized"});
    repeat (4) step(sleep_value, {what, ", after release"});
  endtask

  function automatic string reach_pattern(input int place);
    case (place)
      0: return "";
      1: return "0";
      2: return "00";
      3: return "000";
      4: return "0001";
      5: return "00011";
      6: return "000111";
      default: return "00010";
    endcase
  endfunction

  function automatic string place_name(input int place);
    case (place)
      0: return "retention";
      1: return "wake edge 0";
      2: return "wake edge 1";
      3: return "active";
      4: return "entry edge 0";
      5: return "entry edge 1";
      6: return "entry edge 2";
      default: return "count after a turnaround at entry edge 0";
    endcase
  endfunction

  logic [15:0] before_loss[16];
  int capture_edge;

  initial begin
    // power-up with every flop unknown, reset asserted with sleep high
    #2 rst_n = 0;
    #0.5 check(outputs === RETENTION, $sformatf("power-up reset: outputs %b at the assertion", outputs));
    repeat (3) step(1, "power-up, in reset");
    #3 rst_n = 1;
    held_edges = 2;
    repeat (5) step(1, "power-up, released with sleep high");

    // first wake, every word written and read back
    run("000", 0, "first wake");
    write_words("first write");
    read_words("first read");

    // entry with a read registered at its first edge
    read_partner();
    step(1, "entry edge 0");
    table_check(NOT_READY, "entry edge 0");
    idle();
    step(1, "entry edge 1");
    table_check(ISOLATED, "entry edge 1");
    check(dout_at_edge === stored[last_read], "the read registered at entry edge 0 did not complete");
    step(1, "entry edge 2");
    table_check(ARRAY_ONLY, "entry edge 2");
    step(1, "entry edge 3");
    table_check(RETENTION, "entry edge 3");
    run("111", 0, "retention");

    // wake with a read of word 0 presented from its first edge, and partner words after it;
    // the capture is the first edge at which dout holds a word, neither 0 nor unknown
    last_read = 4'd1;
    capture_edge = -1;
    for (int index = 0; index <= 6; index++) begin
      read_partner();
      step(0, $sformatf("wake edge %0d", index));
      if (capture_edge < 0 && !$isunknown(dout_at_edge) && dout_at_edge != 16'h0000) capture_edge = index;
      case (index)
        0, 1: table_check(ISOLATED, $sformatf("wake edge %0d", index));
        default: table_check(ACTIVE, $sformatf("wake edge %0d", index));
      endcase
    end
    check(capture_edge == 4, $sformatf("first read after wake captured at edge %0d, expected 4", capture_edge));
    idle();
    read_words("read after retention at the normal supply");

    // a write at the entry edge, writes refused while ready is low, all read after a wake
    write(4'd6, ~PATTERN);
    step(1, "write at entry edge 0");
    write(4'd9, PATTERN);
    step(1, "write refused at entry edge 1");
    idle();
    run("1111", 0, "entry and retention");
    for (int index = 0; index < 3; index++) begin
      write(4'd11, PATTERN);
      step(0, $sformatf("write refused at wake edge %0d", index));
    end
    idle();
    step(0, "active");
    read(4'd4);
    step(0, "read word 4");
    read(4'd6);
    step(0, "read word 6, written at the entry edge");
    read(4'd8);
    step(0, "read word 8");
    check(dout_at_edge === ~PATTERN, "word 6 written at the entry edge did not read back");
    read(4'd9);
    step(0, "read word 9");
    read(4'd10);
    step(0, "read word 10");
    check(dout_at_edge === ~PATTERN, "a write to word 9 stored while ready was low");
    read(4'd11);
    step(0, "read word 11");
    idle();
    step(0, "word 11 captured");
    check(dout_at_edge === ~PATTERN, "a write to word 11 stored while ready was low");
    write(4'd6, PATTERN);
    step(0, "word 6 restored");
    idle();

    // wake turned around at each step, then turned again after 1 to 4 edges
    to_retention("to retention");
    for (int turn = 0; turn < 3; turn++)
      for (int hold = 1; hold <= 4; hold++)
        run({repeated("0", turn + 1), repeated("1", hold), "0000", "11111"}, 1,
            $sformatf("wake turned at edge %0d for %0d edges", turn, hold));

    // entry turned around at each step, then turned again after 1 to 4 edges
    for (int turn = 0; turn < 4; turn++)
      for (int hold = 1; hold <= 4; hold++)
        run({"000", repeated("1", turn + 1), repeated("0", hold), "11111"}, 1,
            $sformatf("entry turned at edge %0d for %0d edges", turn, hold));

    // sleep toggled at every edge
    run({repeated("01", 8), "1111"}, 1, "sleep toggled from retention");
    run({"000", repeated("10", 8), "11111"}, 1, "sleep toggled from active");
    run({"000", repeated("1100", 4), "11111"}, 1, "sleep toggled every second edge");

    // retention with vdda lowered to just above the loss level keeps every word
    run("000", 0, "wake");
    read_words("read before a low supply");
    run("1111", 0, "entry");
    while (vdda >= LOSS_VDDA_V + LOSS_MARGIN_V && vdd > SUPPLY_STEP_V) begin
      vdd -= SUPPLY_STEP_V;
      #0.05 check(data_lost === 1'b0, $sformatf("data_lost set at vdda %.3f V", vdda));
    end
    $display("retention held at vdd %.3f V, vdda %.3f V", vdd, vdda);
    run("11111", 0, $sformatf("retention at vdd %.3f V", vdd));
    vdd = SUPPLY_V;
    run("1000", 0, "wake");
    read_words("read after retention above the loss level");

    // below it the words are lost, and data_lost stays set through the wake until every word is written;
    // the loss is expected from the model's own vdda, so the clamp's law is not repeated here
    run("1111", 0, "entry");
    foreach (stored[word]) before_loss[word] = stored[word];
    while (vdda >= LOSS_VDDA_V - LOSS_MARGIN_V && vdd > SUPPLY_STEP_V) begin
      vdd -= SUPPLY_STEP_V;
      #0.05 if (vdda < LOSS_VDDA_V && !lost) begin
        lost_words = '1;
        lost = 1;
        $display("data lost at vdd %.3f V, vdda %.3f V", vdd, vdda);
      end
      check(data_lost === lost, $sformatf("data_lost %b at vdda %.3f V", data_lost, vdda));
    end
    check(lost === 1'b1, $sformatf("vdda did not fall below the loss level down to vdd %.3f V", vdd));
    foreach (stored[word]) stored[word] = 'x;
    run("1111", 0, $sformatf("retention at vdd %.3f V", vdd));
    vdd = SUPPLY_V;
    run("000", 0, "wake after the loss");
    for (int word = 0; word <= 16; word++) begin
      if (word < 16) read(word);
      else idle();
      step(0, $sformatf("read after the loss, word %0d", word));
      if (word > 0)
        check(dout_at_edge !== before_loss[word - 1],
              $sformatf("word %0d read back %h after the loss", word - 1, dout_at_edge));
    end

    // a reset keeps the flag, and every word must be written again to clear it
    reset_pulse(0, "reset after the loss");
    write_words("rewrite after the loss");
    step(0, "after the rewrite");
    check(data_lost === 1'b0, "data_lost still set after every word was written");
    read_words("read after the rewrite");

    // slow rail: late after a wake from retention, settled when ready rises again after an entry's first edge
    to_retention("slow rail, to retention");
    run("000", 0, "slow rail, wake");
    check(slow_late === 1'b1, "slow rail: vddp_late low after a wake from retention");
    run("100", 0, "slow rail, entry turned at edge 0");
    check(slow_late === 1'b0, "slow rail: vddp_late still high after ready rose on a settled rail");

    // reset asserted in every state, with sleep high and with sleep low
    for (int sleep_value = 1; sleep_value >= 0; sleep_value--)
      for (int place = 0; place < 8; place++) begin
        to_retention("to retention");
        run(reach_pattern(place), 0, {"to ", place_name(place)});
        reset_pulse(sleep_value[0], $sformatf("reset in %s, sleep %0d", place_name(place), sleep_value));
      end

    check(slow_late_sets > 0 && slow_late_clears > 0,
          $sformatf("slow rail's flag set %0d times and cleared %0d times by ready", slow_late_sets, slow_late_clears));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(5000 * PERIOD_NS);
    $fatal(1, "logic bench did not finish within 5000 clocks");
  end

endmodule
