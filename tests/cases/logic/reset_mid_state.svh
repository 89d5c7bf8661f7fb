// Reset in the middle of each state

task automatic case_reset_mid_state();
  begin_case("reset in the middle of each state");

  // first wake, where the count must restart from zero
  enable = 1'b0;
  check  = 1'b0;
  rst_n  = 1'b0;
  clocks(2);
  rst_n = 1'b1;
  $display("running half a first-wake count");
  clocks(FIRST_WAKE_CYCLES / 2);
  reset_and_check("first wake");
  rst_n = 1'b1;
  $display("running the restarted first-wake count");
  clocks(FIRST_WAKE_CYCLES - 1);
  report("first wake, restarted count", pre === 1'b1, flags());
  clocks(1);
  report("first wake, restarted count ends", pre === 1'b0
         && near(pre_fell_at - release_at, (FIRST_WAKE_CYCLES - 0.5) * PERIOD_NS),
         $sformatf("pre %b, fell %.1f ns after the second release", pre, pre_fell_at - release_at));

  // wake-up count
  power_on();
  bb_amp = TONE_V;
  enable = 1'b1;
  clocks(10);
  report("wake-up count, state reached", pd === 1'b0 && ready === 1'b0, flags());
  reset_and_check("wake-up count");

  // settle
  power_on();
  bb_amp = TONE_V;
  wake();
  check = 1'b1;
  wait_det_en(4);
  clocks(3);
  report("settle, state reached", det_en === 1'b1 && det_en_rose_at > $realtime - SETTLE_CYCLES * PERIOD_NS,
         flags());
  reset_and_check("settle");

  // sample
  power_on();
  bb_amp = TONE_V;
  wake();
  check = 1'b1;
  wait_det_en(4);
  clocks(SETTLE_CYCLES + 4);
  report("sample, state reached", det_en === 1'b1 && done === 1'b0, flags());
  reset_and_check("sample");

  // idle and ready with a passed result
  power_on();
  bb_amp = TONE_V;
  wake();
  run_check("check before the idle reset", 16'hffff, 1'b1, 1'b1);
  report("idle and ready, state reached", ready === 1'b1 && done === 1'b1 && pass === 1'b1
         && det_en === 1'b0, flags());
  reset_and_check("idle and ready");

  // test mode
  power_on();
  bb_amp = TONE_V;
  wake();
  test_mode = 1'b1;
  clocks(2);
  report("test mode, state reached", det_en === 1'b1 && test_en === 1'b1, flags());
  reset_and_check("test mode");
  test_mode = 1'b0;

  end_case();
endtask
