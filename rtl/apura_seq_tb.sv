// Self-checking bench of the APURA sequencer. Its reference model follows the architecture's
// description of a conversion, not the RTL: at each rising edge the clock generator registers
// the phase that the enables show, and on each falling edge the enables move to the next phase;
// the decision latched at the end of pre-decision or of amplify phase k is held by the drivers
// from 4 ns after that edge and must show on dout from the next falling edge, with frame on d1;
// where no decision is due, dout may hold any known value.
// rst_n puts the sequencer in track at once. Every output is compared after every clock edge,
// and every unknown output bit is counted from the first check after rst_n goes low.
`timescale 1ns / 1ps

module apura_seq_tb;

  localparam real PERIOD = 62.5;
  localparam int PHASES = 16;           // cycles per conversion
  localparam int SEED = 20261;
  // Reset plan by cycle: held from power-up and released 8 ns into cycle 3; asserted in amplify
  // phase 6 of the sixth conversion (cycle 90) and in the track cycle that would show the tenth
  // conversion's d15 (cycle 157), each released 8 ns into the cycle that becomes track.
  localparam int RELEASE_FIRST = 3;
  localparam int ASSERT_MID = 90;
  localparam int RELEASE_MID = 93;
  localparam int ASSERT_TRACK = 157;
  localparam int RELEASE_TRACK = 159;
  localparam int CYCLES = 241;          // the last conversion's d15 shows in cycles 239 and 240
  localparam int WATCHDOG = CYCLES + 20;
  localparam int REPORTED = 20;         // mismatches printed in full

  logic clk, rst_n, hi, lo;
  logic smp_en, pre_en, ampa_en, ampb_en, frame;
  logic [1:0] dout;

  apura_seq dut (.*);

  initial clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  // reference model
  int enable_phase = 0;     // phase the enables show: 0 track, 1 pre-decision, k + 1 amplify phase k
  int cycle_phase = 0;      // phase registered at the last rising edge
  int latched = 0;          // decision index latched at the last rising edge, 0 for none
  bit interrupted = 1;      // reset seen since the last rising edge
  logic [1:0] expect_dout = 2'b00;
  bit dout_free = 1;        // no decision on dout: any known value
  bit expect_frame = 0;

  int cycle = 0;
  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;
  int conversions = 0;      // whole conversions whose d15 was shown
  bit finished = 0;
  int unsigned seed = SEED;

  function automatic bit bank_a(int phase);
    // amplify phase k = phase - 1; bank A on odd k
    return phase >= 2 && (phase - 1) % 2 == 1;
  endfunction

  function automatic bit bank_b(int phase);
    return phase >= 2 && (phase - 1) % 2 == 0;
  endfunction

  task automatic model_rising;
    latched = (rst_n === 1'b1 && !interrupted && cycle_phase >= 1) ? cycle_phase : 0;
    interrupted = rst_n !== 1'b1;
    cycle_phase = enable_phase;
  endtask

  task automatic model_reset;
    enable_phase = 0;
    dout_free = 1;
    expect_frame = 0;
    interrupted = 1;
  endtask

  task automatic model_falling;
    if (rst_n !== 1'b1) begin
      model_reset();
    end else begin
      enable_phase = (cycle_phase + 1) % PHASES;
      dout_free = latched == 0;
      expect_dout = {hi, lo};
      expect_frame = latched == 1;
      if (latched == 15) conversions++;
    end
  endtask

  task automatic mismatch(string name, string edge_name, logic [1:0] actual, logic [1:0] expected,
                         bit wide = 0);
    string shown, wanted;
    failures++;
    if (wide) begin
      shown = $sformatf("%b", actual);
      wanted = $sformatf("%b", expected);
    end else begin
      shown = $sformatf("%b", actual[0]);
      wanted = $sformatf("%b", expected[0]);
    end
    if (failures <= REPORTED)
      $display("mismatch: %s after the %s edge of cycle %0d (model phase %0d): %s, expected %s",
               name, edge_name, cycle, enable_phase, shown, wanted);
  endtask

  task automatic check(string edge_name);
    logic [6:0] outputs;
    outputs = {smp_en, pre_en, ampa_en, ampb_en, dout, frame};
    checks++;
    for (int i = 0; i < 7; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_outputs++;
    if (smp_en !== (enable_phase == 0)) mismatch("smp_en", edge_name, smp_en, enable_phase == 0);
    if (pre_en !== (enable_phase == 1)) mismatch("pre_en", edge_name, pre_en, enable_phase == 1);
    if (ampa_en !== bank_a(enable_phase)) mismatch("ampa_en", edge_name, ampa_en, bank_a(enable_phase));
    if (ampb_en !== bank_b(enable_phase)) mismatch("ampb_en", edge_name, ampb_en, bank_b(enable_phase));
    if (dout_free ? $isunknown(dout) : dout !== expect_dout)
      mismatch("dout", edge_name, dout, dout_free ? 2'bxx : expect_dout, 1);
    if (frame !== expect_frame) mismatch("frame", edge_name, frame, expect_frame);
  endtask

  // stimulus and checks, half a cycle at a time
  initial begin
    rst_n = 1'bx;
    hi = 1'bx;
    lo = 1'bx;
    void'($urandom(seed));
    #1 rst_n = 1'b0;
    for (cycle = 0; cycle < CYCLES; cycle++) begin
      @(posedge clk);
      model_rising();
      // drivers hold the decision from the role change; unknown in the first two reset cycles
      #4 if (cycle >= 2) {hi, lo} = 2'($urandom);
      #4 if (cycle == RELEASE_FIRST || cycle == RELEASE_MID || cycle == RELEASE_TRACK) rst_n = 1'b1;
      #7 check("rising");
      #5 if (cycle == ASSERT_TRACK) begin
        rst_n = 1'b0;
        model_reset();
      end
      @(negedge clk);
      model_falling();
      #15 check("falling");
      #5 if (cycle == ASSERT_MID) begin
        rst_n = 1'b0;
        model_reset();
      end
    end
    $display("checks = %0d", checks);
    $display("conversions = %0d", conversions);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    finished = 1;
    $finish;
  end

  // watchdog by clock count
  int edges = 0;
  always @(posedge clk) begin
    edges++;
    if (edges > WATCHDOG && !finished)
      $fatal(1, "sequencer bench did not reach its end within %0d cycles", WATCHDOG);
  end

endmodule
