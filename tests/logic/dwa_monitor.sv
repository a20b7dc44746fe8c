`timescale 1ps / 1ps

// The monitor is a second top-level module and reaches the logic through ludem_tb.
module dwa_monitor;

  int unsigned failures = 0;
  int unsigned unknowns = 0;
  int unsigned cycles = 0;
  int unsigned reset_cycles = 0;
  int uses[7];
  int start = 0;
  int count_last = 0;
  int count;
  bit resetting;
  logic [6:0] registered;
  logic [6:0] expected = 7'd0;

`include "dwa_reference.svh"

  initial for (int i = 0; i < 7; i++) uses[i] = 0;

  // The logic follows the synchronised reset, which is still low at the edge that
  // releases it.
  always @(posedge ludem_tb.phi1) begin
    resetting = (ludem_tb.dut.reset_n !== 1'b1);
    registered = ludem_tb.dut.decision;
    #1000;
    cycles++;
    if ($isunknown(ludem_tb.dut.selection) || $isunknown(ludem_tb.dut.code)) begin
      unknowns++;
      failures++;
    end else begin
      if (resetting) begin
        reset_cycles++;
        reset_reference();
      end else begin
        count = ones(registered);

        // the pointer advances modulo 7 while rotating and sits at unit 0 when frozen
        start = ludem_tb.dut.rotate ? (start + count_last) % 7 : 0;
      end
      expected = window(start, count);
      if (ludem_tb.dut.code !== 3'(count)) failures++;
      if (ludem_tb.dut.selection !== expected) failures++;
      if (ludem_tb.dut.rotate && !resetting) begin
        for (int i = 0; i < 7; i++) uses[i] += expected[i];
        if (use_spread() > 1) failures++;
      end
      count_last = count;
    end
  end

  // the selection holds through phi2
  always @(negedge ludem_tb.phi2e)
    if (cycles > 0 && ludem_tb.dut.selection !== expected) failures++;

  final begin
    $display("model_cycles = %0d", cycles);
    $display("model_reset_cycles = %0d", reset_cycles);
    $display("model_unknowns = %0d", unknowns);
    $display("model_failures = %0d", failures);
  end

endmodule
