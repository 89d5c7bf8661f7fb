// Controller testbench

`timescale 1ns / 1ps

module ctrl_tb;

  localparam real PERIOD_NS     = 10.0;
  localparam real DEC_DELAY_NS  = 0.3;
  localparam int  WAKE_CYCLES   = 20;
  localparam int  SETTLE_CYCLES = 8;
  localparam int  CHECK_CYCLES  = 24;
  localparam int  FIRST_WAKE_CYCLES = 100_000;

  logic clk       = 1'b0;
  logic rst_n     = 1'b0;
  logic enable    = 1'b0;
  logic check     = 1'b0;
  logic test_mode = 1'b0;
  logic dec       = 1'b0;
  logic pd, pre, det_en, test_en, ready, pass, done;

  `include "report.svh"

  melora_ctrl dut (.*);

  always #(PERIOD_NS / 2) clk = ~clk;

  // comparator model
  logic [15:0] window;
  logic        outside;
  int          decision;

  // The comparator decides on the rising edge and its latch settles
  // DEC_DELAY_NS later. Decision k counts the edges since det_en rose, and
  // decisions SETTLE_CYCLES to SETTLE_CYCLES + 15 are the ones sampled.
  always @(posedge clk) begin
    decision = det_en ? decision + 1 : 0;
    if (decision >= SETTLE_CYCLES && decision < SETTLE_CYCLES + 16)
      dec <= #(DEC_DELAY_NS) window[decision - SETTLE_CYCLES];
    else
      dec <= #(DEC_DELAY_NS) outside;
  end

  // edge times
  realtime enable_rose_at, check_rose_at;
  realtime pd_fell_at, pd_rose_at, ready_rose_at;
  realtime det_en_rose_at, det_en_fell_at, done_rose_at;
  realtime release_at, pre_fell_at;

  always @(posedge enable) enable_rose_at = $realtime;
  always @(posedge check) check_rose_at = $realtime;
  always @(negedge pd) pd_fell_at = $realtime;
  always @(posedge pd) pd_rose_at = $realtime;
  always @(posedge ready) ready_rose_at = $realtime;
  always @(posedge det_en) det_en_rose_at = $realtime;
  always @(negedge det_en) det_en_fell_at = $realtime;
  always @(posedge done) done_rose_at = $realtime;
  always @(posedge rst_n) release_at = $realtime;
  always @(negedge pre) pre_fell_at = $realtime;

  // count rising edges since the release of rst_n
  int edges = 0;

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      edges <= 0;
    else
      edges <= edges + 1;

  // watch the first wake and the outputs at every falling edge
  int pre_errors = 0;
  int first_wake_errors = 0;
  int unknowns = 0;

  // Copy the outputs into one vector first, because Icarus returns 1 from
  // $isunknown on a concatenation even when every bit is known.
  logic [6:0] outputs;

  always @(negedge clk) begin
    outputs = {pd, pre, det_en, test_en, ready, pass, done};
    if ($isunknown(outputs))
      unknowns++;
    if (pre !== (edges < FIRST_WAKE_CYCLES))
      pre_errors++;
    if (edges < FIRST_WAKE_CYCLES
        && (pd !== 1'b1 || ready !== 1'b0 || det_en !== 1'b0 || test_en !== 1'b0))
      first_wake_errors++;
  end

  // watch det_en against pd
  int overlaps = 0;

  // Count only an overlap that lasts 1 ps. The asynchronous reset sets pd
  // and clears det_en at the same instant, which is no overlap.
  always @(pd or det_en)
    if (pd === 1'b1 && det_en === 1'b1) begin
      #0.001;
      if (pd === 1'b1 && det_en === 1'b1)
        overlaps++;
    end

  // stop a hung run
  initial begin
    #10ms;
    $display("FAIL  run did not finish within 10 ms");
    failed++;
    $display("%0d passed, %0d failed", passed, failed);
    $stop(0);
  end

  `include "waits.svh"

  // Time of the rising edge that ends a first-wake count started at release_at.
  function automatic realtime first_wake_end();
    return release_at + (FIRST_WAKE_CYCLES - 0.5) * PERIOD_NS;
  endfunction

  function automatic bit near(input realtime value, input realtime target);
    return value > target - 0.01 && value < target + 0.01;
  endfunction

  // Run one check with its decisions and report the flags and timing.
  task automatic run_check(input string name, input logic [15:0] pattern,
                           input logic other, input logic expect_pass);
    realtime start_ns, length_ns;

    window  = pattern;
    outside = other;
    check   = 1'b1;
    @(negedge clk);
    report({name, ", result cleared"}, done === 1'b0 && pass === 1'b0,
           $sformatf("done %b pass %b one clock after the request", done, pass));

    wait_done(CHECK_CYCLES + 4);
    start_ns = det_en_rose_at - check_rose_at;
    length_ns = done_rose_at - det_en_rose_at;
    report({name, ", timing"},
           near(start_ns, PERIOD_NS / 2) && near(length_ns, CHECK_CYCLES * PERIOD_NS)
           && near(det_en_fell_at, done_rose_at),
           $sformatf("det_en %.1f ns after the request, done %.1f ns after det_en",
                     start_ns, length_ns));
    report({name, ", flags"}, done === 1'b1 && pass === expect_pass && det_en === 1'b0,
           $sformatf("%0d of 16 high, done %b pass %b det_en %b",
                     $countones(pattern), done, pass, det_en));

    // hold the request past done, then drop it
    clocks(3);
    check = 1'b0;
    clocks(3);
    report({name, ", result held"},
           done === 1'b1 && pass === expect_pass && det_en_rose_at < done_rose_at,
           $sformatf("done %b pass %b with no second check", done, pass));
  endtask

  initial begin
    window  = '0;
    outside = 1'b0;

    // hold reset
    clocks(3);
    report("reset", pd === 1'b1 && pre === 1'b1 && det_en === 1'b0 && test_en === 1'b0
           && ready === 1'b0 && pass === 1'b0 && done === 1'b0,
           $sformatf("pd %b pre %b det_en %b test_en %b ready %b pass %b done %b",
                     pd, pre, det_en, test_en, ready, pass, done));
    rst_n = 1'b1;

    // first wake with enable low
    $display("running the first-wake count of %0d clocks", FIRST_WAKE_CYCLES);
    clocks(FIRST_WAKE_CYCLES - 1);
    report("first wake, last clock", pre === 1'b1 && pd === 1'b1 && ready === 1'b0
           && det_en === 1'b0 && test_en === 1'b0 && pass === 1'b0 && done === 1'b0,
           $sformatf("%0d clocks after release, pre %b pd %b ready %b det_en %b",
                     edges, pre, pd, ready, det_en));
    clocks(1);
    report("first wake, end", pre === 1'b0 && pd === 1'b1 && ready === 1'b0
           && near(pre_fell_at, first_wake_end()),
           $sformatf("pre %b pd %b ready %b, pre fell %.1f ns after release",
                     pre, pd, ready, pre_fell_at - release_at));
    clocks(2);

    // wake up
    enable = 1'b1;
    wait_ready(WAKE_CYCLES + 4);
    report("wake count", near(pd_fell_at - enable_rose_at, PERIOD_NS / 2)
           && near(ready_rose_at - pd_fell_at, WAKE_CYCLES * PERIOD_NS),
           $sformatf("pd fell %.1f ns after enable, ready %.1f ns after pd",
                     pd_fell_at - enable_rose_at, ready_rose_at - pd_fell_at));

    // checks against the 14 of 16 threshold
    run_check("check 16 of 16", 16'hffff, 1'b0, 1'b1);
    run_check("check 13 of 16", 16'b0111_1111_0111_1110, 1'b1, 1'b0);
    run_check("check 14 of 16", 16'b0111_1111_1111_1110, 1'b0, 1'b1);

    // request before ready
    enable = 1'b0;
    clocks(3);
    report("power down", pd === 1'b1 && ready === 1'b0 && det_en === 1'b0,
           $sformatf("pd %b ready %b det_en %b", pd, ready, det_en));
    window  = 16'hffff;
    outside = 1'b0;
    enable  = 1'b1;
    check   = 1'b1;
    wait_ready(WAKE_CYCLES + 4);
    wait_done(CHECK_CYCLES + 4);
    report("check waits for ready", det_en_rose_at > ready_rose_at && done === 1'b1 && pass === 1'b1,
           $sformatf("det_en %.1f ns after ready, done %b pass %b",
                     det_en_rose_at - ready_rose_at, done, pass));
    check = 1'b0;
    clocks(2);

    // test mode while enabled
    test_mode = 1'b1;
    clocks(2);
    report("test mode on", det_en === 1'b1 && test_en === 1'b1 && pd === 1'b0,
           $sformatf("det_en %b test_en %b pd %b", det_en, test_en, pd));
    enable = 1'b0;
    clocks(3);
    report("test mode, enable low", det_en === 1'b0 && test_en === 1'b0 && pd === 1'b1
           && pd_rose_at > det_en_fell_at,
           $sformatf("det_en %b test_en %b pd %b, pd rose %.1f ns after det_en fell",
                     det_en, test_en, pd, pd_rose_at - det_en_fell_at));
    clocks(5);
    report("test mode held off in power-down", det_en === 1'b0 && test_en === 1'b0,
           $sformatf("det_en %b test_en %b", det_en, test_en));
    test_mode = 1'b0;
    clocks(2);

    // enable dropped mid-check
    enable = 1'b1;
    wait_ready(WAKE_CYCLES + 4);
    window = 16'hffff;
    check  = 1'b1;
    clocks(SETTLE_CYCLES + 6);
    enable = 1'b0;
    clocks(3);
    report("enable dropped mid-check", pd === 1'b1 && det_en === 1'b0 && ready === 1'b0
           && done === 1'b0 && pd_rose_at > det_en_fell_at,
           $sformatf("pd %b det_en %b ready %b done %b", pd, det_en, ready, done));
    enable = 1'b1;
    wait_ready(WAKE_CYCLES + 4);
    wait_done(CHECK_CYCLES + 4);
    report("held check reruns after wake", done === 1'b1 && pass === 1'b1
           && det_en_rose_at > ready_rose_at,
           $sformatf("done %b pass %b", done, pass));
    check = 1'b0;
    clocks(2);

    // reset in the middle of a check
    check = 1'b1;
    clocks(SETTLE_CYCLES + 4);
    #(PERIOD_NS / 4) rst_n = 1'b0;
    #0.1;
    report("reset mid-check", pd === 1'b1 && pre === 1'b1 && det_en === 1'b0 && test_en === 1'b0
           && ready === 1'b0 && pass === 1'b0 && done === 1'b0,
           $sformatf("pd %b pre %b det_en %b ready %b pass %b done %b",
                     pd, pre, det_en, ready, pass, done));
    clocks(2);
    rst_n = 1'b1;
    $display("running the first-wake count with enable and check held");
    wait_ready(FIRST_WAKE_CYCLES + WAKE_CYCLES + 4);
    report("enable held through first wake",
           ready === 1'b1 && near(pre_fell_at, first_wake_end())
           && near(pd_fell_at - pre_fell_at, PERIOD_NS)
           && near(ready_rose_at - pd_fell_at, WAKE_CYCLES * PERIOD_NS),
           $sformatf("pd fell %.1f ns after pre, ready %.1f ns after pd",
                     pd_fell_at - pre_fell_at, ready_rose_at - pd_fell_at));
    wait_done(CHECK_CYCLES + 4);
    report("check after reset", done === 1'b1 && pass === 1'b1,
           $sformatf("ready %.1f ns after pd fell, done %b pass %b",
                     ready_rose_at - pd_fell_at, done, pass));
    check  = 1'b0;
    enable = 1'b0;
    clocks(3);

    // reset halfway through the first wake
    rst_n = 1'b0;
    clocks(2);
    rst_n = 1'b1;
    $display("running half a first-wake count, then a reset");
    clocks(FIRST_WAKE_CYCLES / 2);
    #(PERIOD_NS / 4) rst_n = 1'b0;
    #0.1;
    report("reset mid first wake", pre === 1'b1 && pd === 1'b1 && ready === 1'b0,
           $sformatf("%0d clocks after release, pre %b pd %b ready %b",
                     FIRST_WAKE_CYCLES / 2, pre, pd, ready));
    clocks(2);
    rst_n = 1'b1;

    // raise enable halfway through the restarted count
    $display("running the restarted first-wake count, enable raised halfway");
    clocks(FIRST_WAKE_CYCLES / 2);
    enable = 1'b1;
    clocks(FIRST_WAKE_CYCLES - FIRST_WAKE_CYCLES / 2 - 1);
    report("restarted first wake, last clock", pre === 1'b1 && pd === 1'b1 && ready === 1'b0,
           $sformatf("%0d clocks after the second release, pre %b pd %b ready %b",
                     edges, pre, pd, ready));
    clocks(1);
    report("restarted first wake, end", pre === 1'b0 && near(pre_fell_at, first_wake_end()),
           $sformatf("pre %b, pre fell %.1f ns after the second release",
                     pre, pre_fell_at - release_at));
    report("enable during first wake, pd held", pd === 1'b1 && ready === 1'b0,
           $sformatf("pd %b ready %b on the clock that ends the count", pd, ready));
    wait_ready(WAKE_CYCLES + 4);
    report("enable during first wake, served",
           ready === 1'b1 && pd === 1'b0 && pre === 1'b0
           && near(pd_fell_at - pre_fell_at, PERIOD_NS)
           && near(ready_rose_at - pd_fell_at, WAKE_CYCLES * PERIOD_NS),
           $sformatf("pd fell %.1f ns after pre, ready %.1f ns after pd",
                     pd_fell_at - pre_fell_at, ready_rose_at - pd_fell_at));
    enable = 1'b0;
    clocks(3);

    report("det_en never high with pd high", overlaps == 0,
           $sformatf("%0d overlaps", overlaps));
    report("pre follows the first-wake count", pre_errors == 0,
           $sformatf("%0d clocks with pre wrong", pre_errors));
    report("pd high and ready low through first wake", first_wake_errors == 0,
           $sformatf("%0d clocks with pd low, ready high or the detector on", first_wake_errors));
    report("no output unknown", unknowns == 0,
           $sformatf("%0d clocks with an unknown output", unknowns));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $stop(0);
    $finish(0);
  end

endmodule
