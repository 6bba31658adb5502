// saimp_afe behavioural model
`timescale 1ns / 1ps

module saimp_afe_model (
  input  logic       step,
  input  real        vin,
  input  real        vcm,
  input  logic       sel,
  input  logic       zero,
  input  logic [4:0] trim,
  output real        out,
  output real        vout,
  output real        vant
);

  localparam int STATES = 9;
  localparam int INPUTS = 5;
  localparam real STEP_SECONDS = 1e-9;
  localparam real TWO_PI = 6.283185307179586;
  localparam real BOARD_CAP = 100e-9;
  localparam real REFERENCE_CAP = 10e-12;

  // states: driver poles, ANT, antenna side of the board capacitor, antenna inductor,
  // subtractor paths from VOUT, ANT and VCM, buffer
  localparam int DRIVER_FIRST = 0;
  localparam int DRIVER_SECOND = 1;
  localparam int ANT = 2;
  localparam int ANTENNA = 3;
  localparam int INDUCTOR = 4;
  localparam int SUB_PATH = 5;
  localparam int BUFFER = 8;

  // inputs: VIN and VCM from their bias, and the three subtractor inputs held at the last reset
  localparam int VIN = 0;
  localparam int VCM = 1;
  localparam int HELD = 2;

  // fitted parameters, by name, then by pass (0 pass A, 1 pass B)
  real fitted [string];
  real driver_gain [2];
  real driver_first_pole [2];
  real driver_second_pole [2];
  real driver_lead [2];
  real rf;
  real cf_fixed;
  real cf_unit;
  real c_feedback_ant;
  real c_feedback_ant_unit;
  real c_pad;
  real c_wire_ant;
  real c_driver_in [2];
  real g_driver_in [2];
  real c_across [2];
  real g_across [2];
  real c_readout_ant [2];
  real g_readout_ant [2];
  real sub_gain [2][3];
  real sub_pole [2][3];
  real sub_lead [2][3];
  real buffer_gain;
  real buffer_pole;
  real vin_bias;
  real vcm_bias;
  real vout_bias;
  real vant_bias;
  real out_bias;
  bit  loaded = 0;

  // load beyond the pad
  int  load_kind = 0;
  real antenna_c0 = 0.0;
  real antenna_l = 0.0;
  real antenna_r = 0.0;

  // mode of the matrices being built
  int  mode_pass;
  bit  mode_reset;
  int  mode_code;

  // trapezoidal step matrices for each mode (sel, zero) at the present code and load
  real step_state [4][STATES][STATES];
  real step_input [4][STATES][INPUTS];
  bit  step_ready [4];
  int  step_code = -1;

  real x [STATES];
  real u_last [INPUTS];
  real held [3];

  function automatic real parameter_value(input string name);
    if (!fitted.exists(name))
      $fatal(1, "saimp_afe_model: parameter %s is missing", name);
    return fitted[name];
  endfunction

  function automatic real corner(input string name);
    return TWO_PI * parameter_value(name);
  endfunction

  task automatic load_parameters(input string path);
    int    fd;
    int    got;
    string line;
    string name;
    string pass_name;
    string path_name;
    real   value;

    // read name value lines
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "saimp_afe_model: can't open %s", path);
    while ($fgets(line, fd) != 0) begin
      got = $sscanf(line, "%s %f", name, value);
      if (got <= 0 || name[0] == "*" || name[0] == "#")
        continue;
      if (got != 2)
        $fatal(1, "saimp_afe_model: %s: unreadable line %s", path, line);
      fitted[name] = value;
    end
    $fclose(fd);

    // bias levels
    vin_bias = parameter_value("vin_bias");
    vcm_bias = parameter_value("vcm_bias");
    vout_bias = parameter_value("vout_bias");
    vant_bias = parameter_value("vant_bias");
    out_bias = parameter_value("out_bias");

    // feedback network and fixed capacitances at ANT
    rf = parameter_value("rf_ohm");
    cf_fixed = parameter_value("cf_fixed_f");
    cf_unit = parameter_value("cf_unit_f");
    c_feedback_ant = parameter_value("c_feedback_ant_f");
    c_feedback_ant_unit = parameter_value("c_feedback_ant_unit_f");
    c_pad = parameter_value("c_pad_f");
    c_wire_ant = parameter_value("c_wire_ant_f");

    // driver and readout by pass
    for (int pass = 0; pass < 2; pass++) begin
      pass_name = pass == 0 ? "a" : "b";
      driver_gain[pass] = parameter_value({"driver_", pass_name, "_gain"});
      driver_first_pole[pass] = corner({"driver_", pass_name, "_pole1_hz"});
      driver_second_pole[pass] = corner({"driver_", pass_name, "_pole2_hz"});
      driver_lead[pass] = driver_second_pole[pass] / corner({"driver_", pass_name, "_zero_hz"});
      c_driver_in[pass] = parameter_value({"c_driver_in_", pass_name, "_f"});
      g_driver_in[pass] = parameter_value({"g_driver_in_", pass_name, "_s"});
      c_across[pass] = parameter_value({"c_across_", pass_name, "_f"});
      g_across[pass] = parameter_value({"g_across_", pass_name, "_s"});
      c_readout_ant[pass] = parameter_value({"c_readout_ant_", pass_name, "_f"});
      g_readout_ant[pass] = parameter_value({"g_readout_ant_", pass_name, "_s"});
      for (int path_index = 0; path_index < 3; path_index++) begin
        path_name = path_index == 0 ? "vout" : path_index == 1 ? "ant" : "vcm";
        sub_gain[pass][path_index] = parameter_value({"sub_", pass_name, "_", path_name, "_gain"});
        sub_pole[pass][path_index] = corner({"sub_", pass_name, "_", path_name, "_pole_hz"});
        sub_lead[pass][path_index] = sub_pole[pass][path_index]
                                     / corner({"sub_", pass_name, "_", path_name, "_zero_hz"});
      end
    end
    buffer_gain = parameter_value("buffer_gain");
    buffer_pole = corner("buffer_pole_hz");

    loaded = 1;
    step_ready = '{default: 0};
  endtask

  task automatic set_load(input int kind, input real c0, input real inductance, input real resistance);
    if (kind < 0 || kind > 2)
      $fatal(1, "saimp_afe_model: load kind %0d is not 0, 1 or 2", kind);
    if (kind == 2 && (c0 <= 0.0 || inductance < 0.0 || (inductance > 0.0 && resistance < 0.0)))
      $fatal(1, "saimp_afe_model: antenna C0 %g, L %g, R %g is not a passive load", c0, inductance, resistance);
    load_kind = kind;
    antenna_c0 = kind == 1 ? REFERENCE_CAP : c0;
    antenna_l = kind == 2 ? inductance : 0.0;
    antenna_r = kind == 2 ? resistance : 0.0;
    step_ready = '{default: 0};
  endtask

  // driver output from its two pole states: (1 + s/wz)/(1 + s/wp2) is split into a direct part and a lag
  function automatic real driver_output(input real first, input real second);
    return driver_lead[mode_pass] * first + (1.0 - driver_lead[mode_pass]) * second;
  endfunction

  // continuous equations of the front end at the present mode, as deviations from the bias
  function automatic void derivative(input real state [STATES], input real drive [INPUTS],
                                     output real rate [STATES]);
    real vout_dev;
    real vout_rate;
    real c_across_all;
    real g_across_all;
    real c_ground;
    real g_ground;
    real pull;
    real c_series;
    real board_share;
    real node [3];
    real change;
    real sub_sum;

    // driver, Vout = A(s) (Vin - Vant)
    rate[DRIVER_FIRST] = driver_first_pole[mode_pass]
                         * (driver_gain[mode_pass] * (drive[VIN] - state[ANT]) - state[DRIVER_FIRST]);
    rate[DRIVER_SECOND] = driver_second_pole[mode_pass] * (state[DRIVER_FIRST] - state[DRIVER_SECOND]);
    vout_dev = driver_output(state[DRIVER_FIRST], state[DRIVER_SECOND]);
    vout_rate = driver_output(rate[DRIVER_FIRST], rate[DRIVER_SECOND]);

    // ANT: Yf and the readout's share across it, capacitance to ground, then the board capacitor
    c_across_all = cf_fixed + mode_code * cf_unit + c_across[mode_pass];
    g_across_all = 1.0 / rf + g_across[mode_pass];
    c_ground = c_pad + c_wire_ant + c_feedback_ant + mode_code * c_feedback_ant_unit
               + c_driver_in[mode_pass] + c_readout_ant[mode_pass];
    g_ground = g_driver_in[mode_pass] + g_readout_ant[mode_pass];
    pull = c_across_all * vout_rate - g_across_all * (state[ANT] - vout_dev) - g_ground * state[ANT];
    if (load_kind == 0) begin
      rate[ANT] = pull / (c_across_all + c_ground);
      rate[ANTENNA] = 0.0;
      rate[INDUCTOR] = 0.0;
    end else begin
      c_series = BOARD_CAP * antenna_c0 / (BOARD_CAP + antenna_c0);
      board_share = BOARD_CAP / (BOARD_CAP + antenna_c0);
      rate[ANT] = (pull - board_share * state[INDUCTOR]) / (c_across_all + c_ground + c_series);
      rate[ANTENNA] = (BOARD_CAP * rate[ANT] - state[INDUCTOR]) / (BOARD_CAP + antenna_c0);
      rate[INDUCTOR] = antenna_l > 0.0 ? (state[ANTENNA] - antenna_r * state[INDUCTOR]) / antenna_l : 0.0;
    end

    // subtractor paths from VOUT, ANT and VCM, each a pole and a zero on its input's change since reset
    node[0] = vout_dev;
    node[1] = state[ANT];
    node[2] = drive[VCM];
    sub_sum = 0.0;
    for (int path = 0; path < 3; path++) begin
      change = mode_reset ? 0.0 : sub_gain[mode_pass][path] * (node[path] - drive[HELD + path]);
      rate[SUB_PATH + path] = mode_reset ? 0.0 : sub_pole[mode_pass][path] * (change - state[SUB_PATH + path]);
      sub_sum += sub_lead[mode_pass][path] * change + (1.0 - sub_lead[mode_pass][path]) * state[SUB_PATH + path];
    end

    // buffer into the ADC
    rate[BUFFER] = buffer_pole * (buffer_gain * sub_sum - state[BUFFER]);
  endfunction

  // build (I - hA/2)^-1 (I + hA/2) and (I - hA/2)^-1 hB/2 for one mode, by Gauss-Jordan elimination
  task automatic build_step(input int mode);
    real system [STATES][STATES];
    real drive_matrix [STATES][INPUTS];
    real left [STATES][STATES];
    real right [STATES][STATES + INPUTS];
    real probe [STATES];
    real drive [INPUTS];
    real rate [STATES];
    real factor;
    real swap;
    int  pivot;

    mode_pass = mode >> 1;
    mode_reset = mode[0];
    mode_code = trim;

    // columns of A and B from unit vectors, because the equations are linear
    for (int column = 0; column < STATES + INPUTS; column++) begin
      probe = '{default: 0.0};
      drive = '{default: 0.0};
      if (column < STATES)
        probe[column] = 1.0;
      else
        drive[column - STATES] = 1.0;
      derivative(probe, drive, rate);
      for (int row = 0; row < STATES; row++)
        if (column < STATES)
          system[row][column] = rate[row];
        else
          drive_matrix[row][column - STATES] = rate[row];
    end

    // both sides of the trapezoidal rule
    for (int row = 0; row < STATES; row++) begin
      for (int column = 0; column < STATES; column++) begin
        left[row][column] = (row == column ? 1.0 : 0.0) - 0.5 * STEP_SECONDS * system[row][column];
        right[row][column] = (row == column ? 1.0 : 0.0) + 0.5 * STEP_SECONDS * system[row][column];
      end
      for (int column = 0; column < INPUTS; column++)
        right[row][STATES + column] = 0.5 * STEP_SECONDS * drive_matrix[row][column];
    end

    // eliminate with partial pivoting, carrying the right side along
    for (int column = 0; column < STATES; column++) begin
      pivot = column;
      for (int row = column + 1; row < STATES; row++)
        if ((left[row][column] < 0 ? -left[row][column] : left[row][column])
            > (left[pivot][column] < 0 ? -left[pivot][column] : left[pivot][column]))
          pivot = row;
      if (left[pivot][column] == 0.0)
        $fatal(1, "saimp_afe_model: singular step matrix in mode %0d", mode);
      for (int index = 0; index < STATES; index++) begin
        swap = left[column][index];
        left[column][index] = left[pivot][index];
        left[pivot][index] = swap;
      end
      for (int index = 0; index < STATES + INPUTS; index++) begin
        swap = right[column][index];
        right[column][index] = right[pivot][index];
        right[pivot][index] = swap;
      end
      factor = left[column][column];
      for (int index = 0; index < STATES; index++)
        left[column][index] /= factor;
      for (int index = 0; index < STATES + INPUTS; index++)
        right[column][index] /= factor;
      for (int row = 0; row < STATES; row++) begin
        if (row == column)
          continue;
        factor = left[row][column];
        for (int index = 0; index < STATES; index++)
          left[row][index] -= factor * left[column][index];
        for (int index = 0; index < STATES + INPUTS; index++)
          right[row][index] -= factor * right[column][index];
      end
    end

    for (int row = 0; row < STATES; row++) begin
      for (int column = 0; column < STATES; column++)
        step_state[mode][row][column] = right[row][column];
      for (int column = 0; column < INPUTS; column++)
        step_input[mode][row][column] = right[row][STATES + column];
    end
    step_ready[mode] = 1;
  endtask

  initial begin
    x = '{default: 0.0};
    u_last = '{default: 0.0};
    held = '{default: 0.0};
    out = 0.0;
    vout = 0.0;
    vant = 0.0;
  end

  // one trapezoidal step of 1 ns
  always @(posedge step) begin
    int  mode;
    real u_now [INPUTS];
    real next [STATES];

    if (!loaded)
      $fatal(1, "saimp_afe_model: stepped before load_parameters");
    if (int'(trim) != step_code) begin
      step_ready = '{default: 0};
      step_code = int'(trim);
    end
    mode = {30'd0, sel, zero};
    if (!step_ready[mode])
      build_step(mode);
    mode_pass = mode >> 1;

    // inputs at the end of the step
    u_now[VIN] = vin - vin_bias;
    u_now[VCM] = vcm - vcm_bias;
    for (int path = 0; path < 3; path++)
      u_now[HELD + path] = held[path];

    for (int row = 0; row < STATES; row++) begin
      next[row] = 0.0;
      for (int column = 0; column < STATES; column++)
        next[row] += step_state[mode][row][column] * x[column];
      for (int column = 0; column < INPUTS; column++)
        next[row] += step_input[mode][row][column] * (u_last[column] + u_now[column]);
    end
    x = next;

    // reset holds the subtractor's paths at zero and stores their inputs
    if (zero) begin
      for (int path = 0; path < 3; path++)
        x[SUB_PATH + path] = 0.0;
      held[0] = driver_output(x[DRIVER_FIRST], x[DRIVER_SECOND]);
      held[1] = x[ANT];
      held[2] = u_now[VCM];
      for (int path = 0; path < 3; path++)
        u_now[HELD + path] = held[path];
    end
    u_last = u_now;

    out <= out_bias + x[BUFFER];
    vout <= vout_bias + driver_output(x[DRIVER_FIRST], x[DRIVER_SECOND]);
    vant <= vant_bias + x[ANT];
  end

endmodule
