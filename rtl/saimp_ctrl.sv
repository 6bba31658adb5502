// saimp controller
`timescale 1ns / 1ps

module saimp_ctrl #(
  parameter int unsigned WAIT_CYCLES    = 400,     // 20 us at 20 MHz
  parameter int unsigned RECORD_CYCLES  = 400,     // 20 us at 20 MHz
  parameter int unsigned GUARD_CYCLES   = 20,      // 1 us at 20 MHz
  parameter int unsigned ZERO_CYCLES    = 40,      // 2 us at 20 MHz
  parameter int unsigned STARTUP_CYCLES = 300000,  // 15 ms at 20 MHz
  parameter logic [4:0]  TRIM_RESET     = 5'd16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       trim_load,
  input  logic [4:0] trim_in,
  input  logic       mode,
  output logic       sel,
  output logic [4:0] trim,
  output logic       fire,
  output logic       busy,
  output logic       zero,
  output logic       wide
);

  typedef enum logic [1:0] {IDLE, SETTLE, RECORD, GUARD} state_t;

  localparam int unsigned COUNT_BITS   = $clog2(WAIT_CYCLES + RECORD_CYCLES + GUARD_CYCLES + 1);
  localparam int unsigned STARTUP_BITS = $clog2(STARTUP_CYCLES + 2);

  state_t                state;
  logic                  pass_b;
  logic [COUNT_BITS-1:0] count;

  // reset synchroniser: asserts at once, releases on the clock
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // input synchronisers and rising-edge detects
  // Each strobe passes two flops before any other flop sees it, so an edge near the clock
  // reaches the sequencer and the trim register on one cycle. A held level starts nothing more.
  logic [2:0] start_sync;
  logic [2:0] load_sync;
  logic [1:0] mode_sync;
  logic       start_rise;
  logic       load_rise;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      start_sync <= '0;
      load_sync  <= '0;
      mode_sync  <= '0;
    end else begin
      start_sync <= {start_sync[1:0], start};
      load_sync  <= {load_sync[1:0], trim_load};
      mode_sync  <= {mode_sync[0], mode};
    end
  end

  assign start_rise = start_sync[1] && !start_sync[2];
  assign load_rise  = load_sync[1] && !load_sync[2];

  // trim register, loaded only while idle
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      trim <= TRIM_RESET;
    else if (load_rise && !busy)
      trim <= trim_in;
  end

  // start-up wait after reset
  // BUSY stays high until the 100 nF board capacitor has charged to VCM through Rf, because
  // an acquisition before then ends normally with a meaningless result.
  logic [STARTUP_BITS-1:0] startup_count;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      startup_count <= STARTUP_BITS'(STARTUP_CYCLES);
    else if (startup_count != '0)
      startup_count <= startup_count - 1'b1;
  end

  // sequencer, two passes
  // ZERO holds the subtractor's inputs at their bias whenever no record is running, because
  // its pseudo-resistors alone take minutes to restore them after power-up. WIDE carries the
  // mode taken on the start's edge and holds it to the end, so a change while busy waits for
  // the next start.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state  <= IDLE;
      pass_b <= 1'b0;
      count  <= '0;
      sel    <= 1'b1;
      fire   <= 1'b0;
      busy   <= STARTUP_CYCLES != 0;
      zero   <= 1'b1;
      wide   <= 1'b0;
    end else begin
      fire <= 1'b0;
      case (state)
        IDLE: begin
          if (busy) begin
            if (startup_count == STARTUP_BITS'(1))
              busy <= 1'b0;
          end else if (start_rise) begin
            state  <= SETTLE;
            pass_b <= 1'b0;
            count  <= '0;
            sel    <= 1'b0;
            busy   <= 1'b1;
            zero   <= 1'b1;
            wide   <= mode_sync[1];
          end
        end

        SETTLE: begin
          count <= count + 1'b1;
          if (count == COUNT_BITS'(ZERO_CYCLES - 1))
            zero <= 1'b0;
          if (count == COUNT_BITS'(WAIT_CYCLES - 1)) begin
            state <= RECORD;
            count <= '0;
            fire  <= 1'b1;
          end
        end

        RECORD: begin
          count <= count + 1'b1;
          if (count == COUNT_BITS'(RECORD_CYCLES - 1)) begin
            state <= GUARD;
            count <= '0;
          end
        end

        // hold SEL and ZERO past the ADC's last sample, because their edges glitch OUT
        GUARD: begin
          count <= count + 1'b1;
          if (count == COUNT_BITS'(GUARD_CYCLES - 1)) begin
            count <= '0;
            if (pass_b) begin
              state <= IDLE;
              busy  <= 1'b0;
              zero  <= 1'b1;
              wide  <= 1'b0;
            end else begin
              state  <= SETTLE;
              pass_b <= 1'b1;
              sel    <= 1'b1;
              zero   <= 1'b1;
            end
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
