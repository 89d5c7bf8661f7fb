// First-wake count

task automatic case_first_wake();
  int pre_high;
  int wrong;

  begin_case("first-wake count");

  // reset, then hold enable, the request and the tone through the count
  enable    = 1'b0;
  check     = 1'b0;
  test_mode = 1'b0;
  bb_amp    = 0.0;
  rst_n     = 1'b0;
  clocks(2);
  enable = 1'b1;
  check  = 1'b1;
  bb_amp = TONE_V;
  rst_n  = 1'b1;
  $display("running the first-wake count of %0d clocks with enable held high", FIRST_WAKE_CYCLES);

  // sample every falling edge from the release to a clock past the count
  pre_high = 0;
  wrong    = 0;
  for (int k = 0; k <= FIRST_WAKE_CYCLES + 1; k++) begin
    if (k > 0)
      @(negedge clk);
    if (pre === 1'b1)
      pre_high++;
    if (k < FIRST_WAKE_CYCLES
        && !(pd === 1'b1 && ready === 1'b0 && det_en === 1'b0 && test_en === 1'b0
             && pass === 1'b0 && done === 1'b0 && dec === 1'b0
             && usb_amp == 0.0 && lo_amp == 0.0 && vdet == 0.0 && atest == 0.0))
      wrong++;
  end

  // check the count and what it held off
  report("first wake, length", pre_high == FIRST_WAKE_CYCLES && pre === 1'b0
         && near(pre_fell_at - release_at, (FIRST_WAKE_CYCLES - 0.5) * PERIOD_NS),
         $sformatf("pre high over %0d clocks, fell %.1f ns after release",
                   pre_high, pre_fell_at - release_at));
  report("first wake, enable ignored", wrong == 0,
         $sformatf("%0d clocks with pd low, ready, det_en, test_en, a result or dec high, or a model output not zero",
                   wrong));

  // serve the pending enable, then the held request
  wait_ready(WAKE_CYCLES + 4);
  report("first wake, pending enable served", ready === 1'b1
         && near(pd_fell_at - pre_fell_at, PERIOD_NS)
         && near(ready_rose_at - pd_fell_at, WAKE_CYCLES * PERIOD_NS),
         $sformatf("pd fell %.1f ns after pre, ready %.1f ns after pd",
                   pd_fell_at - pre_fell_at, ready_rose_at - pd_fell_at));
  run_check("request held through the first wake", 16'hffff, 1'b1, 1'b1);

  end_case();
endtask
