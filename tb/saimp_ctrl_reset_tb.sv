// saimp controller reset test
`timescale 1ns / 1ps

module saimp_ctrl_reset_tb;

  localparam real CLOCK_PERIOD = 50.0;

  // every input starts unknown
  logic       clk;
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

  // output bits found unknown, each counted once
  logic [9:0] unknown = '0;
  int checks = 0;

  task automatic check(input string where);
    logic [9:0] outputs;
    outputs = {sel, trim, fire, busy, zero, wide};
    checks++;
    for (int bit_index = 0; bit_index < 10; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1 && !unknown[bit_index]) begin
        unknown[bit_index] = 1'b1;
        $display("UNKNOWN %0.3f ns (%s): sel %b trim %b fire %b busy %b zero %b wide %b",
                 $realtime, where, sel, trim, fire, busy, zero, wide);
      end
  endtask

  initial begin
    #20;
    $display("tb: outputs with every input unknown: sel %b trim %b fire %b busy %b zero %b wide %b",
             sel, trim, fire, busy, zero, wide);

    // reset with the clock and every other input still unknown
    rst_n = 1'b0;
    #10;
    check("reset, clock unknown");

    // clock runs, strobes and trim code still unknown
    clk = 1'b0;
    repeat (20) begin
      #(CLOCK_PERIOD / 2) clk = 1'b1;
      #(CLOCK_PERIOD / 2) clk = 1'b0;
      check("reset, clock running");
    end

    // release with the strobes low, the trim code and the mode unknown
    start = 1'b0;
    trim_load = 1'b0;
    #(CLOCK_PERIOD / 4) rst_n = 1'b1;
    #(CLOCK_PERIOD / 4);
    repeat (200) begin
      #(CLOCK_PERIOD / 2) clk = 1'b1;
      #(CLOCK_PERIOD / 2) clk = 1'b0;
      check("after reset");
    end

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
