// saimp controller trace
`timescale 1ns / 1ps

module saimp_ctrl_trace_tb;

  // strobe times as the channel bench drives them, in ns
  real clock_period = 50.0;
  real clock_edge = 25.25;
  real reset_release = 400.25;
  real trim_load_at = 800.25;
  real start_at = 1200.25;
  real stop_at = 200000.0;
  int  code = 16;
  int  wide_mode = 0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       trim_load = 1'b0;
  logic [4:0] trim_in;
  logic       mode;
  wire        sel;
  wire  [4:0] trim;
  wire        fire;
  wire        busy;
  wire        zero;
  wire        wide;

  saimp_ctrl #(.STARTUP_CYCLES(2)) dut (
    .clk(clk), .rst_n(rst_n), .start(start), .trim_load(trim_load), .trim_in(trim_in), .mode(mode),
    .sel(sel), .trim(trim), .fire(fire), .busy(busy), .zero(zero), .wide(wide));

  assign trim_in = code[4:0];
  assign mode = wide_mode[0];

  // clock with its rising edges where the bench's clock crosses half the supply
  initial begin
    void'($value$plusargs("code=%d", code));
    void'($value$plusargs("mode=%d", wide_mode));
    void'($value$plusargs("stop_ns=%f", stop_at));
    #(clock_edge);
    forever begin
      clk = 1'b1;
      #(clock_period / 2.0) clk = 1'b0;
      #(clock_period / 2.0);
    end
  end

  // reset, trim load and start, each strobe two clock periods long
  initial begin
    #(reset_release) rst_n = 1'b1;
    #(trim_load_at - reset_release) trim_load = 1'b1;
    #(2.0 * clock_period) trim_load = 1'b0;
    #(start_at - trim_load_at - 2.0 * clock_period) start = 1'b1;
    #(2.0 * clock_period) start = 1'b0;
    #(stop_at - start_at - 2.0 * clock_period) $finish;
  end

  // one line for every change of the outputs
  always @(sel or trim or fire or busy or zero or wide)
    $display("%0.3f sel=%b trim=%0d fire=%b busy=%b zero=%b wide=%b", $realtime, sel, trim, fire, busy, zero, wide);

endmodule
