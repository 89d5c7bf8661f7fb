// Enable dropped mid-check

task automatic case_enable_drop();
  begin_case("enable dropped mid-check");
  power_on();
  bb_amp = TONE_V;
  wake();

  // drop enable four clocks into the sampling
  check = 1'b1;
  wait_det_en(4);
  clocks(SETTLE_CYCLES + 4);
  report("check under way", det_en === 1'b1 && done === 1'b0, flags());
  enable = 1'b0;
  clocks(3);

  // check that det_en falls first, then pd rises
  report("enable dropped", pd === 1'b1 && det_en === 1'b0 && ready === 1'b0
         && done === 1'b0 && pass === 1'b0
         && near(det_en_fell_at - enable_fell_at, PERIOD_NS / 2)
         && near(pd_rose_at - det_en_fell_at, PERIOD_NS),
         $sformatf("%s, det_en fell %.1f ns after enable, pd %.1f ns after det_en",
                   flags(), det_en_fell_at - enable_fell_at, pd_rose_at - det_en_fell_at));
  report("model off in power-down", usb_amp == 0.0 && lo_amp == 0.0 && vdet == 0.0,
         $sformatf("usb_amp %g lo_amp %g vdet %g", usb_amp, lo_amp, vdet));
  clocks(5);
  report("check held off in power-down", det_en === 1'b0 && done === 1'b0, flags());

  // wake again and run the requeued check
  enable = 1'b1;
  run_check("requeued check", 16'hffff, 1'b1, 1'b1);

  end_case();
endtask
