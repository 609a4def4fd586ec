// Leaquad model parameters, read from the file that the block benches write
package leaquad_params;

  // TIA, TIA_OUT - REF per ampere into EL, one pole
  real zt_ohm;
  real pole_hz;

  // input impedance, R + jwL
  real zin_ohm;
  real zin_h;

  // input-referred current noise density, white around f_LO
  real inoise_a;

  // mixers: averaged output per volt of in-phase input, and output offsets
  real gain_i;
  real gain_q;
  real offset_x_v;
  real offset_y_v;

  // output low-pass with the ADC load
  real tau_s;

  // the same TIA figures in the low gain range (RANGE = 1)
  real zt_low_ohm;
  real pole_low_hz;
  real zin_low_ohm;
  real zin_low_h;
  real inoise_low_a;

  localparam int COUNT = 15;
  localparam real LARGEST = 1.7976931348623157e308;

  // false for NaN as well, since every comparison with NaN is false
  function automatic bit is_finite(input real value);
    return value >= -LARGEST && value <= LARGEST;
  endfunction

  // parameter of each index, for the check that every one was given
  function automatic string name_of(input int index);
    case (index)
      0: return "zt_ohm";
      1: return "pole_hz";
      2: return "zin_ohm";
      3: return "zin_h";
      4: return "inoise_a";
      5: return "gain_i";
      6: return "gain_q";
      7: return "offset_x_v";
      8: return "offset_y_v";
      9: return "tau_s";
      10: return "zt_low_ohm";
      11: return "pole_low_hz";
      12: return "zin_low_ohm";
      13: return "zin_low_h";
      14: return "inoise_low_a";
      default: return "";
    endcase
  endfunction

  task automatic set_parameter(input int index, input real value);
    case (index)
      0: zt_ohm = value;
      1: pole_hz = value;
      2: zin_ohm = value;
      3: zin_h = value;
      4: inoise_a = value;
      5: gain_i = value;
      6: gain_q = value;
      7: offset_x_v = value;
      8: offset_y_v = value;
      9: tau_s = value;
      10: zt_low_ohm = value;
      11: pole_low_hz = value;
      12: zin_low_ohm = value;
      13: zin_low_h = value;
      14: inoise_low_a = value;
    endcase
  endtask

  // One "name value" pair a line, '#' starts a comment. Every name must be
  // given exactly once, so a stale or cut file stops the run.
  task automatic read_file(input string path);
    integer file;
    integer count;
    integer line_number;
    integer index;
    string line;
    string name;
    string rest;
    real value;
    bit [COUNT-1:0] seen;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "no parameter file %s", path);

    seen = 0;
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      name = "";
      rest = "";
      count = $sscanf(line, "%s %f %s", name, value, rest);
      if (count <= 0 || name.substr(0, 0) == "#")
        continue;
      if (count < 2 || (count == 3 && rest.substr(0, 0) != "#"))
        $fatal(1, "%s line %0d: expected a name and a number", path, line_number);
      if (!is_finite(value))
        $fatal(1, "%s line %0d: %s is not a finite number", path, line_number, name);

      index = -1;
      for (int i = 0; i < COUNT; i++)
        if (name == name_of(i))
          index = i;
      if (index < 0)
        $fatal(1, "%s line %0d: unknown parameter %s", path, line_number, name);
      if (seen[index])
        $fatal(1, "%s line %0d: %s is given twice", path, line_number, name);
      seen[index] = 1;
      set_parameter(index, value);
    end
    $fclose(file);

    for (int i = 0; i < COUNT; i++)
      if (!seen[i])
        $fatal(1, "%s has no %s", path, name_of(i));
    if (pole_hz <= 0 || tau_s <= 0 || zin_ohm < 0 || zin_h < 0 || inoise_a < 0
        || pole_low_hz <= 0 || zin_low_ohm < 0 || zin_low_h < 0 || inoise_low_a < 0)
      $fatal(1, "%s: pole, time constant, input impedance and noise must not be negative", path);
  endtask

  // The mixers and the output filter are the same in both ranges; the TIA's
  // figures of the range take the place of the high range's.
  task automatic use_range(input int gain_range);
    if (gain_range == 1) begin
      zt_ohm = zt_low_ohm;
      pole_hz = pole_low_hz;
      zin_ohm = zin_low_ohm;
      zin_h = zin_low_h;
      inoise_a = inoise_low_a;
    end else if (gain_range != 0) begin
      $fatal(1, "range must be 0 or 1, not %0d", gain_range);
    end
  endtask

endpackage
