// saimp model testbench
`timescale 1ns / 1ps

module saimp_model_tb;

  localparam real TWO_PI = 6.283185307179586;

  // bench timing in ns, as the transistor channel has it
  real clock_period = 50.0;
  real clock_delay = 25.0;
  real edge_time = 0.5;
  real reset_release = 400.0;
  real trim_load_at = 800.0;
  real start_at = 1200.0;
  real pulse_delay = 300.0;
  real pulse_tau = 20.0;
  real pulse_v0 = 50e-3;
  real wide_tau = 200.0;
  real wide_delay = 1000.0;
  real wide_v0 = 50e-3;
  real sine_freq = 1e6;
  real sine_amplitude = 50e-3;
  real zero_release = 2000.0;
  real stop_time = 0.0;

  // run options
  string params_path;
  string record_path;
  string mode;
  int    code = 16;
  int    held_sel = 0;
  int    load_kind = 0;
  real   c0 = 10e-12;
  real   inductance = 0.0;
  real   resistance = 0.0;
  real   tones [$];

  logic       clk = 0;
  logic       rst_n = 0;
  logic       start = 0;
  logic       trim_load = 0;
  logic [4:0] trim_in;
  logic       ctrl_sel;
  logic [4:0] ctrl_trim;
  logic       fire;
  logic       busy;
  logic       ctrl_zero;
  logic       ctrl_mode;
  logic       ctrl_wide;

  logic       step = 0;
  logic       sel;
  logic       zero;
  logic [4:0] trim;
  real        vin;
  real        vcm;
  real        out;
  real        vout;
  real        vant;

  bit         acquisition;
  bit         wide_mode;
  logic       held_zero = 1;
  real        centres [$];
  real        taus [$];
  real        amplitudes [$];
  real        starts [$];
  real        stops [$];
  int         record;

  // controller, its start-up wait shortened as in the channel bench
  saimp_ctrl #(.STARTUP_CYCLES(2)) ctrl (
    .clk(clk), .rst_n(rst_n), .start(start), .trim_load(trim_load), .trim_in(trim_in), .mode(ctrl_mode),
    .sel(ctrl_sel), .trim(ctrl_trim), .fire(fire), .busy(busy), .zero(ctrl_zero), .wide(ctrl_wide));

  saimp_afe_model dut (
    .step(step), .vin(vin), .vcm(vcm), .sel(sel), .zero(zero), .trim(trim),
    .out(out), .vout(vout), .vant(vant));

  // select, reset and trim from the controller, or held for a tone read
  assign sel = acquisition ? ctrl_sel : held_sel[0];
  assign zero = acquisition ? ctrl_zero : held_zero;
  assign trim = acquisition ? ctrl_trim : code[4:0];
  assign trim_in = code[4:0];
  assign ctrl_mode = wide_mode;

  function automatic real pulse(input real t, input real tau, input real v0);
    real u;
    u = t / tau;
    return -v0 * u * $exp(-(u * u - 1.0) / 2.0);
  endfunction

  function automatic real stimulus(input real t);
    real value;
    value = 0.0;
    if (!acquisition) begin
      foreach (tones[index])
        value += sine_amplitude * $sin(TWO_PI * tones[index] * t * 1e-9);
      return value;
    end
    foreach (centres[index])
      if (t > starts[index] && t < stops[index])
        value += pulse(t - centres[index], taus[index], amplitudes[index]);
    return value;
  endfunction

  // read the options
  initial begin
    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "saimp_model_tb: +params=FILE is required");
    if (!$value$plusargs("record=%s", record_path))
      $fatal(1, "saimp_model_tb: +record=FILE is required");
    if (!$value$plusargs("mode=%s", mode))
      $fatal(1, "saimp_model_tb: +mode=acquisition, wide, sine or tones is required");
    if (mode != "acquisition" && mode != "wide" && mode != "sine" && mode != "tones")
      $fatal(1, "saimp_model_tb: unknown mode %s", mode);
    acquisition = mode == "acquisition" || mode == "wide";
    wide_mode = mode == "wide";
    void'($value$plusargs("code=%d", code));
    void'($value$plusargs("sel=%d", held_sel));
    void'($value$plusargs("load=%d", load_kind));
    void'($value$plusargs("c0=%f", c0));
    void'($value$plusargs("inductance=%f", inductance));
    void'($value$plusargs("resistance=%f", resistance));
    void'($value$plusargs("v0=%f", pulse_v0));
    void'($value$plusargs("freq=%f", sine_freq));
    void'($value$plusargs("wide_v0=%f", wide_v0));
    void'($value$plusargs("wide_tau_ns=%f", wide_tau));
    void'($value$plusargs("wide_delay_ns=%f", wide_delay));
    void'($value$plusargs("amplitude=%f", sine_amplitude));
    void'($value$plusargs("clock_period_ns=%f", clock_period));
    void'($value$plusargs("clock_delay_ns=%f", clock_delay));
    void'($value$plusargs("reset_ns=%f", reset_release));
    void'($value$plusargs("trim_load_ns=%f", trim_load_at));
    void'($value$plusargs("start_ns=%f", start_at));
    void'($value$plusargs("pulse_delay_ns=%f", pulse_delay));
    void'($value$plusargs("tau_ns=%f", pulse_tau));
    void'($value$plusargs("zero_release_ns=%f", zero_release));
    if (!$value$plusargs("stop_ns=%f", stop_time) || stop_time <= 0.0)
      $fatal(1, "saimp_model_tb: +stop_ns=TIME is required");
    if (code < 0 || code > 31 || held_sel < 0 || held_sel > 1)
      $fatal(1, "saimp_model_tb: code %0d or sel %0d out of range", code, held_sel);

    // one tone for a sine read, or +tone0= and up for the tones read together
    if (mode == "sine")
      tones.push_back(sine_freq);
    for (int index = 0; index < 8 && mode == "tones"; index++)
      if ($value$plusargs($sformatf("tone%0d=%%f", index), sine_freq))
        tones.push_back(sine_freq);
    if (!acquisition && tones.size() == 0)
      $fatal(1, "saimp_model_tb: +mode=tones needs +tone0=FREQ");

    dut.load_parameters(params_path);
    dut.set_load(load_kind, c0, inductance, resistance);
    vcm = dut.vcm_bias;
    vin = vcm;
    record = $fopen(record_path, "w");
    if (record == 0)
      $fatal(1, "saimp_model_tb: can't write %s", record_path);
    $fwrite(record, "# time out fire sel zero busy vout ant wide\n");

    fork
      run_clock();
      run_strobes();
      run_steps();
      #(zero_release + edge_time / 2.0) held_zero = 0;
    join_none
  end

  // clock, its rising edges at mid-edge as in the transistor bench
  task automatic run_clock();
    #(clock_delay + edge_time / 2.0);
    forever begin
      clk = 1;
      #(clock_period / 2.0) clk = 0;
      #(clock_period / 2.0);
    end
  endtask

  // reset and strobes, each one for two clock periods
  task automatic run_strobes();
    #(reset_release + edge_time / 2.0) rst_n = 1;
    #(trim_load_at - reset_release) trim_load = 1;
    #(2.0 * clock_period) trim_load = 0;
    #(start_at - trim_load_at - 2.0 * clock_period) start = 1;
    #(2.0 * clock_period) start = 0;
  endtask

  // step the model on every whole nanosecond, then record
  // logic levels are recorded as the model saw them at its step
  task automatic run_steps();
    logic [4:0] logic_levels;
    #1.0;
    forever begin
      vin = vcm + stimulus($realtime);
      logic_levels = {fire, sel, zero, busy, ctrl_wide};
      step = 1;
      #0.5;
      $fwrite(record, "%.9e %.9e %0d %0d %0d %0d %.9e %.9e %0d\n", ($realtime - 0.5) * 1e-9, out,
              logic_levels[4], logic_levels[3], logic_levels[2], logic_levels[1], vout, vant, logic_levels[0]);
      step = 0;
      if ($realtime >= stop_time) begin
        $fclose(record);
        $finish;
      end
      #0.5;
    end
  endtask

  // place a pulse after every FIRE edge, the wide one while WIDE is high
  // The wide pulse starts at FIRE, five of its tau before its centre, as a triggered generator must.
  always @(posedge fire) begin
    if (ctrl_wide) begin
      centres.push_back($realtime + wide_delay);
      taus.push_back(wide_tau);
      amplitudes.push_back(wide_v0);
      starts.push_back($realtime);
      stops.push_back($realtime + 2.0 * wide_delay);
    end else begin
      centres.push_back($realtime + pulse_delay);
      taus.push_back(pulse_tau);
      amplitudes.push_back(pulse_v0);
      starts.push_back($realtime + pulse_delay - 12.0 * pulse_tau);
      stops.push_back($realtime + pulse_delay + 12.0 * pulse_tau);
    end
  end

endmodule
