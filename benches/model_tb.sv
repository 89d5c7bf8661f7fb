// Melora model levels

`timescale 1ns / 1ps

module model_tb;

  real  bb_amp, vth, usb_amp, lo_amp, vdet, atest;
  logic pd, pre, det_en, test_en, clk, dec;

  melora_model dut (.*);

  initial begin
    int count;
    real level;
    string name;

    bb_amp  = 0.0;
    vth     = 0.0;
    pd      = 1'b1;
    pre     = 1'b0;
    det_en  = 1'b0;
    test_en = 1'b0;
    clk     = 1'b0;
    if (!$value$plusargs("levels=%d", count))
      $fatal(1, "model_tb: no +levels=N");

    // release and wait far beyond the wake-up
    #10 pd = 1'b0;
    #2000;

    // print the upper sideband at each level
    for (int index = 0; index < count; index++) begin
      name = $sformatf("level%0d=%%f", index);
      if (!$value$plusargs(name, level))
        $fatal(1, "model_tb: no +level%0d", index);
      bb_amp = level;
      #1 $display("level %.9g usb_amp %.9g", level, usb_amp);
    end
    $finish;
  end

endmodule
