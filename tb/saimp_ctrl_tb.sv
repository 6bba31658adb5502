// saimp controller testbench
`timescale 1ns / 1ps

module saimp_ctrl_tb;

  // controller timing in clock cycles
  localparam real CLOCK_PERIOD   = 50.0;
  localparam int  STARTUP_CYCLES = 300000;
  localparam int  SYNC_CYCLES    = 2;
  localparam int  WAIT_CYCLES    = 400;
  localparam int  RECORD_CYCLES  = 400;
  localparam int  GUARD_CYCLES   = 20;
  localparam int  ZERO_CYCLES    = 40;
  localparam int  PASS_CYCLES    = WAIT_CYCLES + RECORD_CYCLES + GUARD_CYCLES;
  localparam int  PENDING        = -2;
  localparam int  MAX_REPORTS    = 40;

  // gate level: a strobe this close to an edge may be taken on that edge or the next
`ifdef GATE_LEVEL
  localparam real NEAR_EDGE = 10.0;
`else
  localparam real NEAR_EDGE = 0.0;
`endif

  // stimulus of the measurement
  localparam real VCM        = 0.9;
  localparam real PULSE_V0   = 50e-3;
  localparam real PULSE_TAU  = 20.0;
  localparam real PULSE_LAG  = 300.0;
  localparam real SETTLE_NS  = 40000.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start;
  logic       trim_load;
  logic [4:0] trim_in;
  logic       mode;
  wire        sel;
  wire  [4:0] trim;
  wire        fire;
  wire        busy;
  wire        zero;
  wire        wide;

  saimp_ctrl dut (
    .clk(clk), .rst_n(rst_n), .start(start), .trim_load(trim_load), .trim_in(trim_in), .mode(mode),
    .sel(sel), .trim(trim), .fire(fire), .busy(busy), .zero(zero), .wide(wide)
  );

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // clock edges counted from 1, edge n at n * 50 ns - 25 ns
  int edge_count = 0;

  always @(posedge clk) edge_count <= edge_count + 1;

  function automatic real edge_time(input int index);
    return index * CLOCK_PERIOD - CLOCK_PERIOD / 2;
  endfunction

  // failures and checks
  int failures = 0;
  int checks = 0;
  string test_name = "power-on";

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= MAX_REPORTS)
        $display("FAIL %0.3f ns (%s): %s", $realtime, test_name, what);
    end
  endtask

  // expected outputs, checked after every clock edge
  bit   watching = 0;
  int   acquisition_edge = -1;
  bit   acquisition_wide = 0;
  int   busy_until = 0;
  int   trim_edge = 0;
  logic [4:0] trim_old = 5'd16;
  logic [4:0] trim_new = 5'd16;
  int   cycle;
  int   phase;
  logic want_sel, want_zero, want_fire, want_busy, want_wide;
  logic [4:0] want_trim;

  // FIREs of the running acquisition, cycles from its first edge, with WIDE at each
  int   fire_cycles[$];
  logic fire_wide[$];

  always @(negedge clk) begin
    if (watching && acquisition_edge != PENDING && trim_edge != PENDING) begin
      want_sel  = 1'b1;
      want_zero = 1'b1;
      want_fire = 1'b0;
      want_wide = 1'b0;
      want_busy = edge_count < busy_until;
      cycle = edge_count - acquisition_edge;
      if (acquisition_edge >= 0 && cycle >= 0 && cycle < 2 * PASS_CYCLES) begin
        phase     = cycle % PASS_CYCLES;
        want_sel  = cycle >= PASS_CYCLES;
        want_zero = phase < ZERO_CYCLES;
        want_fire = phase == WAIT_CYCLES;
        want_wide = acquisition_wide;
        want_busy = 1'b1;
      end
      want_trim = edge_count >= trim_edge ? trim_new : trim_old;
      if ({sel, zero, fire, busy, wide, trim}
          === {want_sel, want_zero, want_fire, want_busy, want_wide, want_trim})
        checks++;
      else
        check(1'b0, $sformatf("edge %0d: sel %b zero %b fire %b busy %b wide %b trim %0d, expected %b %b %b %b %b %0d",
                              edge_count, sel, zero, fire, busy, wide, trim, want_sel, want_zero, want_fire,
                              want_busy, want_wide, want_trim));
      if (acquisition_edge >= 0 && fire === 1'b1) begin
        fire_cycles.push_back(edge_count - acquisition_edge);
        fire_wide.push_back(wide);
      end
    end
  end

  // outputs in reset: PASS high, reset trim code, ZERO closed, BUSY through the start-up wait, WIDE low
  task automatic check_reset_values(input string where);
    check({sel, trim, zero, fire, busy, wide} === {1'b1, 5'd16, 1'b1, 1'b0, 1'b1, 1'b0},
          $sformatf("%s: sel %b trim %0d zero %b fire %b busy %b wide %b", where, sel, trim, zero, fire, busy,
                    wide));
  endtask

  // FIREs of the last acquisition at the designed cycles, WIDE at each as MODE was at START
  task automatic check_fires(input bit wide_mode);
    check(fire_cycles.size() == 2, $sformatf("%0d FIREs, expected 2", fire_cycles.size()));
    foreach (fire_cycles[index]) begin
      check(fire_cycles[index] == WAIT_CYCLES + index * PASS_CYCLES,
            $sformatf("FIRE %0d at cycle %0d, expected %0d", index + 1, fire_cycles[index],
                      WAIT_CYCLES + index * PASS_CYCLES));
      check(fire_wide[index] === wide_mode, $sformatf("WIDE %b at FIRE %0d", fire_wide[index], index + 1));
    end
  endtask

  // wait until an absolute time
  task automatic to_time(input real when);
    if (when < $realtime)
      $fatal(1, "to_time %0.3f ns is in the past", when);
    #(when - $realtime);
  endtask

  task automatic wait_edges(input int count);
    repeat (count) @(negedge clk);
  endtask

  // first edge that samples a strobe changed at a time
  function automatic int sampling_edge(input real when);
    int index;
    index = int'($floor((when + CLOCK_PERIOD / 2) / CLOCK_PERIOD)) + 1;
    if (edge_time(index - 1) >= when)
      index--;
    return index;
  endfunction

  function automatic bit near_edge(input real when);
    real after;
    after = edge_time(sampling_edge(when)) - when;
    return after < NEAR_EDGE || CLOCK_PERIOD - after < NEAR_EDGE;
  endfunction

  // Near an edge at gate level the strobe can be taken one edge early or late, so the
  // output's edge is awaited and must fall within one edge of the designed one.
  task automatic settle_edge(input int designed, input bit is_start, output int seen);
    seen = -1;
    while (edge_count < designed - 2)
      @(negedge clk);
    for (int index = 0; index < 3 && seen < 0; index++) begin
      @(negedge clk);
      if (is_start ? sel === 1'b0 : trim === trim_new)
        seen = edge_count;
    end
    check(seen >= 0, $sformatf("%s took effect outside edges %0d to %0d", is_start ? "START" : "TRIM_LOAD",
                               designed - 1, designed + 1));
    if (seen < 0)
      seen = designed;
    else if (seen != designed)
      $display("tb: %s near an edge took effect on edge %0d, designed %0d", is_start ? "START" : "TRIM_LOAD",
               seen, designed);
  endtask

  // START rising at a given time, held for a number of cycles, then the acquisition checked
  task automatic acquire(input real when, input int held_cycles);
    acquire_band(when, held_cycles, 1'b0);
  endtask

  // the same with MODE set before START, the wide pulse's acquisition when it is high
  task automatic acquire_band(input real when, input int held_cycles, input bit wide_mode);
    int designed;
    int seen;
    bit loose;
    designed = sampling_edge(when) + SYNC_CYCLES;
    loose = near_edge(when);
    mode = wide_mode;
    to_time(when);
    start = 1'b1;
    acquisition_wide = wide_mode;
    fire_cycles.delete();
    fire_wide.delete();
    acquisition_edge = loose ? PENDING : designed;
    if (loose) begin
      settle_edge(designed, 1'b1, seen);
      acquisition_edge = seen;
    end
    fork
      begin
        wait_edges(held_cycles);
        start = 1'b0;
      end
      begin
        wait (edge_count >= acquisition_edge + 2 * PASS_CYCLES + 4);
        @(negedge clk);
      end
    join
    check_fires(wide_mode);
  endtask

  // TRIM_LOAD rising at a given time with a code, TRIM_IN held for four cycles
  task automatic load_trim(input real when, input logic [4:0] code, input bit takes);
    int designed;
    int seen;
    bit loose;
    designed = sampling_edge(when) + SYNC_CYCLES;
    loose = near_edge(when) && takes;
    trim_in = code;
    to_time(when);
    trim_load = 1'b1;
    if (takes) begin
      trim_old = trim_new;
      trim_new = code;
      trim_edge = loose ? PENDING : designed;
      if (loose) begin
        settle_edge(designed, 1'b0, seen);
        trim_edge = seen;
      end
    end
    wait_edges(SYNC_CYCLES + 2);
    trim_load = 1'b0;
    wait_edges(2);
    trim_in = ~code;
    wait_edges(4);
  endtask

  // RST_N released mid-cycle, then the start-up wait checked
  task automatic release_reset();
    real when;
    when = edge_time(edge_count + 2) - 20.0;
    to_time(when);
    rst_n = 1'b1;
    // synchroniser releases on the second edge, then BUSY holds for the start-up wait
    busy_until = sampling_edge(when) + 1 + STARTUP_CYCLES;
    acquisition_edge = -1;
    trim_old = 5'd16;
    trim_new = 5'd16;
    trim_edge = 0;
    watching = 1;
  endtask

  // measurement through the front-end model
`ifndef NO_MODEL
  real  vin = VCM;
  real  out;
  real  vout;
  real  vant;
  logic step = 1'b0;
  bit   model_on = 0;
  bit   recording = 0;
  real  pulse_centre = -1e9;
  int   record_file;
  int   fire_file;
  string load_name;

  saimp_afe_model afe (
    .step(step), .vin(vin), .vcm(VCM), .sel(sel), .zero(zero), .trim(trim),
    .out(out), .vout(vout), .vant(vant)
  );

  always begin
    wait (model_on);
    #0.5 step = 1'b1;
    #0.5 step = 1'b0;
  end

  // Gaussian-derivative pulse of the pulse generator, which FIRE triggers
  function automatic real pulse(input real at);
    real u;
    u = (at - pulse_centre) / PULSE_TAU;
    if (u < -40.0 || u > 40.0)
      return 0.0;
    return -PULSE_V0 * u * $exp(-(u * u - 1.0) / 2.0);
  endfunction

  always @(negedge step) begin
    vin = VCM + pulse($realtime + 0.5);
    if (recording)
      $fwrite(record_file, "%.9e %.9e\n", $realtime * 1e-9, out);
  end

  always @(posedge fire) begin
    if (model_on) begin
      pulse_centre = $realtime + PULSE_LAG;
      if (recording)
        $fwrite(fire_file, "%s %.9e\n", load_name, $realtime * 1e-9);
    end
  end

  task automatic measure(input string folder, input string name, input int kind, input real c0,
                         input real inductance, input real resistance);
    test_name = {"measurement ", name};
    load_name = name;
    afe.set_load(kind, c0, inductance, resistance);
    model_on = 1;
    #(SETTLE_NS);
    record_file = $fopen({folder, "/", name, ".txt"}, "w");
    if (record_file == 0)
      $fatal(1, "can't write %s/%s.txt", folder, name);
    recording = 1;
    acquire(edge_time(edge_count + 4) - 15.0, 3);
    recording = 0;
    $fclose(record_file);
  endtask
`endif

  // test sequence
  string folder;
  string params;
  int    code;
  real   c0;
  real   inductance;
  real   resistance;
  real   when;
  real   phases[8] = '{-0.002, 0.002, -1.0, 1.0, -12.5, 12.5, -25.0, 24.0};

  initial begin
    rst_n = 1'b1;
    start = 1'b0;
    mode = 1'b0;
    trim_load = 1'b0;
    trim_in = 5'd0;
    if (!$value$plusargs("out=%s", folder))
      folder = ".";
    if (!$value$plusargs("code=%d", code))
      code = 16;

    // power-on reset
    #1 rst_n = 1'b0;
    #9;
    check_reset_values("in reset");
    wait_edges(3);
    check_reset_values("in reset, clock running");

    // start-up wait, with strobes inside it ignored
    test_name = "start-up wait";
    release_reset();
    $display("tb: start-up wait of %0d cycles", STARTUP_CYCLES);
    wait_edges(1000);
    load_trim(edge_time(edge_count + 3) - 20.0, 5'd7, 1'b0);
    acquire_ignored(edge_time(edge_count + 3) - 30.0);
    wait (edge_count == busy_until - 60);
    @(negedge clk);
    start = 1'b1;
    wait (edge_count == busy_until + 100);
    @(negedge clk);
    start = 1'b0;
    wait_edges(2 * PASS_CYCLES);

    // trim load while idle
    test_name = "trim load";
    $display("tb: trim load and acquisition");
    load_trim(edge_time(edge_count + 3) - 20.0, 5'd5, 1'b1);

    // acquisition with strobes while busy
    test_name = "acquisition";
    fork
      acquire(edge_time(edge_count + 3) - 10.0, 3);
      begin
        wait_edges(SYNC_CYCLES + WAIT_CYCLES + 100);
        acquire_ignored(edge_time(edge_count + 2) - 35.0);
        load_trim(edge_time(edge_count + 2) - 5.0, 5'd9, 1'b0);
        wait_edges(PASS_CYCLES - 50);
        acquire_ignored(edge_time(edge_count + 2) - 45.0);
        load_trim(edge_time(edge_count + 2) - 0.5, 5'd11, 1'b0);
      end
    join
    wait_edges(200);

    // strobes at several phases of the clock
    foreach (phases[index]) begin
      test_name = $sformatf("START at %0.3f ns from an edge", phases[index]);
      $display("tb: START and TRIM_LOAD at %0.3f ns from an edge", phases[index]);
      acquire(edge_time(edge_count + 4) + phases[index], 3);
      test_name = $sformatf("TRIM_LOAD at %0.3f ns from an edge", phases[index]);
      load_trim(edge_time(edge_count + 4) + phases[index], 5'(index * 3 + 1), 1'b1);
      wait_edges(10);
    end

    // START held across a whole acquisition
    test_name = "START held";
    $display("tb: START held across an acquisition");
    acquire(edge_time(edge_count + 3) - 30.0, 2 * PASS_CYCLES + 400);
    wait_edges(2 * PASS_CYCLES);

    // reset in the middle of a pass, while FIRE is high
    test_name = "reset in a pass";
    $display("tb: reset in the middle of a pass");
    when = edge_time(edge_count + 3) - 30.0;
    to_time(when);
    start = 1'b1;
    acquisition_edge = sampling_edge(when) + SYNC_CYCLES;
    wait_edges(3);
    start = 1'b0;
    wait (fire === 1'b1);
    #5;
    watching = 0;
    rst_n = 1'b0;
    #10;
    check_reset_values("10 ns after RST_N fell with FIRE high");
    repeat (3) begin
      @(negedge clk);
      check_reset_values("in reset");
    end
    release_reset();
    $display("tb: start-up wait of %0d cycles", STARTUP_CYCLES);
    wait (edge_count == busy_until + 10);
    @(negedge clk);

    // wide acquisition, one near an edge
    test_name = "wide";
    $display("tb: acquisition with MODE high");
    acquire_band(edge_time(edge_count + 3) - 20.0, 3, 1'b1);
    wait_edges(100);
    test_name = "wide, START at 1.000 ns from an edge";
    acquire_band(edge_time(edge_count + 4) + 1.0, 3, 1'b1);
    wait_edges(10);

    // two-band acquisition as the host runs it, the wide START soon after BUSY falls
    test_name = "two-band, narrow START";
    $display("tb: two-band acquisition, a narrow START then a wide one");
    acquire_band(edge_time(edge_count + 3) - 20.0, 3, 1'b0);
    test_name = "two-band, wide START";
    acquire_band(edge_time(edge_count + 2) - 35.0, 3, 1'b1);
    wait_edges(50);

    // START raised in the last cycles of an acquisition and held past BUSY's fall
    test_name = "START raised before BUSY falls";
    $display("tb: START raised before BUSY falls and held past it");
    fork
      acquire_band(edge_time(edge_count + 3) - 20.0, 3, 1'b0);
      begin
        wait (sel === 1'b0);
        wait_edges(2 * PASS_CYCLES - 8);
        mode = 1'b1;
        start = 1'b1;
        wait_edges(40);
        start = 1'b0;
      end
    join
    wait_edges(50);

    // MODE changed while busy, taken at the next START only
    test_name = "MODE raised while busy";
    $display("tb: MODE changed while busy");
    fork
      acquire_band(edge_time(edge_count + 3) - 25.0, 3, 1'b0);
      begin
        wait_edges(SYNC_CYCLES + WAIT_CYCLES + 10);
        mode = 1'b1;
      end
    join
    wait_edges(50);
    test_name = "MODE lowered while busy, START ignored";
    fork
      acquire_band(edge_time(edge_count + 3) - 25.0, 3, 1'b1);
      begin
        wait_edges(SYNC_CYCLES + 100);
        mode = 1'b0;
        wait_edges(PASS_CYCLES);
        acquire_ignored(edge_time(edge_count + 2) - 15.0);
      end
    join
    wait_edges(50);

    // MODE needs to be held only until the clock that samples START
    test_name = "MODE lowered one cycle after START";
    when = edge_time(edge_count + 3) - 20.0;
    fork
      acquire_band(when, 3, 1'b1);
      begin
        to_time(when + CLOCK_PERIOD);
        mode = 1'b0;
      end
    join
    wait_edges(50);

    // START held across a whole wide acquisition
    test_name = "START held, wide";
    $display("tb: START held across a wide acquisition");
    acquire_band(edge_time(edge_count + 3) - 30.0, 2 * PASS_CYCLES + 400, 1'b1);
    wait_edges(2 * PASS_CYCLES);

    // reset in the middle of a wide pass, with SEL low and WIDE high
    test_name = "reset in a wide pass";
    $display("tb: reset in the middle of a wide pass");
    when = edge_time(edge_count + 3) - 30.0;
    mode = 1'b1;
    to_time(when);
    start = 1'b1;
    acquisition_wide = 1;
    acquisition_edge = sampling_edge(when) + SYNC_CYCLES;
    wait_edges(3);
    start = 1'b0;
    wait (edge_count == acquisition_edge + WAIT_CYCLES + 100);
    @(negedge clk);
    check(sel === 1'b0 && wide === 1'b1, $sformatf("before the reset: sel %b wide %b", sel, wide));
    #5;
    watching = 0;
    rst_n = 1'b0;
    #10;
    check_reset_values("10 ns after RST_N fell in a wide pass");
    repeat (3) begin
      @(negedge clk);
      check_reset_values("in reset");
    end
    mode = 1'b0;
    acquisition_wide = 0;
    release_reset();
    $display("tb: start-up wait of %0d cycles", STARTUP_CYCLES);
    wait (edge_count == busy_until + 10);
    @(negedge clk);
    test_name = "wide after reset";
    acquire_band(edge_time(edge_count + 3) - 20.0, 3, 1'b1);
    wait_edges(10);
    mode = 1'b0;

`ifndef NO_MODEL
    // measurement through the model, open pads then the antenna
    if (!$value$plusargs("params=%s", params))
      $fatal(1, "no +params=FILE");
    if (!$value$plusargs("c0=%e", c0) || !$value$plusargs("inductance=%e", inductance)
        || !$value$plusargs("resistance=%e", resistance))
      $fatal(1, "no +c0, +inductance and +resistance of the antenna");
    afe.load_parameters(params);
    test_name = "measurement";
    $display("tb: measurement at code %0d with the model (%s)", code, params);
    load_trim(edge_time(edge_count + 3) - 20.0, 5'(code), 1'b1);
    fire_file = $fopen({folder, "/fires.txt"}, "w");
    if (fire_file == 0)
      $fatal(1, "can't write %s/fires.txt", folder);
    measure(folder, "open", 0, 0.0, 0.0, 0.0);
    measure(folder, "antenna", 2, c0, inductance, resistance);
    $fclose(fire_file);
`endif

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // a START pulse that must start nothing
  task automatic acquire_ignored(input real when);
    to_time(when);
    start = 1'b1;
    wait_edges(3);
    start = 1'b0;
  endtask

endmodule
