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
  logic       held_zero = 1;
  real        centres [$];
  int         record;

  // controller, its start-up wait shortened as in the channel bench, two passes only
  saimp_ctrl #(.STARTUP_CYCLES(2)) ctrl (
    .clk(clk), .rst_n(rst_n), .start(start), .trim_load(trim_load), .trim_in(trim_in), .mode(1'b0),
    .sel(ctrl_sel), .trim(ctrl_trim), .fire(fire), .busy(busy), .zero(ctrl_zero), .wide());

  saimp_afe_model dut (
    .step(step), .vin(vin), .vcm(vcm), .sel(sel), .zero(zero), .trim(trim),
    .out(out), .vout(vout), .vant(vant));

  // select, reset and trim from the controller, or held for a sine read
  assign sel = acquisition ? ctrl_sel : held_sel[0];
  assign trim = acquisition ? ctrl_trim : code[4:0];
  assign trim_in = code[4:0];

  function automatic real pulse(input real t);
    real u;
    u = t / pulse_tau;
    return -pulse_v0 * u * $exp(-(u * u - 1.0) / 2.0);
  endfunction

  function automatic real stimulus(input real t);
    real value;
    value = 0.0;
    if (!acquisition)
      return sine_amplitude * $sin(TWO_PI * sine_freq * t * 1e-9);
    foreach (centres[index])
      if (t > centres[index] - 12.0 * pulse_tau && t < centres[index] + 12.0 * pulse_tau)
        value += pulse(t - centres[index]);
    return value;
  endfunction

  // read the options
  initial begin
    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "saimp_model_tb: +params=FILE is required");
    if (!$value$plusargs("record=%s", record_path))
      $fatal(1, "saimp_model_tb: +record=FILE is required");
    if (!$value$plusargs("mode=%s", mode))
      $fatal(1, "saimp_model_tb: +mode=acquisition or +mode=sine is required");
    if (mode != "acquisition" && mode != "sine")
      $fatal(1, "saimp_model_tb: unknown mode %s", mode);
    acquisition = mode == "acquisition";
    void'($value$plusargs("code=%d", code));
    void'($value$plusargs("sel=%d", held_sel));
    void'($value$plusargs("load=%d", load_kind));
    void'($value$plusargs("c0=%f", c0));
    void'($value$plusargs("inductance=%f", inductance));
    void'($value$plusargs("resistance=%f", resistance));
    void'($value$plusargs("v0=%f", pulse_v0));
    void'($value$plusargs("freq=%f", sine_freq));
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

    dut.load_parameters(params_path);
    dut.set_load(load_kind, c0, inductance, resistance);
    vcm = dut.vcm_bias;
    vin = vcm;
    record = $fopen(record_path, "w");
    if (record == 0)
      $fatal(1, "saimp_model_tb: can't write %s", record_path);
    $fwrite(record, "# time out fire sel zero busy vout ant\n");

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
    logic [3:0] logic_levels;
    #1.0;
    forever begin
      vin = vcm + stimulus($realtime);
      logic_levels = {fire, sel, zero, busy};
      step = 1;
      #0.5;
      $fwrite(record, "%.9e %.9e %0d %0d %0d %0d %.9e %.9e\n", ($realtime - 0.5) * 1e-9, out,
              logic_levels[3], logic_levels[2], logic_levels[1], logic_levels[0], vout, vant);
      step = 0;
      if ($realtime >= stop_time) begin
        $fclose(record);
        $finish;
      end
      #0.5;
    end
  endtask

  // place a pulse after every FIRE edge
  always @(posedge fire)
    centres.push_back($realtime + pulse_delay);

endmodule
