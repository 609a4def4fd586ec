// Excitation, load and EL wiring in sinusoidal steady state
// The sine V_e sin(wt) drives 50 Ohm and the load (R_series in series with
// C_parallel || R_parallel) into EL, where the wiring's 2 pF shunts the TIA's
// input impedance R + jwL. The TIA takes the part of the current that the
// wiring does not, and i_el is that current at time t.

module electrode (
  input  real t,
  input  real frequency,
  input  real excitation_v,
  input  real r_series,
  input  real c_parallel,
  input  real r_parallel,
  output real i_el
);
  import leaquad_params::*;

  localparam real SOURCE_OHM = 50.0;
  localparam real WIRING_F = 2e-12;

  // complex helpers on (re, im) pairs
  task automatic cmul(input real ar, ai, br, bi, output real re, im);
    re = ar * br - ai * bi;
    im = ar * bi + ai * br;
  endtask

  task automatic cdiv(input real ar, ai, br, bi, output real re, im);
    real norm;
    norm = br * br + bi * bi;
    re = (ar * br + ai * bi) / norm;
    im = (ai * br - ar * bi) / norm;
  endtask

  real current_re;
  real current_im;

  always @* begin
    real omega;
    real load_re, load_im;
    real parallel_re, parallel_im;
    real input_re, input_im;
    real wiring_re, wiring_im;
    real el_re, el_im;
    real sum_re, sum_im;
    real share_re, share_im;
    real series_re, series_im;

    omega = 2.0 * PI * frequency;

    // load; with neither C nor R in parallel the load is R_series alone
    parallel_re = (r_parallel > 0.0) ? 1.0 / r_parallel : 0.0;
    parallel_im = omega * c_parallel;
    if (parallel_re == 0.0 && parallel_im == 0.0) begin
      load_re = r_series;
      load_im = 0.0;
    end else begin
      cdiv(1.0, 0.0, parallel_re, parallel_im, load_re, load_im);
      load_re += r_series;
    end

    // EL: input impedance in parallel with the wiring
    input_re = zin_ohm;
    input_im = omega * zin_h;
    wiring_re = 0.0;
    wiring_im = -1.0 / (omega * WIRING_F);
    sum_re = input_re + wiring_re;
    sum_im = input_im + wiring_im;
    cmul(input_re, input_im, wiring_re, wiring_im, el_re, el_im);
    cdiv(el_re, el_im, sum_re, sum_im, el_re, el_im);

    // I_series = V_e / (R_source + Z_load + Z_EL), of which the TIA takes Z_wiring / (Z_in + Z_wiring)
    cdiv(excitation_v, 0.0, SOURCE_OHM + load_re + el_re, load_im + el_im, series_re, series_im);
    cdiv(wiring_re, wiring_im, sum_re, sum_im, share_re, share_im);
    cmul(series_re, series_im, share_re, share_im, current_re, current_im);
  end

  // the imaginary part of I e^(jwt), as the excitation is V_e sin(wt)
  assign i_el = current_re * $sin(2.0 * PI * frequency * t)
              + current_im * $cos(2.0 * PI * frequency * t);
endmodule
