// Parameters of the real-number models, loaded from a name-value file.
`timescale 1ps / 1fs

package julep_params;

  localparam int NAMES = 36;

  // FILE VALUES
  real fref_hz;
  real ring_hz [16];
  real ring_table_v;  // VCTRL at which ring_hz was measured
  real ring_gain_per_v;
  real ring_curve_per_v2;
  real ring_stop_v;
  real reg_pole_hz;
  real reg_offset_v;
  real icp_up_a;
  real idn_code0_a;
  real idn_code31_a;
  real cal_offset_a;
  real preset_r_ohm;
  real vtap_low_v;
  real vtap_mid_v;
  real vtap_high_v;
  real lf_r_ohm;
  real lf_c1_f;
  real lf_c2_f;
  real div_delay_s;
  real pfd_reset_s;

  // BENCH CONTROLS
  bit ring_dead;  // the ring gives no edge at all
  bit loaded;

  function automatic string name_of(int index);
    if (index < 16) return $sformatf("ring_hz_b%0d", index);
    case (index)
      16: return "fref_hz";
      17: return "ring_gain_per_v";
      18: return "ring_curve_per_v2";
      19: return "ring_stop_v";
      20: return "reg_pole_hz";
      21: return "reg_offset_v";
      22: return "icp_up_a";
      23: return "idn_code0_a";
      24: return "idn_code31_a";
      25: return "cal_offset_a";
      26: return "preset_r_ohm";
      27: return "vtap_low_v";
      28: return "vtap_mid_v";
      29: return "vtap_high_v";
      30: return "lf_r_ohm";
      31: return "lf_c1_f";
      32: return "lf_c2_f";
      33: return "div_delay_s";
      34: return "pfd_reset_s";
      default: return "ring_table_v";
    endcase
  endfunction

  function automatic int name_index(string name);
    string suffix;
    int band;
    if (name.len() > 9 && name.substr(0, 8) == "ring_hz_b") begin
      suffix = name.substr(9, name.len() - 1);
      band = suffix.atoi();
      if (band >= 0 && band < 16 && suffix == $sformatf("%0d", band)) return band;
      return -1;
    end
    for (int i = 16; i < NAMES; i++)
      if (name == name_of(i)) return i;
    return -1;
  endfunction

  function automatic void set_value(int index, real value);
    if (index < 16) ring_hz[index] = value;
    else case (index)
      16: fref_hz = value;
      17: ring_gain_per_v = value;
      18: ring_curve_per_v2 = value;
      19: ring_stop_v = value;
      20: reg_pole_hz = value;
      21: reg_offset_v = value;
      22: icp_up_a = value;
      23: idn_code0_a = value;
      24: idn_code31_a = value;
      25: cal_offset_a = value;
      26: preset_r_ohm = value;
      27: vtap_low_v = value;
      28: vtap_mid_v = value;
      29: vtap_high_v = value;
      30: lf_r_ohm = value;
      31: lf_c1_f = value;
      32: lf_c2_f = value;
      33: div_delay_s = value;
      34: pfd_reset_s = value;
      default: ring_table_v = value;
    endcase
  endfunction

  // word number which (from 0) of a line split at spaces and control characters, "" past the last
  function automatic string word(string line, int which);
    int words;
    string text;
    words = 0;
    text = "";
    for (int i = 0; i <= line.len(); i++) begin
      if (i < line.len() && line[i] > 8'd32)
        text = {text, line.substr(i, i)};
      else if (text.len() > 0) begin
        if (words == which) return text;
        words++;
        text = "";
      end
    end
    return "";
  endfunction

  // plain SI figure such as 2.6e3, never 2.6k
  function automatic bit is_number(string text);
    bit digit;
    digit = 1'b0;
    for (int i = 0; i < text.len(); i++) begin
      if (text[i] >= "0" && text[i] <= "9") digit = 1'b1;
      else if (text[i] != "." && text[i] != "e" && text[i] != "E" && text[i] != "+" && text[i] != "-") return 1'b0;
    end
    return digit;
  endfunction

  // Reads every name once and returns the number of problems, each printed. The
  // values of a file with any problem must not be used.
  function automatic int load(string path);
    int fd;
    int problems;
    int line_number;
    int index;
    int hash;
    string line;
    string name;
    string number;
    string extra;
    real value;
    bit positive;
    bit seen [NAMES];

    problems = 0;
    line_number = 0;
    loaded = 1'b0;
    for (int i = 0; i < NAMES; i++) seen[i] = 1'b0;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("params: cannot open %s", path);
      return 1;
    end

    while ($fgets(line, fd) > 0) begin
      line_number++;
      if (line.len() > 0 && line[line.len() - 1] == 8'd10) line = line.substr(0, line.len() - 2);

      // strip the comment, then split on white space
      hash = -1;
      for (int i = 0; i < line.len(); i++)
        if (hash < 0 && line[i] == "#") hash = i;
      if (hash == 0) continue;
      if (hash > 0) line = line.substr(0, hash - 1);
      name = word(line, 0);
      number = word(line, 1);
      extra = word(line, 2);
      if (name.len() == 0) continue;

      index = name_index(name);
      if (extra.len() > 0 || !is_number(number) || $sscanf(number, "%g", value) != 1) begin
        $display("params: %s line %0d: expected 'name value': %s", path, line_number, line);
        problems++;
      end else if (index < 0) begin
        $display("params: %s line %0d: unknown name %s", path, line_number, name);
        problems++;
      end else if (seen[index]) begin
        $display("params: %s line %0d: %s given twice", path, line_number, name);
        problems++;
      end else begin
        seen[index] = 1'b1;
        set_value(index, value);
      end
    end
    $fclose(fd);

    for (int i = 0; i < NAMES; i++)
      if (!seen[i]) begin
        $display("params: %s: %s is missing", path, name_of(i));
        problems++;
      end
    positive = fref_hz > 0 && ring_table_v > 0 && lf_r_ohm > 0 && lf_c1_f > 0 && lf_c2_f > 0
               && preset_r_ohm > 0 && reg_pole_hz > 0;
    for (int band = 0; band < 16; band++) positive = positive && ring_hz[band] > 0;
    if (problems == 0 && !positive) begin
      $display("params: %s: a frequency, voltage, resistance or capacitance is not positive", path);
      problems++;
    end
    loaded = (problems == 0);
    return problems;
  endfunction

  // +params=FILE, for tops that load once
  function automatic int load_plusarg();
    string path;
    if (!$value$plusargs("params=%s", path)) return -1;
    return load(path);
  endfunction

  // SHARED CURVES
  // The fitted parabola in ln f turns over above its vertex (near 0.57 V at tt), so the
  // voltage is clamped there to keep the loop gain from changing sign when VCTRL overshoots.
  function automatic real ring_frequency(int band, real vctrl);
    real dv;
    dv = vctrl - ring_table_v;
    if (ring_curve_per_v2 < 0 && dv > -ring_gain_per_v / ring_curve_per_v2)
      dv = -ring_gain_per_v / ring_curve_per_v2;
    return ring_hz[band] * $exp(ring_gain_per_v * dv + 0.5 * ring_curve_per_v2 * dv * dv);
  endfunction

  function automatic real idn(int code);
    return idn_code0_a + (idn_code31_a - idn_code0_a) * code / 31.0;
  endfunction

  function automatic real tap_voltage(logic [1:0] tsel);
    case (tsel)
      2'b01:   return vtap_low_v;
      2'b10:   return vtap_high_v;
      default: return vtap_mid_v;
    endcase
  endfunction

endpackage
