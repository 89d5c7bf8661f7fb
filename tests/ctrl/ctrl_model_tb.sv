// Controller and mixer model bench

`timescale 1ns / 1ps

module ctrl_model_tb;

  localparam real PERIOD_NS         = 10.0;
  localparam int  FIRST_WAKE_CYCLES = 100_000;
  localparam int  WAKE_CYCLES       = 20;
  localparam int  SETTLE_CYCLES     = 8;
  localparam int  SAMPLE_CYCLES     = 16;
  localparam int  CHECK_CYCLES      = SETTLE_CYCLES + SAMPLE_CYCLES;
  localparam real TONE_V            = 0.1;
  localparam real VTH_V             = 0.006;
  localparam real ONE_DB            = 10.0 ** (-1.0 / 20.0);
  localparam real STOP_NS           = 100 * PERIOD_NS;
  localparam real TIMEOUT_NS        = 40e6;

  logic clk       = 1'b0;
  logic clock_on  = 1'b1;
  logic rst_n     = 1'b0;
  logic enable    = 1'b0;
  logic check     = 1'b0;
  logic test_mode = 1'b0;
  logic dec;
  logic pd, pre, det_en, test_en, ready, pass, done;

  real bb_amp = 0.0;
  real vth    = VTH_V;
  real usb_amp, lo_amp, vdet, atest;
  real vrefd;
  real check_vdet;

  `include "report.svh"

  melora_ctrl #(.FIRST_WAKE_CYCLES(FIRST_WAKE_CYCLES)) ctrl (.*);

  melora_model model (.*);

  // The clock holds its level while clock_on is low. The case that stops it
  // clears clock_on just after a falling edge, so it stops low.
  always #(PERIOD_NS / 2)
    if (clock_on)
      clk = ~clk;

  // record edge times
  realtime enable_rose_at, enable_fell_at, check_rose_at, test_mode_rose_at;
  realtime pd_fell_at, pd_rose_at, pre_fell_at, ready_rose_at;
  realtime det_en_rose_at, det_en_fell_at, test_en_rose_at, done_rose_at;
  realtime release_at;

  always @(posedge enable) enable_rose_at = $realtime;
  always @(negedge enable) enable_fell_at = $realtime;
  always @(posedge check) check_rose_at = $realtime;
  always @(posedge test_mode) test_mode_rose_at = $realtime;
  always @(negedge pd) pd_fell_at = $realtime;
  always @(posedge pd) pd_rose_at = $realtime;
  always @(negedge pre) pre_fell_at = $realtime;
  always @(posedge ready) ready_rose_at = $realtime;
  always @(posedge det_en) det_en_rose_at = $realtime;
  always @(negedge det_en) det_en_fell_at = $realtime;
  always @(posedge test_en) test_en_rose_at = $realtime;
  always @(posedge done) done_rose_at = $realtime;
  always @(posedge rst_n) release_at = $realtime;

  // watch every case
  string case_name;
  int    case_clocks;
  int    case_unknowns;
  int    case_overlaps;

  // Copy the outputs into one vector first, because Icarus returns 1 from
  // $isunknown on a concatenation even when every bit is known.
  logic [7:0] outputs;

  always @(negedge clk) begin
    outputs = {pd, pre, det_en, test_en, ready, pass, done, dec};
    case_clocks++;
    if ($isunknown(outputs))
      case_unknowns++;
  end

  // Count only an overlap that lasts 1 ps. The asynchronous reset sets pd
  // and clears det_en at the same instant, which is no overlap.
  always @(pd or det_en)
    if (pd === 1'b1 && det_en === 1'b1) begin
      #0.001;
      if (pd === 1'b1 && det_en === 1'b1)
        case_overlaps++;
    end

  // stop a hung run without the figure lines
  initial begin
    #(TIMEOUT_NS);
    $fatal(1, "run did not finish within %0.0f ms", TIMEOUT_NS / 1e6);
  end

  // read vrefd_v from the model's parameter file
  function automatic real read_vrefd();
    string           path, line;
    logic [8*32-1:0] name;
    real             value;
    int              file;

    if (!$value$plusargs("melora_params=%s", path))
      $fatal(1, "no +melora_params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);
    while ($fgets(line, file))
      if ($sscanf(line, "%s %f", name, value) == 2 && name == "vrefd_v") begin
        $fclose(file);
        return value;
      end
    $fatal(1, "%s lacks vrefd_v", path);
  endfunction

  `include "waits.svh"

  task automatic wait_det_en(input int limit);
    for (int i = 0; i < limit && det_en !== 1'b1; i++)
      @(negedge clk);
  endtask

  function automatic bit near(input realtime value, input realtime target);
    return value > target - 0.01 && value < target + 0.01;
  endfunction

  function automatic bit close(input real value, input real target);
    return value > target - 1e-9 && value < target + 1e-9;
  endfunction

  function automatic bit at_reset();
    return pd === 1'b1 && pre === 1'b1 && det_en === 1'b0 && test_en === 1'b0
           && ready === 1'b0 && pass === 1'b0 && done === 1'b0;
  endfunction

  function automatic string flags();
    return $sformatf("pd %b pre %b det_en %b test_en %b ready %b pass %b done %b",
                     pd, pre, det_en, test_en, ready, pass, done);
  endfunction

  task automatic begin_case(input string title);
    $display("case: %s", title);
    case_name     = title;
    case_clocks   = 0;
    case_unknowns = 0;
    case_overlaps = 0;
  endtask

  // The X/Z watch makes one check per case: every controller output and dec
  // at every falling clock edge of the case.
  task automatic end_case();
    report({case_name, ", outputs known"}, case_unknowns == 0,
           $sformatf("%0d of %0d clocks with an unknown output or dec",
                     case_unknowns, case_clocks));
    report({case_name, ", detector off in power-down"}, case_overlaps == 0,
           $sformatf("%0d overlaps of det_en and pd", case_overlaps));
  endtask

  // Reset with the inputs low, then run the first-wake count with enable low
  task automatic power_on();
    enable    = 1'b0;
    check     = 1'b0;
    test_mode = 1'b0;
    bb_amp    = 0.0;
    rst_n     = 1'b0;
    clocks(2);
    rst_n = 1'b1;
    clocks(FIRST_WAKE_CYCLES);
  endtask

  task automatic wake();
    enable = 1'b1;
    wait_ready(WAKE_CYCLES + 4);
  endtask

  // Run one check, with the tone on for the sampled decisions that pattern
  // sets and on or off elsewhere as outside says. Decision k is the one the
  // model makes on the k-th rising edge after det_en rose; the controller
  // samples decisions SETTLE_CYCLES to CHECK_CYCLES - 1.
  task automatic run_check(input string name, input logic [15:0] pattern,
                           input bit outside, input bit expect_pass);
    realtime start_at;
    int      highs;

    bb_amp = outside ? TONE_V : 0.0;
    check  = 1'b1;
    @(negedge clk);
    report({name, ", result cleared"}, done === 1'b0 && pass === 1'b0,
           $sformatf("done %b pass %b one clock after the request", done, pass));

    // wait for det_en
    wait_det_en(WAKE_CYCLES + 8);
    if (det_en !== 1'b1) begin
      report({name, ", start"}, 1'b0, $sformatf("det_en still low, %s", flags()));
      check = 1'b0;
      return;
    end

    // drive the tone for each decision and count the sampled ones
    highs = 0;
    for (int k = 1; k <= CHECK_CYCLES; k++) begin
      if (k >= SETTLE_CYCLES && k < CHECK_CYCLES)
        bb_amp = pattern[k - SETTLE_CYCLES] ? TONE_V : 0.0;
      else
        bb_amp = outside ? TONE_V : 0.0;
      @(posedge clk);
      if (k > SETTLE_CYCLES)
        highs += dec;
      if (k == SETTLE_CYCLES + SAMPLE_CYCLES / 2)
        check_vdet = vdet;
      @(negedge clk);
    end
    bb_amp = outside ? TONE_V : 0.0;

    // check the flags and timing
    start_at = check_rose_at + PERIOD_NS / 2;
    if (ready_rose_at + PERIOD_NS > start_at)
      start_at = ready_rose_at + PERIOD_NS;
    report({name, ", decisions"}, highs == $countones(pattern),
           $sformatf("%0d of 16 sampled decisions high, %0d set", highs, $countones(pattern)));
    report({name, ", timing"},
           near(det_en_rose_at, start_at)
           && near(done_rose_at - det_en_rose_at, CHECK_CYCLES * PERIOD_NS)
           && near(det_en_fell_at, done_rose_at),
           $sformatf("det_en %.1f ns after its due edge, done %.1f ns after det_en",
                     det_en_rose_at - start_at, done_rose_at - det_en_rose_at));
    report({name, ", flags"}, done === 1'b1 && pass === expect_pass && det_en === 1'b0,
           $sformatf("done %b pass %b det_en %b, pass expected %b",
                     done, pass, det_en, expect_pass));

    // hold the request past done, then drop it
    clocks(3);
    check = 1'b0;
    clocks(3);
    report({name, ", result held"},
           done === 1'b1 && pass === expect_pass && det_en === 1'b0
           && det_en_rose_at < done_rose_at,
           $sformatf("done %b pass %b det_en %b after the request fell", done, pass, det_en));
  endtask

  // Assert reset between clock edges, then hold it with the inputs as they are
  task automatic reset_and_check(input string name);
    #(PERIOD_NS / 4) rst_n = 1'b0;
    #0.1;
    report({name, ", reset"}, at_reset(), flags());
    clocks(3);
    report({name, ", reset held"},
           at_reset() && dec === 1'b0 && usb_amp == 0.0 && lo_amp == 0.0
           && vdet == 0.0 && atest == 0.0,
           $sformatf("%s dec %b, usb_amp %g lo_amp %g vdet %g atest %g",
                     flags(), dec, usb_amp, lo_amp, vdet, atest));
  endtask

  // include the cases
  `include "first_wake.svh"
  `include "enable_wake.svh"
  `include "check_pass.svh"
  `include "check_no_tone.svh"
  `include "check_bound.svh"
  `include "check_during_wake.svh"
  `include "enable_drop.svh"
  `include "test_mode.svh"
  `include "reset_mid_state.svh"
  `include "clock_stop.svh"

  initial begin
    vrefd = read_vrefd();

    case_first_wake();
    case_enable_wake();
    case_check_pass();
    case_check_no_tone();
    case_check_bound();
    case_check_during_wake();
    case_enable_drop();
    case_test_mode();
    case_reset_mid_state();
    case_clock_stop();

    $display("checks = %0d", passed + failed);
    $display("failures = %0d", failed);
    $finish(0);
  end

endmodule
