// Real-number model of the Leaquad channel, one sample per clock
// The electrode current and the TIA's own noise pass the transimpedance with
// its pole. Each mixer multiplies TIA_OUT - REF by its LO pair as a square
// wave, adds its offset, and the MIM low-pass with the ADC load smooths the
// product into V_X or V_Y. Parameters come from leaquad_params.

localparam real PI = 3.14159265358979;

// dy/dt = (x - y) / tau, stepped exactly for x held over one sample
module lowpass (
  input  logic clk,
  input  real  dt,
  input  real  tau,
  input  real  x,
  output real  y
);
  real state = 0.0;

  always @(posedge clk)
    state <= state + (x - state) * (1.0 - $exp(-dt / tau));

  assign y = state;
endmodule

// White current noise of density inoise_a up to half the sample rate
module noise_source (
  input  logic   clk,
  input  real    dt,
  input  integer seed,
  output real    i_noise
);
  import leaquad_params::*;

  integer state;
  bit started = 0;
  real value = 0.0;

  // in (0, 1), never 0 for the logarithm
  function automatic real uniform();
    integer draw;
    draw = $random(state);
    return (real'(draw) + 2147483648.5) / 4294967296.0;
  endfunction

  // Box-Muller
  always @(posedge clk) begin
    if (!started) begin
      state = seed;
      started = 1;
    end
    value <= inoise_a * $sqrt(0.5 / dt)
           * $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
  end

  assign i_noise = value;
endmodule

// Common-gate TIA with its gain boost: transimpedance and one pole
module tia (
  input  logic clk,
  input  real  dt,
  input  real  i_in,
  output real  v_out
);
  import leaquad_params::*;

  real ideal;
  real tau;
  assign ideal = zt_ohm * i_in;
  assign tau = 1.0 / (2.0 * PI * pole_hz);

  lowpass pole (.clk, .dt, .tau, .x(ideal), .y(v_out));
endmodule

// Gilbert mixer and its output low-pass. The gain is the averaged output per
// volt of input sine in phase with the LO, so the switching gain is gain * pi / 2.
// While both gates of a pair are high or both low the quad passes nothing.
// Icarus does not follow a package variable through a port, so each mixer
// picks its own gain and offset here.
module mixer #(
  parameter bit QUADRATURE = 0
) (
  input  logic clk,
  input  real  dt,
  input  real  v_in,
  input  logic lop,
  input  logic lon,
  output real  v_out
);
  import leaquad_params::*;

  real gain;
  real offset;
  real tau;
  real lo;
  real product;
  assign gain = QUADRATURE ? gain_q : gain_i;
  assign offset = QUADRATURE ? offset_y_v : offset_x_v;
  assign tau = tau_s;
  assign lo = (lop && !lon) ? 1.0 : (lon && !lop) ? -1.0 : 0.0;
  assign product = gain * PI / 2.0 * lo * v_in + offset;

  lowpass output_filter (.clk, .dt, .tau, .x(product), .y(v_out));
endmodule

// The channel from EL current and LO pins to V_X and V_Y
module leaquad_model (
  input  logic   clk,
  input  real    dt,
  input  integer seed,
  input  real    i_el,
  input  logic   loip,
  input  logic   loin,
  input  logic   loqp,
  input  logic   loqn,
  output real    vx,
  output real    vy
);
  import leaquad_params::*;

  real i_noise;
  real i_in;
  real tia_out;

  noise_source noise (.clk, .dt, .seed, .i_noise);
  assign i_in = i_el + i_noise;

  tia tia (.clk, .dt, .i_in, .v_out(tia_out));

  mixer #(.QUADRATURE(0)) mixer_i (.clk, .dt, .v_in(tia_out), .lop(loip), .lon(loin), .v_out(vx));
  mixer #(.QUADRATURE(1)) mixer_q (.clk, .dt, .v_in(tia_out), .lop(loqp), .lon(loqn), .v_out(vy));
endmodule
