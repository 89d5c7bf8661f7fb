// Test mode

task automatic case_test_mode();
  begin_case("test mode");
  power_on();
  bb_amp = TONE_V;
  wake();

  // enter test mode with the tone on
  test_mode = 1'b1;
  clocks(2);
  report("test mode on", det_en === 1'b1 && test_en === 1'b1 && pd === 1'b0
         && near(det_en_rose_at - test_mode_rose_at, PERIOD_NS / 2)
         && near(test_en_rose_at - test_mode_rose_at, PERIOD_NS / 2),
         $sformatf("%s, test_en %.1f ns after test_mode",
                   flags(), test_en_rose_at - test_mode_rose_at));
  report("atest with the tone", vdet > VTH_V && close(atest, vrefd + vdet),
         $sformatf("atest %.6f V, vrefd %.3f V, vdet %.6f V", atest, vrefd, vdet));

  // switch the baseband off
  bb_amp = 0.0;
  clocks(1);
  report("atest with the baseband off", vdet == 0.0 && close(atest, vrefd),
         $sformatf("atest %.6f V, vdet %g V", atest, vdet));
  bb_amp = TONE_V;

  // leave test mode with enable high
  test_mode = 1'b0;
  clocks(2);
  report("test mode off", det_en === 1'b0 && test_en === 1'b0 && pd === 1'b0
         && ready === 1'b1 && atest == 0.0 && vdet == 0.0,
         $sformatf("%s, atest %g vdet %g", flags(), atest, vdet));

  // enter again, then drop enable
  test_mode = 1'b1;
  clocks(2);
  enable = 1'b0;
  clocks(3);
  report("enable dropped in test mode", det_en === 1'b0 && test_en === 1'b0 && pd === 1'b1
         && near(pd_rose_at - det_en_fell_at, PERIOD_NS) && atest == 0.0,
         $sformatf("%s, pd rose %.1f ns after det_en fell, atest %g",
                   flags(), pd_rose_at - det_en_fell_at, atest));
  clocks(5);
  report("test mode held off in power-down", det_en === 1'b0 && test_en === 1'b0, flags());
  test_mode = 1'b0;

  end_case();
endtask
