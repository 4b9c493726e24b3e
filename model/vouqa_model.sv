`timescale 1ns / 1fs

// Real-number model of the Vouqa modulator for chip simulation.
// The loop filter is a set of node equations in differential voltages, integrated by fourth-order
// Runge-Kutta on a free-running grid of 20 points a clock period, and the latch, the retiming flop
// and the return-to-zero DACs follow the clock as in the circuit. Every circuit value is read from a
// parameter file written by the block runs (+vouqa_params=FILE); without one it runs on the design
// values below. Voltages are differential, and resistors and capacitors are one side of a pair.
module vouqa_model (
  input  logic clk,
  input  real  vin,
  output logic bitstream
);

  localparam real PERIOD = 15.625;
  localparam int STEPS = 20;
  localparam real DT = PERIOD / STEPS;
  localparam int MAX_POINTS = 256;

  // input T-network, first integrator, resonator
  real r_in = 5e3, c_in = 10.3e-12, r_fb = 5e3, r_g = 389e3, c_1 = 31e-12;
  real c_s1 = 1e-12, c_x1 = 0.5e-12, gm_1 = 2.5e-3, g_o1 = 1e-6, x1_swing = 0.5;

  // low-pass
  real r_lp = 5e3, c_lp = 18e-12;

  // compensating integrator and its dummy legs
  real r_fbc = 15e3, c_c = 10.3e-12, r_leak = 8.75e3, r_dummy_in = 22.5e3;
  real r_dummy_out = 20e3, c_dummy_out = 4.5e-12;
  real c_s2 = 0.33e-12, c_z = 0.2e-12, gm_2 = 0.83e-3, g_o2 = 0.33e-6, z_swing = 0.5;

  // gm-C second integrator and zero DAC
  real gm_a = 0.5e-3, gm_b = 0.5e-3, gmc_rest_current = 0.0;
  real c_g = 3.1e-12, g_g = 0.0, zdac_step = -0.175, x2_swing = 0.6;

  // latch, DAC, input-referred noise
  real latch_offset = 0.0, latch_hysteresis = 0.0;
  real dac_one = 0.8, dac_zero = -0.8;
  real loop_delay = 0.0, dac_spread = 0.0;
  real noise_density = 0.0;
  int unsigned noise_seed = 1;

  // large-signal curves: delivered current against differential input
  localparam int OTA1 = 0, OTA2 = 1, PAIR_A = 2, PAIR_B = 3;
  real curve_x[4 * MAX_POINTS], curve_i[4 * MAX_POINTS];
  int curve_n[4] = '{0, 0, 0, 0};

  // loop state
  real v_noise = 0;
  logic q = 1'b0;
  logic started = 1'b0;

  // quantizer timing: x2 at each grid point, and the instant of the next decision in grid steps
  localparam int HISTORY = 64;
  real x2_history[HISTORY];
  longint grid = 0;
  real decision_at = 0.0;
  logic deciding = 1'b0, clk_before = 1'b0, low_before = 1'b0;
  real pulse_gain = 1.0;

  // node peaks, for the swing report
  real x1_peak = 0, y_peak = 0, z_peak = 0, x2_peak = 0;

  // parameter file
  function automatic void set_value(string name, real value);
    if (name == "r_in") r_in = value;
    else if (name == "c_in") c_in = value;
    else if (name == "r_fb") r_fb = value;
    else if (name == "r_g") r_g = value;
    else if (name == "c_1") c_1 = value;
    else if (name == "c_s1") c_s1 = value;
    else if (name == "c_x1") c_x1 = value;
    else if (name == "gm_1") gm_1 = value;
    else if (name == "g_o1") g_o1 = value;
    else if (name == "x1_swing") x1_swing = value;
    else if (name == "r_lp") r_lp = value;
    else if (name == "c_lp") c_lp = value;
    else if (name == "r_fbc") r_fbc = value;
    else if (name == "c_c") c_c = value;
    else if (name == "r_leak") r_leak = value;
    else if (name == "r_dummy_in") r_dummy_in = value;
    else if (name == "r_dummy_out") r_dummy_out = value;
    else if (name == "c_dummy_out") c_dummy_out = value;
    else if (name == "c_s2") c_s2 = value;
    else if (name == "c_z") c_z = value;
    else if (name == "gm_2") gm_2 = value;
    else if (name == "g_o2") g_o2 = value;
    else if (name == "z_swing") z_swing = value;
    else if (name == "gm_a") gm_a = value;
    else if (name == "gm_b") gm_b = value;
    else if (name == "gmc_rest_current") gmc_rest_current = value;
    else if (name == "c_g") c_g = value;
    else if (name == "g_g") g_g = value;
    else if (name == "zdac_step") zdac_step = value;
    else if (name == "x2_swing") x2_swing = value;
    else if (name == "latch_offset") latch_offset = value;
    else if (name == "latch_hysteresis") latch_hysteresis = value;
    else if (name == "dac_one") dac_one = value;
    else if (name == "dac_zero") dac_zero = value;
    else if (name == "loop_delay") loop_delay = value;
    else if (name == "dac_spread") dac_spread = value;
    else if (name == "noise_density") noise_density = value;
    else if (name == "noise_seed") noise_seed = $rtoi(value);
    else if (name == "x1_cm" || name == "y_cm" || name == "z_cm" || name == "x2_cm") begin
      // operating levels are for the reader; the model works in differential voltages
    end
    else $fatal(1, "vouqa_model: unknown parameter %s", name);
  endfunction

  function automatic void add_point(string name, real x, real current);
    int curve;
    if (name == "ota1_curve") curve = OTA1;
    else if (name == "ota2_curve") curve = OTA2;
    else if (name == "gma_curve") curve = PAIR_A;
    else if (name == "gmb_curve") curve = PAIR_B;
    else $fatal(1, "vouqa_model: unknown curve %s", name);
    if (curve_n[curve] == MAX_POINTS) $fatal(1, "vouqa_model: %s has too many points", name);
    if (curve_n[curve] > 0 && x <= curve_x[curve * MAX_POINTS + curve_n[curve] - 1])
      $fatal(1, "vouqa_model: %s is not in ascending order", name);
    curve_x[curve * MAX_POINTS + curve_n[curve]] = x;
    curve_i[curve * MAX_POINTS + curve_n[curve]] = current;
    curve_n[curve]++;
  endfunction

  task automatic load(string file);
    int fd, count, lines;
    string line, name;
    real a, b;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "vouqa_model: cannot open %s", file);
    lines = 0;
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      if (line.len() > 1) begin
        // simulators differ in what a short line returns for the third field, so read twice
        count = $sscanf(line, "%s %f", name, a);
        if (count != 2) $fatal(1, "vouqa_model: cannot read line '%s' of %s", line, file);
        if ($sscanf(line, "%s %f %f", name, a, b) == 3) add_point(name, a, b);
        else set_value(name, a);
        lines++;
      end
    end
    $fclose(fd);
    if (lines == 0) $fatal(1, "vouqa_model: %s holds no parameters", file);
    for (int curve = 0; curve < 4; curve++)
      if (curve_n[curve] > 1) check_grid(curve);
  endtask

  // curve lookup, linear between points and held beyond the ends; a missing curve is linear.
  // The block runs sweep on even grids, where the interval is found by division; any other
  // grid is searched by bisection.
  real curve_pitch[4] = '{0.0, 0.0, 0.0, 0.0};

  function automatic void check_grid(int curve);
    int base, last;
    real pitch;
    base = curve * MAX_POINTS;
    last = curve_n[curve] - 1;
    pitch = (curve_x[base + last] - curve_x[base]) / last;
    curve_pitch[curve] = pitch;
    for (int i = 1; i <= last; i++)
      if ((curve_x[base + i] - curve_x[base + i - 1] - pitch) > 1e-9 * pitch ||
          (pitch - curve_x[base + i] + curve_x[base + i - 1]) > 1e-9 * pitch)
        curve_pitch[curve] = 0.0;
  endfunction

  function automatic real current(int curve, real x, real slope);
    int base, low, high, middle;
    if (curve_n[curve] < 2) return slope * x;
    base = curve * MAX_POINTS;
    low = base;
    high = base + curve_n[curve] - 1;
    if (x <= curve_x[low]) return curve_i[low];
    if (x >= curve_x[high]) return curve_i[high];
    if (curve_pitch[curve] > 0.0) begin
      low = base + $rtoi((x - curve_x[base]) / curve_pitch[curve]);
      if (low >= high) low = high - 1;
      high = low + 1;
    end else begin
      while (high - low > 1) begin
        middle = (low + high) / 2;
        if (curve_x[middle] <= x) low = middle;
        else high = middle;
      end
    end
    return curve_i[low] + (curve_i[high] - curve_i[low]) * (x - curve_x[low]) / (curve_x[high] - curve_x[low]);
  endfunction

  // seeded Gaussian noise (xorshift and Box-Muller, the same in every simulator)
  int unsigned noise_state;

  function automatic real uniform();
    noise_state ^= noise_state << 13;
    noise_state ^= noise_state >> 17;
    noise_state ^= noise_state << 5;
    return (real'(noise_state) + 1.0) / 4294967297.0;
  endfunction

  function automatic real gaussian();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // An integrator around a one-stage OTA has two capacitive nodes, the summing node e and the
  // output x, coupled by the integrating capacitor:
  //   (c_f + c_s) de/dt + c_f dx/dt = i_sum
  //   c_f de/dt + (c_f + c_x) dx/dt = i_out
  // Solved for both slopes, this holds the finite gain, the feedthrough zero and the second pole.
  task automatic integrator(input real c_f, input real c_s, input real c_x,
                            input real i_sum, input real i_out,
                            output real de, output real dx);
    real det;
    det = (c_f + c_s) * (c_f + c_x) - c_f * c_f;
    de = ((c_f + c_x) * i_sum - c_f * i_out) / det;
    dx = ((c_f + c_s) * i_out - c_f * i_sum) / det;
  endtask

  // node voltages, a trial point and the four Runge-Kutta slopes (V/ns)
  localparam int VM = 0, E1 = 1, X1 = 2, Y = 3, E2 = 4, Z = 5, W = 6, X2 = 7, NODES = 8;
  real node[NODES], trial[NODES], slope[4 * NODES];
  real v_in, v_dac, i_zero;

  task automatic slopes(int k);
    real r_half, i_sum, i_out, de, dx;
    int b;
    b = k * NODES;
    r_half = r_in / 2.0;

    // input T-network: C_in between the midpoints of the two halves
    slope[b + VM] = ((v_in - trial[VM]) + (trial[E1] - trial[VM])) / (r_half * 2.0 * c_in);

    // first integrator: input, DAC and resonator currents into the summing node
    i_sum = (trial[VM] - trial[E1]) / r_half + (-v_dac - trial[E1]) / r_fb + (-trial[X2] - trial[E1]) / r_g;
    i_out = current(OTA1, trial[E1], gm_1) - g_o1 * trial[X1] - (trial[X1] - trial[Y]) / r_lp;
    integrator(c_1, c_s1, c_x1, i_sum, i_out, de, dx);
    slope[b + E1] = de;
    slope[b + X1] = dx;

    // low-pass
    slope[b + Y] = (trial[X1] - trial[Y]) / (r_lp * c_lp);

    // compensating integrator: DAC alone, R_leak across C_c, dummy legs on both sides
    i_sum = (-v_dac - trial[E2]) / r_fbc + (-trial[Z] - trial[E2]) / r_leak - trial[E2] / r_dummy_in;
    i_out = current(OTA2, trial[E2], gm_2) - g_o2 * trial[Z] - (trial[Z] + trial[E2]) / r_leak
            - (trial[Z] - trial[W]) / r_dummy_out;
    integrator(c_c, c_s2, c_z, i_sum, i_out, de, dx);
    slope[b + E2] = de;
    slope[b + Z] = dx;
    slope[b + W] = (trial[Z] - trial[W]) / (r_dummy_out * c_dummy_out);

    // gm-C: both pairs, their current at rest and the zero DAC into C_g
    slope[b + X2] = (current(PAIR_A, trial[Y], gm_a) + current(PAIR_B, trial[Z], gm_b) + gmc_rest_current
                     - g_g * trial[X2] + i_zero) / c_g;

    // seconds to nanoseconds
    for (int i = 0; i < NODES; i++) slope[b + i] *= 1e-9;
  endtask

  task automatic try_point(int k, real h);
    for (int i = 0; i < NODES; i++) trial[i] = node[i] + h * slope[k * NODES + i];
  endtask

  function automatic real clip(real v, real limit);
    return (v > limit) ? limit : ((v < -limit) ? -limit : v);
  endfunction

  function automatic real peak(real previous, real v);
    return (v > previous) ? v : ((-v > previous) ? -v : previous);
  endfunction

  // StrongARM and SR latch: x2 at the sampling instant, between the grid points around it
  task automatic decide();
    longint below;
    real fraction, x2;
    below = longint'($floor(decision_at));
    fraction = decision_at - below;
    x2 = x2_history[below % HISTORY] * (1.0 - fraction) + x2_history[(below + 1) % HISTORY] * fraction;
    q = (x2 > latch_offset + (q ? -latch_hysteresis : latch_hysteresis) / 2.0);
    started = 1'b1;
    deciding = 1'b0;
  endtask

  // one grid step, the DAC level and the input held across it
  task automatic step();

    // A rising edge lies half a step before this grid point, where the loop with no excess delay
    // samples x2. The DACs' pulse in the circuit lags its ideal place by loop_delay, so the model
    // samples that much earlier instead and leaves its pulses on the clock.
    if (clk == 1'b1 && clk_before == 1'b0) begin
      if (deciding) $fatal(1, "vouqa_model: a clock edge came before the last decision");
      decision_at = grid - loop_delay * 1e9 / DT;
      if (decision_at < grid - (HISTORY - 2)) $fatal(1, "vouqa_model: loop_delay reaches beyond the x2 history");
      deciding = 1'b1;
    end
    clk_before = clk;
    if (deciding && decision_at <= grid) decide();

    // both DACs pulse while the clock is low, from the decision of the last rising edge,
    // each pulse with its own area error
    v_dac = 0.0;
    i_zero = 0.0;
    if (started && clk == 1'b0) begin
      if (deciding) $fatal(1, "vouqa_model: loop_delay leaves no decision by the falling edge");
      if (!low_before) pulse_gain = (dac_spread > 0.0) ? 1.0 + dac_spread * gaussian() : 1.0;
      v_dac = pulse_gain * (q ? dac_one : dac_zero);
      i_zero = pulse_gain * (q ? zdac_step : -zdac_step) * c_g / (PERIOD / 2.0 * 1e-9);
    end
    low_before = (clk == 1'b0);
    v_in = vin + v_noise;

    for (int i = 0; i < NODES; i++) trial[i] = node[i];
    slopes(0);
    try_point(0, DT / 2.0);
    slopes(1);
    try_point(1, DT / 2.0);
    slopes(2);
    try_point(2, DT);
    slopes(3);
    for (int i = 0; i < NODES; i++)
      node[i] += DT / 6.0 * (slope[i] + 2.0 * slope[NODES + i] + 2.0 * slope[2 * NODES + i] + slope[3 * NODES + i]);

    // each node saturates at its measured swing
    node[X1] = clip(node[X1], x1_swing);
    node[Y] = clip(node[Y], x1_swing);
    node[Z] = clip(node[Z], z_swing);
    node[X2] = clip(node[X2], x2_swing);

    x1_peak = peak(x1_peak, node[X1]);
    y_peak = peak(y_peak, node[Y]);
    z_peak = peak(z_peak, node[Z]);
    x2_peak = peak(x2_peak, node[X2]);

    grid++;
    x2_history[grid % HISTORY] = node[X2];

    // white noise held over the step: a one-sided density e_n needs e_n^2 / (2 DT) of variance
    if (noise_density > 0.0)
      v_noise = noise_density * $sqrt(1.0 / (2.0 * DT * 1e-9)) * gaussian();
  endtask

  // parameters, then the grid, offset by half a step so that it never lands on a clock edge
  initial begin
    string file;
    if ($value$plusargs("vouqa_params=%s", file)) load(file);
    for (int i = 0; i < NODES; i++) node[i] = 0.0;
    for (int i = 0; i < HISTORY; i++) x2_history[i] = 0.0;
    noise_state = (noise_seed == 0) ? 32'h9e3779b9 : noise_seed;
    #(DT / 2.0);
    forever begin
      step();
      #(DT);
    end
  end

  // retiming flop on the falling edge
  always @(negedge clk) bitstream <= q;

endmodule
