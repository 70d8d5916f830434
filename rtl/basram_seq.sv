`timescale 1ns / 1ps

module basram_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic sleep,
    output logic ready,
    output logic iso_n,
    output logic periph_on,
    output logic array_on
);

  // state is the four outputs and a count bit, so every output comes straight
  // from a flop and the all-zero state is retention
  localparam logic [4:0] RETAIN = 5'b0000_0;
  localparam logic [4:0] SUPPLY_ON = 5'b0011_0;
  localparam logic [4:0] COUNT = 5'b0011_1;
  localparam logic [4:0] ACTIVE = 5'b1111_0;
  localparam logic [4:0] NOT_READY = 5'b0111_0;
  localparam logic [4:0] READY_COUNT = 5'b0111_1;
  localparam logic [4:0] PERIPH_OFF = 5'b0001_0;

  logic [4:0] state, next;
  logic [1:0] reset_sync;

  // reset synchronizer
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  // next step
  // the isolated state with both rails on is shared by entry and wake, so a
  // turnaround there still waits the count before ready rises
  always_comb
    case (state)
      RETAIN:      next = sleep ? RETAIN : SUPPLY_ON;
      SUPPLY_ON:   next = sleep ? PERIPH_OFF : COUNT;
      COUNT:       next = sleep ? PERIPH_OFF : ACTIVE;
      ACTIVE:      next = sleep ? NOT_READY : ACTIVE;
      NOT_READY:   next = sleep ? SUPPLY_ON : READY_COUNT;
      READY_COUNT: next = sleep ? SUPPLY_ON : ACTIVE;
      PERIPH_OFF:  next = sleep ? RETAIN : SUPPLY_ON;
      default:     next = SUPPLY_ON;
    endcase

  always_ff @(posedge clk or negedge reset_sync[1])
    if (!reset_sync[1]) state <= RETAIN;
    else state <= next;

  assign {ready, iso_n, periph_on, array_on} = state[4:1];

endmodule
