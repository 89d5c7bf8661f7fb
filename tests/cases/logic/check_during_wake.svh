// Check requested during wake-up

task automatic case_check_during_wake();
  int early;

  begin_case("check requested during wake-up");
  power_on();
  bb_amp = TONE_V;

  // request five clocks into the wake count
  enable = 1'b1;
  clocks(5);
  report("wake-up under way", pd === 1'b0 && ready === 1'b0, flags());
  check = 1'b1;

  // watch det_en until ready
  early = 0;
  for (int i = 0; i < WAKE_CYCLES + 4 && ready !== 1'b1; i++) begin
    @(negedge clk);
    if (det_en !== 1'b0)
      early++;
  end
  report("request held until ready", ready === 1'b1 && early == 0 && done === 1'b0,
         $sformatf("ready %b, det_en high on %0d clocks before ready", ready, early));

  run_check("request during wake-up", 16'hffff, 1'b1, 1'b1);

  end_case();
endtask
