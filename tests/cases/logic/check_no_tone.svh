// Check with the baseband off

task automatic case_check_no_tone();
  begin_case("check with the baseband off");
  power_on();
  wake();

  run_check("baseband off", 16'h0000, 1'b0, 1'b0);
  report("baseband off, detector level", check_vdet == 0.0,
         $sformatf("vdet %g V", check_vdet));

  end_case();
endtask
