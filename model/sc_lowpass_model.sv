// Real-number model of sc_lowpass: the charge equations of the two integrators, phase by phase, with each OTA's
// finite gain, bandwidth and slew. Parameters come from the file named by +params=FILE.
`timescale 1ns / 1ps

module sc_lowpass_model (
  input  logic       clk,
  input  logic       en,
  input  logic       half,
  input  logic [3:0] trim,
  input  real        vin,
  output real        vout
);

  // settling is integrated in substeps between the clock edges; the substeps stop after a
  // count of quiet steps, so a bench that stops its clock still runs out of events
  localparam real STEP_NS = 100.0;
  localparam int QUIET_STEPS = 2000;
  localparam int GAIN_POINTS = 15;
  localparam real GAIN_FIRST_V = 0.10;
  localparam real GAIN_STEP_V = 0.05;
  localparam real PI = 3.14159265358979;

  // parameter file
  localparam int MAX_LINES = 256;
  string file_names[0:MAX_LINES-1];
  real file_values[0:MAX_LINES-1];
  bit file_used[0:MAX_LINES-1];
  int file_count = 0;

  real agnd;
  real c[1:7];
  real cp1, cp2;
  real inverse_gain[1:2][0:GAIN_POINTS-1];
  real input_error_knot[1:2][0:GAIN_POINTS-1];
  // index 0 at the full rate, 1 at the half rate
  real ugf[0:1][1:2][1:2];
  real slew_rise[0:1][1:2], slew_fall[0:1][1:2];

  // state, in volts and coulombs against agnd
  int phase = 0;
  real u[1:2];
  real q1, q2, q7;
  real vin_last, time_last;
  bit trim_unknown = 0;
  bit half_unknown = 0;
  int rate = 0;
  bit loaded = 0;
  int quiet = 0;
  int edges = 0;

  function automatic bit blank(string text);
    for (int i = 0; i < text.len(); i++)
      if (text[i] != " " && text[i] != "\t" && text[i] != "\n" && text[i] != "\r") return 0;
    return 1;
  endfunction

  task automatic read_file(string path);
    int fd, equals, count, number;
    string line, name, rest;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "sc_lowpass_model: cannot open parameter file %s", path);
    number = 0;
    while ($fgets(line, fd) != 0) begin
      number++;
      if (blank(line) || line[0] == "#") continue;
      equals = -1;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "=" && equals < 0) equals = i;
      if (equals < 1) $fatal(1, "sc_lowpass_model: %s line %0d is not 'name = value'", path, number);
      count = $sscanf(line.substr(0, equals - 1), "%s %s", name, rest);
      if (count != 1) $fatal(1, "sc_lowpass_model: %s line %0d has no single name", path, number);
      count = $sscanf(line.substr(equals + 1, line.len() - 1), "%f %s", value, rest);
      if (count != 1 || value != value || value - value != 0.0)
        $fatal(1, "sc_lowpass_model: %s line %0d: the value of %s is not a finite number", path, number, name);
      for (int i = 0; i < file_count; i++)
        if (file_names[i] == name) $fatal(1, "sc_lowpass_model: %s gives %s twice", path, name);
      if (file_count == MAX_LINES) $fatal(1, "sc_lowpass_model: %s has more than %0d names", path, MAX_LINES);
      file_names[file_count] = name;
      file_values[file_count] = value;
      file_count++;
    end
    $fclose(fd);
  endtask

  function automatic real value_of(string name);
    for (int i = 0; i < file_count; i++)
      if (file_names[i] == name) begin
        file_used[i] = 1;
        return file_values[i];
      end
    $fatal(1, "sc_lowpass_model: the parameter file has no %s", name);
    return 0.0;
  endfunction

  function automatic real positive(string name);
    real value;
    value = value_of(name);
    if (value <= 0.0) $fatal(1, "sc_lowpass_model: %s must be positive, not %g", name, value);
    return value;
  endfunction

  task automatic read_parameters;
    string path, rate_name;
    real unit;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "sc_lowpass_model: no +params=FILE given");
    read_file(path);

    agnd = value_of("agnd_v");
    unit = positive("unit_pf") * 1e-12;
    for (int k = 1; k <= 7; k++)
      c[k] = unit * positive($sformatf("c%0d_units", k)) * (1.0 + value_of($sformatf("c%0d_error", k)));
    cp1 = value_of("cp_vg1_pf") * 1e-12;
    cp2 = value_of("cp_vg2_pf") * 1e-12;

    for (int k = 1; k <= 2; k++) begin
      for (int i = 0; i < GAIN_POINTS; i++)
        inverse_gain[k][i] = $pow(10.0, -value_of($sformatf("ota%0d_gain_db_%0dmv", k,
                                 $rtoi(1000.0 * (GAIN_FIRST_V + i * GAIN_STEP_V) + 0.5))) / 20.0);
      for (int r = 0; r <= 1; r++) begin
        rate_name = r ? "half_" : "";
        for (int p = 1; p <= 2; p++)
          ugf[r][k][p] = positive({$sformatf("ota%0d_ugf_", k), rate_name, $sformatf("phase%0d_hz", p)});
        slew_rise[r][k] = positive({$sformatf("ota%0d_slew_", k), rate_name, "rise_v_per_us"});
        slew_fall[r][k] = positive({$sformatf("ota%0d_slew_", k), rate_name, "fall_v_per_us"});
      end
    end

    for (int i = 0; i < file_count; i++)
      if (!file_used[i]) $fatal(1, "sc_lowpass_model: %s holds the unknown name %s", path, file_names[i]);

    for (int k = 1; k <= 2; k++) begin
      input_error_knot[k][0] = 0.0;
      for (int i = 0; i < GAIN_POINTS - 1; i++)
        input_error_knot[k][i+1] = input_error_knot[k][i] + segment_error(k, i, GAIN_STEP_V);
    end
  endtask

  // 1/A of an OTA at its output voltage, interpolated in dB and held beyond the table
  function automatic real inverse_gain_at(int k, real output_v);
    real position, fraction, low, high;
    int i;
    position = (output_v - GAIN_FIRST_V) / GAIN_STEP_V;
    if (position <= 0.0) return inverse_gain[k][0];
    if (position >= GAIN_POINTS - 1) return inverse_gain[k][GAIN_POINTS-1];
    i = $rtoi(position);
    fraction = position - i;
    low = $ln(inverse_gain[k][i]);
    high = $ln(inverse_gain[k][i+1]);
    return $exp(low + fraction * (high - low));
  endfunction

  // integral of 1/A over the first x volts of table segment i, where 1/A is exponential in the output
  function automatic real segment_error(int k, int i, real x);
    real growth;
    growth = $ln(inverse_gain[k][i+1] / inverse_gain[k][i]) / GAIN_STEP_V;
    if (growth * growth * x * x < 1e-18) return inverse_gain[k][i] * x;
    return inverse_gain[k][i] * ($exp(growth * x) - 1.0) / growth;
  endfunction

  function automatic real error_from_first(int k, real output_v);
    real position;
    int i;
    position = (output_v - GAIN_FIRST_V) / GAIN_STEP_V;
    if (position <= 0.0) return (output_v - GAIN_FIRST_V) * inverse_gain[k][0];
    if (position >= GAIN_POINTS - 1)
      return input_error_knot[k][GAIN_POINTS-1]
             + (output_v - GAIN_FIRST_V - (GAIN_POINTS - 1) * GAIN_STEP_V) * inverse_gain[k][GAIN_POINTS-1];
    i = $rtoi(position);
    return input_error_knot[k][i] + segment_error(k, i, output_v - GAIN_FIRST_V - i * GAIN_STEP_V);
  endfunction

  // The table holds the small-signal gain at each output voltage, so the input that holds the output at u
  // is the integral of 1/A from agnd to u, not u / A(u), which overstates it wherever the gain falls.
  function automatic real input_error(int k, real u_v);
    return error_from_first(k, agnd + u_v) - error_from_first(k, agnd);
  endfunction

  // virtual ground of OTA k as feedback * u[k] + offset, from the charge of its island in this phase
  function automatic real feedback(int k);
    if (k == 1) return phase == 1 ? c[4] / (c[4] + cp1) : c[4] / (c[4] + c[6] + c[3] + cp1);
    return phase == 1 ? (c[2] + c[5]) / (c[2] + c[5] + c[1] + c[7] + cp2) : c[2] / (c[2] + cp2);
  endfunction

  function automatic real offset(int k, real input_v);
    if (k == 1) return phase == 1 ? q1 / (c[4] + cp1) : q1 / (c[4] + c[6] + c[3] + cp1);
    return phase == 1 ? (q2 + c[1] * u[1] + c[7] * input_v) / (c[2] + c[5] + c[1] + c[7] + cp2)
                      : (q2 - q7) / (c[2] + cp2);
  endfunction

  function automatic real virtual_ground(int k, real input_v);
    return feedback(k) * u[k] + offset(k, input_v);
  endfunction

  // single-pole OTA, du/dt = -wu (vg + e(u)), over h ns with vin linear between the ends of the step and
  // e(u) linear about the present output
  task automatic settle(int k, real h, real input_start, real input_end, real scale);
    real inverse, loop, held, tau, target_start, target_end, slope, next, limit;
    inverse = inverse_gain_at(k, agnd + u[k]);
    loop = feedback(k) + inverse;
    held = input_error(k, u[k]) - inverse * u[k];
    tau = 1e9 / (2.0 * PI * ugf[rate][k][phase] * scale * loop);
    target_start = -(offset(k, input_start) + held) / loop;
    target_end = -(offset(k, input_end) + held) / loop;
    slope = (target_end - target_start) / h;
    next = target_end - slope * tau + (u[k] - target_start + slope * tau) * $exp(-h / tau);
    limit = (next > u[k] ? slew_rise[rate][k] : slew_fall[rate][k]) * scale * 1e-3 * h;
    if (next - u[k] > limit) next = u[k] + limit;
    if (u[k] - next > limit) next = u[k] - limit;
    u[k] = next;
  endtask

  task automatic advance;
    real now, input_v, scale;
    now = $realtime;
    input_v = vin - agnd;
    if (phase != 0 && now > time_last) begin
      if ($isunknown(trim)) begin
        if (!trim_unknown) $error("sc_lowpass_model: trim is %b while enabled, the OTAs hold", trim);
        trim_unknown = 1;
      end else if (rate < 0) begin
        if (!half_unknown) $error("sc_lowpass_model: half is %b while enabled, the OTAs hold", half);
        half_unknown = 1;
      end else begin
        trim_unknown = 0;
        half_unknown = 0;
        scale = (27.0 + trim) / 35.0;
        settle(1, now - time_last, vin_last, input_v, scale);
        settle(2, now - time_last, vin_last, input_v, scale);
      end
    end
    time_last = now;
    vin_last = input_v;
    vout = agnd + u[2];
  endtask

  // charge redistribution at the clock edges
  task automatic end_phase1;
    real vg1, vg2;
    vg1 = virtual_ground(1, vin_last);
    vg2 = virtual_ground(2, vin_last);
    q7 = c[7] * (vg2 - vin_last);
    q1 = c[4] * (vg1 - u[1]) + cp1 * vg1 - c[6] * vin_last - c[3] * u[2];
    q2 = c[2] * (vg2 - u[2]) + cp2 * vg2 + q7;
  endtask

  task automatic end_phase2;
    real vg1, vg2;
    vg1 = virtual_ground(1, vin_last);
    vg2 = virtual_ground(2, vin_last);
    q1 = c[4] * (vg1 - u[1]) + cp1 * vg1;
    q2 = c[2] * (vg2 - u[2]) + cp2 * vg2 + q7;
  endtask

  // the rate of the OTAs changes after the interval up to this edge has been settled at the old one
  task automatic update;
    int next;
    advance();
    rate = half === 1'b1 ? 1 : half === 1'b0 ? 0 : -1;
    if (en !== 1'b1) next = 0;
    else if (clk === 1'b1) next = 1;
    else if (clk === 1'b0) next = 2;
    else next = phase;

    if (next == 0) begin
      u[1] = 0.0;
      u[2] = 0.0;
      q1 = 0.0;
      q2 = 0.0;
      q7 = 0.0;
    end else if (phase == 1 && next == 2) begin
      end_phase1();
    end else if (phase == 2 && next == 1) begin
      end_phase2();
    end
    phase = next;
    vout = agnd + u[2];
    quiet = 0;
    edges++;
  endtask

  initial begin
    vout = 0.0;
    u[1] = 0.0;
    u[2] = 0.0;
    q1 = 0.0;
    q2 = 0.0;
    q7 = 0.0;
    time_last = 0.0;
    read_parameters();
    vin_last = vin - agnd;
    loaded = 1;
    update();
    forever begin
      @(clk or en or half);
      update();
    end
  end

  // a bench that drives vin in the time step of the last advance has set the value at its start
  always @(vin) if (loaded && $realtime == time_last) vin_last = vin - agnd;

  initial begin
    wait (loaded);
    forever begin
      while (quiet < QUIET_STEPS) begin
        #(STEP_NS);
        quiet++;
        advance();
      end
      @(edges);
    end
  end

endmodule
