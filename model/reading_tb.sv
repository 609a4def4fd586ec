// One channel reading of the model: V_X and V_Y averaged over whole LO cycles
`timescale 1ns / 1ps

module reading_tb;
  import leaquad_params::*;

  // bench settings
  string params_path;
  real frequency = 1e6;
  real excitation_v = 30e-3;
  real r_series = 10e3;
  real c_parallel = 0.0;
  real r_parallel = 0.0;
  integer seed = 1;
  integer settle_cycles = 20;
  integer reading_cycles = 5;
  integer steps_per_cycle = 1000;
  integer gain_range = 0;       // RANGE of the register
  bit swap_q = 0;

  // channel
  logic clk = 0;
  real dt;
  real t = 0.0;
  real i_el;
  logic loip, loin, loqp, loqn;
  logic lo_i, lo_q;
  real vx, vy;

  electrode fixture (.t, .frequency, .excitation_v, .r_series, .c_parallel, .r_parallel, .i_el);

  leaquad_model dut (.clk, .dt, .seed, .i_el, .loip, .loin, .loqp, .loqn, .vx, .vy);

  // LO pairs: LOI high while the excitation sine is positive, LOQ while its
  // cosine is, so V_X follows cos(phi) and V_Y follows +sin(phi)
  assign loip = lo_i;
  assign loin = !lo_i;
  assign loqp = swap_q ? !lo_q : lo_q;
  assign loqn = swap_q ? lo_q : !lo_q;

  real sum_x = 0.0;
  real sum_y = 0.0;
  integer count = 0;

  initial begin
    integer step;
    integer phase;

    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "no +params=FILE");
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("excitation=%f", excitation_v));
    void'($value$plusargs("r_series=%f", r_series));
    void'($value$plusargs("c_parallel=%f", c_parallel));
    void'($value$plusargs("r_parallel=%f", r_parallel));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("settle_cycles=%d", settle_cycles));
    void'($value$plusargs("reading_cycles=%d", reading_cycles));
    void'($value$plusargs("range=%d", gain_range));
    swap_q = $test$plusargs("swap_q");
    if (frequency <= 0 || reading_cycles < 1 || settle_cycles < 0)
      $fatal(1, "frequency and cycle counts must be positive");
    if (!is_finite(frequency) || !is_finite(excitation_v) || !is_finite(r_series)
        || !is_finite(c_parallel) || !is_finite(r_parallel))
      $fatal(1, "frequency, excitation and load must be finite numbers");

    read_file(params_path);
    use_range(gain_range);
    dt = 1.0 / (frequency * steps_per_cycle);

    for (step = 0; step < (settle_cycles + reading_cycles) * steps_per_cycle; step++) begin
      phase = step % steps_per_cycle;
      t = step * dt;
      lo_i = phase < steps_per_cycle / 2;
      lo_q = phase < steps_per_cycle / 4 || phase >= 3 * steps_per_cycle / 4;
      #1 clk = 1;
      #1 clk = 0;
      if (step >= settle_cycles * steps_per_cycle) begin
        sum_x += vx;
        sum_y += vy;
        count++;
      end
    end

    $display("vx = %.9e", sum_x / count);
    $display("vy = %.9e", sum_y / count);
    $finish;
  end
endmodule
