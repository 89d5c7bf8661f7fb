// Melora model records

`timescale 1ns / 1ps

module model_records_tb;

  localparam real LOAD_OHM  = 100.0;
  localparam real SOURCE_OHM = 100.0;
  localparam int  BURSTS    = 200;
  localparam real ON_NS     = 1000.0;
  localparam real OFF_NS    = 4000.0;
  localparam real ONE_DB    = 0.891250938;  // 1 dB below, as an amplitude ratio

  real  bb_amp, vth, usb_amp, lo_amp, vdet, atest;
  logic pd, pre, det_en, test_en, clk, dec;

  melora_model dut (.*);

  // source amplitude for an available power into the 100 ohm input
  function automatic real source_for_dbm(real dbm);
    return $sqrt(8.0 * SOURCE_OHM * 1e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  function automatic real output_dbm(real amplitude);
    return 10.0 * $log10(amplitude * amplitude / 2.0 / LOAD_OHM / 1e-3);
  endfunction

  initial begin
    real input_dbm, wake_ns, start, steady_amp;

    bb_amp  = 0.0;
    vth     = 6e-3;
    pd      = 1'b1;
    pre     = 1'b0;
    det_en  = 1'b0;
    test_en = 1'b0;
    clk     = 1'b0;

    // sweep the input level with the mixer awake
    #10 pd = 1'b0;
    #2000;
    $display("sweep: input_dbm output_dbm gain_db lo_dbm");
    for (int step = 0; step <= 100; step++) begin
      input_dbm = -45.0 + 0.5 * step;
      bb_amp = source_for_dbm(input_dbm);
      #1 $display("sweep %.2f %.4f %.4f %.4f", input_dbm, output_dbm(usb_amp),
                  output_dbm(usb_amp) - input_dbm, output_dbm(lo_amp));
    end

    // steady output at -20 dBm with the mixer long awake: the reference of each burst's wake-up
    bb_amp = source_for_dbm(-20.0);
    #1 steady_amp = usb_amp;

    // bursts of the duty-cycled transmitter: on for ON_NS, off for OFF_NS
    pd = 1'b1;
    #(OFF_NS);
    $display("burst: index wake_ns final_dbm");
    for (int burst = 0; burst < BURSTS; burst++) begin
      pd = 1'b0;
      start = $realtime;
      while (usb_amp < steady_amp * ONE_DB && $realtime - start < ON_NS) #0.5;
      wake_ns = $realtime - start;
      #(ON_NS - wake_ns);
      $display("burst %0d %.2f %.4f", burst, wake_ns, output_dbm(usb_amp));
      pd = 1'b1;
      #(OFF_NS);
    end
    $finish;
  end

endmodule
