// Checks at the pass bound

// The tone is switched per decision so that an exact number of the 16
// samples is high. The tone is off outside the window for the passing
// patterns and on for the failing one, so that a window shifted by a clock
// changes the verdict.
task automatic case_check_bound();
  begin_case("checks at the pass bound");
  power_on();
  wake();

  run_check("14 of 16, first and last low", 16'b0111_1111_1111_1110, 1'b0, 1'b1);
  run_check("14 of 16, two in the middle low", 16'b1111_1001_1111_1111, 1'b0, 1'b1);
  run_check("13 of 16", 16'b0111_1111_0111_1110, 1'b1, 1'b0);

  end_case();
endtask
