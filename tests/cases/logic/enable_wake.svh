// Enable and wake

task automatic case_enable_wake();
  real early, at_ready, settled;

  begin_case("enable and wake");
  power_on();

  // apply the tone while powered down
  bb_amp = TONE_V;
  clocks(1);
  report("powered down", pd === 1'b1 && pre === 1'b0 && ready === 1'b0
         && usb_amp == 0.0 && lo_amp == 0.0,
         $sformatf("%s, usb_amp %g lo_amp %g", flags(), usb_amp, lo_amp));

  // enable, then sample usb_amp half a clock after pd falls and at ready
  enable = 1'b1;
  clocks(1);
  early = usb_amp;
  wait_ready(WAKE_CYCLES + 4);
  at_ready = usb_amp;
  clocks(40);
  settled = usb_amp;
  clocks(10);

  // check the wake count and the envelope
  report("wake count", ready === 1'b1 && pd === 1'b0
         && near(pd_fell_at - enable_rose_at, PERIOD_NS / 2)
         && near(ready_rose_at - pd_fell_at, WAKE_CYCLES * PERIOD_NS),
         $sformatf("pd fell %.1f ns after enable, ready %.1f ns after pd",
                   pd_fell_at - enable_rose_at, ready_rose_at - pd_fell_at));
  report("usb_amp wakes up", settled > 0.0 && early > 0.0 && early < settled,
         $sformatf("usb_amp %g V half a clock after pd fell, %g V settled", early, settled));
  report("usb_amp within 1 dB at ready", at_ready >= ONE_DB * settled && at_ready <= settled,
         $sformatf("usb_amp %g V at ready, %.3f of settled", at_ready, at_ready / settled));
  report("usb_amp settled on the tone", usb_amp == settled && vdet == 0.0,
         $sformatf("usb_amp %g V 10 clocks later, vdet %g V with det_en %b",
                   usb_amp, vdet, det_en));

  end_case();
endtask
