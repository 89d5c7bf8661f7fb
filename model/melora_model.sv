// Melora real-number model

`timescale 1ns / 1ps

module melora_model (
  input  real  bb_amp,
  input  logic pd,
  input  logic pre,
  input  logic det_en,
  input  logic test_en,
  input  logic clk,
  input  real  vth,
  output real  usb_amp,
  output real  lo_amp,
  output real  vdet,
  output real  atest,
  output logic dec
);

  // wake envelope step and comparator latch delay
  localparam real STEP_NS      = 0.5;
  localparam real DEC_DELAY_NS = 0.3;

  // 1 dB below the final gain, as a fraction of the final amplitude
  localparam real ONE_DB = 0.891250938;

  // parameters of the corner, from the characterisation
  real gain_db, op1db_dbm, smoothness, wake_ns, lo_leak_v, det_gain, vrefd_v;

  real gain;       // output amplitude over source amplitude, small signal
  real a_sat;      // saturated output amplitude of the compression law
  real tau_ns;     // wake-up time constant
  real released;   // time of the last power-down release
  real envelope;
  logic running;

  // read the parameter file named by +melora_params=
  function automatic void read_params();
    string path, line;
    logic [8*32-1:0] name;
    real value;
    int file;
    bit [6:0] found;

    if (!$value$plusargs("melora_params=%s", path))
      $fatal(1, "melora_model: no +melora_params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "melora_model: cannot open %s", path);
    found = '0;
    while ($fgets(line, file) != 0) begin
      if (line.substr(0, 0) == "#" || $sscanf(line, "%s %f", name, value) != 2)
        continue;
      case (name)
        "gain_db":    begin gain_db    = value; found[0] = 1'b1; end
        "op1db_dbm":  begin op1db_dbm  = value; found[1] = 1'b1; end
        "smoothness": begin smoothness = value; found[2] = 1'b1; end
        "wake_ns":    begin wake_ns    = value; found[3] = 1'b1; end
        "lo_leak_v":  begin lo_leak_v  = value; found[4] = 1'b1; end
        "det_gain":   begin det_gain   = value; found[5] = 1'b1; end
        "vrefd_v":    begin vrefd_v    = value; found[6] = 1'b1; end
        default: ;
      endcase
    end
    $fclose(file);
    if (found != '1)
      $fatal(1, "melora_model: %s lacks parameters (found %b)", path, found);
  endfunction

  // upper sideband against the source amplitude, Rapp law
  function automatic real compress(real source);
    real linear;
    linear = gain * source;
    return linear / ((1.0 + (linear / a_sat) ** (2.0 * smoothness)) ** (1.0 / (2.0 * smoothness)));
  endfunction

  initial begin
    real a_1db, x_1db;

    read_params();
    gain = 10.0 ** (gain_db / 20.0) / 2.0;

    // saturation amplitude from the output 1 dB point into 100 ohm
    a_1db  = $sqrt(2.0 * 100.0 * 1e-3 * 10.0 ** (op1db_dbm / 10.0));
    x_1db  = (10.0 ** (smoothness / 10.0) - 1.0) ** (1.0 / (2.0 * smoothness));
    a_sat  = a_1db / (x_1db * ONE_DB);
    tau_ns = wake_ns / $ln(1.0 / (1.0 - ONE_DB));
  end

  // mixer runs once released; pre holds it off during the first wake
  assign running = pd === 1'b0 && pre === 1'b0;

  // wake envelope from the release
  initial begin
    envelope = 0.0;
    forever begin
      @(posedge running);
      released = $realtime;
      envelope = 0.0;
      while (running && envelope < 1.0 - 1e-6) begin
        #(STEP_NS);
        envelope = 1.0 - $exp(-($realtime - released) / tau_ns);
      end
      if (running)
        envelope = 1.0;
    end
  end

  // outputs
  always @* begin
    usb_amp = running ? envelope * compress(bb_amp) : 0.0;
    lo_amp  = running ? lo_leak_v : 0.0;
    vdet    = det_en === 1'b1 ? det_gain * usb_amp * usb_amp : 0.0;
    atest   = test_en === 1'b1 ? vrefd_v + vdet : 0.0;
  end

  // comparator, decided on each rising clock while enabled
  initial dec = 1'b0;
  always @(posedge clk)
    dec <= #(DEC_DELAY_NS) det_en === 1'b1 && vdet > vth;

endmodule
