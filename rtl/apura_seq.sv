// APURA sequencer. A four-bit cycle counter walks through the sixteen cycles of a
// conversion: track, pre-decision, then amplify phases 1 to 14 with the banks
// alternating (A on odd phases, B on even). Phase enables change on the falling clock
// edge, half a cycle before the clock generator registers them. The comparators latch
// on the rising edge and the drivers hold each decision from the role change a few ns
// later; hi and lo are those held decisions, the ones the banks used. Each is captured
// on the falling edge after it and shifted straight out on dout, with frame marking
// the first decision of a conversion.
`timescale 1ns / 1ps

module apura_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hi,
    input  logic       lo,
    output logic       smp_en,
    output logic       pre_en,
    output logic       ampa_en,
    output logic       ampb_en,
    output logic [1:0] dout,
    output logic       frame
);

  logic [3:0] cycle;

  // cycle counter, falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) cycle <= 4'd0;
    else        cycle <= cycle + 4'd1;
  end

  // phase enables for the cycle in progress
  assign smp_en  = (cycle == 4'd0);
  assign pre_en  = (cycle == 4'd1);
  assign ampa_en = (cycle >= 4'd2) && !cycle[0];
  assign ampb_en = (cycle >= 4'd2) &&  cycle[0];

  // decision capture, half a cycle after the comparators latch. The counter already
  // names the next cycle, so d1 (latched at the end of pre-decision) is read as the
  // counter leaves 2, and d15 as it leaves 0 of the next conversion.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dout  <= 2'b00;
      frame <= 1'b0;
    end else begin
      dout  <= {hi, lo};
      frame <= (cycle == 4'd2);
    end
  end

endmodule
