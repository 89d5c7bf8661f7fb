// Controller reset test

`timescale 1ns / 1ps

module ctrl_reset_tb;

  localparam real PERIOD_NS = 10.0;
  localparam int  FIRST_WAKE_CYCLES = 100_000;

  logic clk = 1'b0;
  logic rst_n;
  logic enable;
  logic check;
  logic test_mode;
  logic dec;
  logic pd, pre, det_en, test_en, ready, pass, done;

  `include "report.svh"

  melora_ctrl dut (.*);

  always #(PERIOD_NS / 2) clk = ~clk;

  // Report every output that is X or Z.
  task automatic sample(input string name);
    logic [6:0] outputs;
    string      unknown;

    outputs = {pd, pre, det_en, test_en, ready, pass, done};
    unknown = "";
    if ($isunknown(pd))      unknown = {unknown, " pd"};
    if ($isunknown(pre))     unknown = {unknown, " pre"};
    if ($isunknown(det_en))  unknown = {unknown, " det_en"};
    if ($isunknown(test_en)) unknown = {unknown, " test_en"};
    if ($isunknown(ready))   unknown = {unknown, " ready"};
    if ($isunknown(pass))    unknown = {unknown, " pass"};
    if ($isunknown(done))    unknown = {unknown, " done"};

    if (!$isunknown(outputs))
      report(name, 1'b1, $sformatf("outputs %b (pd pre det_en test_en ready pass done)", outputs));
    else
      report(name, 1'b0, {"unknown", unknown});
  endtask

  initial begin
    // assert reset with every input unknown
    #1 rst_n = 1'b0;
    #1 sample("reset asserted, inputs unknown");
    repeat (3) @(posedge clk);
    #1 sample("reset held over three clocks, inputs unknown");

    // settle the inputs, then release
    enable    = 1'b0;
    check     = 1'b0;
    test_mode = 1'b0;
    dec       = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    for (int i = 1; i <= 4; i++) begin
      @(posedge clk);
      #1 sample($sformatf("clock %0d after release", i));
    end

    // sample across the end of the first-wake count
    repeat (FIRST_WAKE_CYCLES - 6) @(posedge clk);
    for (int i = FIRST_WAKE_CYCLES - 1; i <= FIRST_WAKE_CYCLES + 1; i++) begin
      @(posedge clk);
      #1 sample($sformatf("clock %0d after release", i));
    end

    $display("reset_unknowns = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $stop(0);
    $finish(0);
  end

endmodule
