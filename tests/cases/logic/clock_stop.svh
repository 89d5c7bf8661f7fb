// Clock stopped and restarted

// Stop the clock low for STOP_NS, check that nothing moves, then restart it
// on its old phase. The restart waits 1 ns past the last skipped edge so that
// it does not race the clock process.
task automatic stop_clock(input string name);
  logic [7:0] held;
  int         moved;

  held     = {pd, pre, det_en, test_en, ready, pass, done, dec};
  clock_on = 1'b0;
  moved    = 0;
  repeat (10) begin
    #(STOP_NS / 10);
    if ({pd, pre, det_en, test_en, ready, pass, done, dec} !== held || clk !== 1'b0)
      moved++;
  end
  #1 clock_on = 1'b1;
  report({name, ", outputs held"}, moved == 0,
         $sformatf("%0d of 10 looks with a changed output over %.0f ns", moved, STOP_NS));
  @(negedge clk);
endtask

task automatic case_clock_stop();
  begin_case("clock stopped and restarted");
  power_on();
  bb_amp = TONE_V;

  // stop during the wake-up count
  enable = 1'b1;
  clocks(10);
  report("wake-up count, state reached", pd === 1'b0 && ready === 1'b0, flags());
  stop_clock("wake-up count");
  wait_ready(WAKE_CYCLES + 4);
  report("wake-up count resumes", ready === 1'b1
         && near(ready_rose_at - pd_fell_at, WAKE_CYCLES * PERIOD_NS + STOP_NS),
         $sformatf("ready %.1f ns after pd fell, %.0f ns of it stopped",
                   ready_rose_at - pd_fell_at, STOP_NS));

  // stop during the sampling
  check = 1'b1;
  wait_det_en(4);
  clocks(SETTLE_CYCLES + 6);
  report("sample, state reached", det_en === 1'b1 && done === 1'b0, flags());
  stop_clock("sample");
  wait_done(CHECK_CYCLES + 4);
  report("check resumes", done === 1'b1 && pass === 1'b1 && det_en === 1'b0
         && near(done_rose_at - det_en_rose_at, CHECK_CYCLES * PERIOD_NS + STOP_NS),
         $sformatf("%s, done %.1f ns after det_en, %.0f ns of it stopped",
                   flags(), done_rose_at - det_en_rose_at, STOP_NS));
  check = 1'b0;
  clocks(2);

  end_case();
endtask
