// Passing check

task automatic case_check_pass();
  begin_case("passing check");
  power_on();
  bb_amp = TONE_V;
  wake();

  run_check("tone on", 16'hffff, 1'b1, 1'b1);
  report("tone on, detector level", check_vdet > VTH_V,
         $sformatf("vdet %.4f V against vth %.4f V", check_vdet, VTH_V));

  end_case();
endtask
