`timescale 1ns / 1ps

module ctrl_bench;

  localparam real CLK_PERIOD = 25000.0;
  // the host runs at 3.48 MHz, in no ratio to clk, with its first rising edge at 113.7 ns
  localparam real HOST_PERIOD = 287.3;
  localparam real HOST_PHASE = 113.7;
  localparam real SKEW_NS = 5.0;
  localparam int HOLD_HOST_CYCLES = 262;  // three clk periods and a little more
  localparam int WRITES = 40;
  localparam int SWITCH_WRITES = 3;
  localparam int SETTLE_PERIODS = 64;

  localparam real PI = 3.14159265358979;
  localparam real AGND = 0.45;
  localparam real TONE_HZ = 1000.0;
  localparam real TONE_V = 0.2;
  localparam int TONE_SAMPLES = 320;
  localparam real GAIN_TOLERANCE_DB = 0.1;
  localparam real RESIDUAL_LIMIT = 0.01;
  localparam real OFFSET_LIMIT_V = 0.005;

  logic       clk = 1'b0;
  logic       host_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en_req = 1'b0;
  logic       half_req = 1'b0;
  logic       trim_we = 1'b0;
  logic [3:0] trim_d = 4'b0000;
  logic       filter_clk;
  logic       en;
  logic       half;
  logic [3:0] trim;
  logic       ready;
  real        vin = AGND;
  real        vout;

  int failures = 0;
  int seed = 20261224;
  real expected_db, expected_half_db;

  sc_ctrl dut (.*);
  sc_lowpass_model model (.clk(filter_clk), .en(en), .half(half), .trim(trim), .vin(vin), .vout(vout));

  always #(CLK_PERIOD / 2) clk = ~clk;
  initial begin
    #(HOST_PHASE);
    forever begin
      host_clk = ~host_clk;
      #(HOST_PERIOD / 2);
    end
  end

  // vin moves on a 50 ns grid between the model's steps and the clock edges
  initial begin
    #25;
    forever begin
      vin = AGND + TONE_V * $sin(2.0 * PI * TONE_HZ * $realtime * 1e-9);
      #50;
    end
  end

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
  endtask

  function automatic int random_below(input int limit);
    seed = seed * 1103515245 + 12345;
    return ((seed >>> 8) & 32'h7fffff) % limit;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real macro_period(input logic rate_half);
    return rate_half ? 2.0 * CLK_PERIOD : CLK_PERIOD;
  endfunction

  function automatic string rate_name(input logic rate_half);
    return rate_half ? "half" : "full";
  endfunction

  // ready and the enable and rate synchronisers, judged just after each rising clk edge
  int req_cycles = 0, half_req_cycles = 0;
  logic en_last = 1'b0, ready_last = 1'b0, req_last = 1'b0, half_last = 1'b0, half_req_last = 1'b0;
  logic monitor = 1'b0;
  realtime req_rise = 0.0, req_fall = 0.0;
  // the later of the last rise of en and the last switch of the rate
  realtime settle_start = 0.0;
  real settled;

  int en_falls = 0;
  always @(negedge en) en_falls++;

  always @(posedge en_req) req_rise = $realtime;
  always @(negedge en_req) req_fall = $realtime;
  always @(posedge en) settle_start = $realtime;
  always @(half) settle_start = $realtime;

  always @(posedge clk) begin
    #1;
    if (monitor) begin
      // Icarus 13 gives $isunknown of a concatenation as 1, so the parity is tested instead
      if ((^{filter_clk, en, half, trim, ready}) === 1'bx)
        fail($sformatf("filter_clk, en, half, trim and ready read %b %b %b %b %b", filter_clk, en, half, trim, ready));
      if (en_req !== req_last) req_cycles = 0;
      else req_cycles++;
      if (en !== en_last && en !== en_req && $realtime - (en ? req_fall : req_rise) > 4.0 * CLK_PERIOD)
        fail($sformatf("en moved to %b, but en_req has not been %b in four clk periods", en, en));
      if (en !== en_req && req_cycles >= 3)
        fail($sformatf("en is %b, %0d clk cycles after en_req went to %b", en, req_cycles + 1, en_req));

      // the rate waits for a boundary of the macro clock, at most one clk cycle after its synchroniser
      if (half_req !== half_req_last) half_req_cycles = 0;
      else half_req_cycles++;
      if (half !== half_last && half !== half_req) fail($sformatf("half moved to %b against half_req", half));
      if (half !== half_req && half_req_cycles >= 4)
        fail($sformatf("half is %b, %0d clk cycles after half_req went to %b", half, half_req_cycles + 1, half_req));

      settled = ($realtime - 1.0 - settle_start) / macro_period(half);
      if (ready && !en) fail("ready is high with en low");
      if (ready && !ready_last && magnitude(settled - SETTLE_PERIODS) > 1e-6)
        fail($sformatf("ready rose %.2f macro periods after en or the last switch, not %0d", settled, SETTLE_PERIODS));
      if (!ready && ready_last && en && half === half_last) fail("ready fell with en high and no switch of the rate");
      if (!ready && en && magnitude(settled - SETTLE_PERIODS) < 1e-6)
        fail($sformatf("ready is low %0d macro periods after en or the last switch", SETTLE_PERIODS));
    end
    en_last = en;
    ready_last = ready;
    req_last = en_req;
    half_last = half;
    half_req_last = half_req;
  end

  // every phase of the macro clock lasts half a period of the rate that it started at
  realtime clock_edge = -1.0;
  logic clock_half = 1'b0;
  real expected_ns;

  always @(filter_clk) begin
    if (monitor && clock_edge >= 0.0) begin
      expected_ns = macro_period(clock_half) / 2.0;
      if (magnitude($realtime - clock_edge - expected_ns) > 1e-3)
        fail($sformatf("filter_clk was %0s for %.3f us at the %0s rate, not %.3f us", filter_clk ? "low" : "high",
                       ($realtime - clock_edge) / 1000.0, rate_name(clock_half), expected_ns / 1000.0));
    end
    clock_edge = $realtime;
    #1 clock_half = half;
  end

  // half, the macro clock and the fall of ready move on one edge, where filter_clk rises
  int switches = 0;
  realtime switch_time;

  always @(half) if (monitor) begin
    switch_time = $realtime;
    switches++;
    #1;
    if (clock_edge != switch_time || filter_clk !== 1'b1)
      fail($sformatf("half moved to %b away from a rising edge of filter_clk", half));
    if (ready !== 1'b0) fail($sformatf("ready is still high after half moved to %b", half));
  end

  // trim moves only while a write is open, and only to its old or its new code
  logic       write_open = 1'b0;
  logic [3:0] code_old, code_new;

  always @(trim) if (monitor) begin
    if (!write_open) fail($sformatf("trim moved to %b with no write", trim));
    else if (trim !== code_old && trim !== code_new)
      fail($sformatf("trim took %b during a write of %b over %b", trim, code_new, code_old));
  end

  // the host's lines each arrive with their own wire delay
  task automatic drive(input logic strobe, input logic [3:0] code);
    real delay[5];
    for (int line = 0; line < 5; line++) delay[line] = SKEW_NS * random_below(1000) / 1000.0;
    fork
      #(delay[0]) trim_we = strobe;
      #(delay[1]) trim_d[0] = code[0];
      #(delay[2]) trim_d[1] = code[1];
      #(delay[3]) trim_d[2] = code[2];
      #(delay[4]) trim_d[3] = code[3];
    join
  endtask

  // a held strobe lasts three clk periods or more; a short one ends earlier, with trim_d still held for
  // three periods. Afterwards the host puts other values on trim_d.
  int stored_short = 0, lost_short = 0;

  // a write can carry a switch of the rate, requested as its strobe rises, so the switch falls inside it
  bit switch_in_write = 0;
  logic switch_to;

  task automatic write(input logic [3:0] code, input bit held);
    int strobe_cycles;
    strobe_cycles = held ? HOLD_HOST_CYCLES + random_below(88) : 1 + random_below(HOLD_HOST_CYCLES - 4);
    repeat (200 + random_below(350)) @(posedge host_clk);
    code_old = trim;
    code_new = code;
    write_open = 1'b1;
    drive(1'b1, code);
    if (switch_in_write) begin
      half_req = switch_to;
      switch_in_write = 0;
    end
    for (int cycle = 1; cycle < HOLD_HOST_CYCLES || cycle < strobe_cycles; cycle++) begin
      @(posedge host_clk);
      if (cycle == strobe_cycles) drive(1'b0, code);
    end
    @(posedge host_clk);
    drive(1'b0, 4'(random_below(16)));
    repeat (5) @(posedge clk);
    #1;
    if (held && trim !== code)
      fail($sformatf("a held write of %b over %b left %b", code, code_old, trim));
    if (!held) begin
      if (trim !== code && trim !== code_old)
        fail($sformatf("a short write of %b over %b left %b", code, code_old, trim));
      if (trim === code) stored_short++;
      else lost_short++;
    end
    write_open = 1'b0;
  endtask

  task automatic writes(input int count);
    logic [3:0] code;
    for (int index = 0; index < count; index++) begin
      do code = 4'(random_below(16)); while (code == trim);
      write(code, random_below(2) == 0);
    end
  endtask

  // writes before, across and after a switch of the rate
  int switches_asked = 0;

  task automatic switch_rate(input logic rate_half);
    int count_before;
    count_before = switches;
    switches_asked++;
    writes(SWITCH_WRITES);
    switch_to = rate_half;
    switch_in_write = 1;
    writes(1);
    if (half !== rate_half || switches != count_before + 1)
      fail($sformatf("half is %b after a write that asked for %b", half, rate_half));
    writes(SWITCH_WRITES);
  endtask

  // switches there and back with the filter off, each requested at a random point of the macro clock
  task automatic switch_idle(input int count);
    for (int index = 0; index < 2 * count; index++) begin
      repeat (100 + random_below(400)) @(posedge host_clk);
      half_req = !half_req;
      switches_asked++;
      repeat (5) @(posedge clk);
    end
  endtask

  // amplitude, phase and offset of a sine sampled a whole number of periods
  real samples[0:TONE_SAMPLES-1];

  task automatic fit(input real step_ns, output real amplitude, output real phase, output real offset,
                     output real residual);
    real in_phase = 0.0, quadrature = 0.0, sum = 0.0, error = 0.0, model_value, angle;
    for (int index = 0; index < TONE_SAMPLES; index++) begin
      angle = 2.0 * PI * TONE_HZ * index * step_ns * 1e-9;
      in_phase += samples[index] * $sin(angle);
      quadrature += samples[index] * $cos(angle);
      sum += samples[index];
    end
    in_phase = 2.0 * in_phase / TONE_SAMPLES;
    quadrature = 2.0 * quadrature / TONE_SAMPLES;
    offset = sum / TONE_SAMPLES;
    amplitude = $sqrt(in_phase * in_phase + quadrature * quadrature);
    phase = $atan2(quadrature, in_phase);
    for (int index = 0; index < TONE_SAMPLES; index++) begin
      angle = 2.0 * PI * TONE_HZ * index * step_ns * 1e-9;
      model_value = offset + in_phase * $sin(angle) + quadrature * $cos(angle);
      error += (samples[index] - model_value) ** 2;
    end
    residual = $sqrt(error / TONE_SAMPLES);
  endtask

  task automatic check_fit;
    real amplitude, phase, offset, residual;
    for (int index = 0; index < TONE_SAMPLES; index++)
      samples[index] = 0.3 + 0.123 * $sin(2.0 * PI * TONE_HZ * index * CLK_PERIOD * 1e-9 + 0.7)
                       + (index % 2 ? 1e-3 : -1e-3);
    fit(CLK_PERIOD, amplitude, phase, offset, residual);
    if (magnitude(amplitude - 0.123) > 1e-9 || magnitude(phase - 0.7) > 1e-9 || magnitude(offset - 0.3) > 1e-9
        || magnitude(residual - 1e-3) > 1e-9)
      fail($sformatf("the sine fit gives %g V, %g rad, %g V and %g V for 0.123, 0.7, 0.3 and 0.001",
                     amplitude, phase, offset, residual));
  endtask

  // vout read in phase 2, 2.5 us before the rising edge of filter_clk, from the first phase 2 after ready
  task automatic check_tone;
    real amplitude, phase, offset, residual, gain_db, expected, period;
    logic rate_half;
    int unready = 0;
    wait_ready();
    rate_half = half;
    period = macro_period(rate_half);
    expected = rate_half ? expected_half_db : expected_db;
    @(negedge filter_clk);
    for (int index = 0; index < TONE_SAMPLES; index++) begin
      #(period / 2 - 2500.0);
      samples[index] = vout;
      if (ready !== 1'b1 || half !== rate_half) unready++;
      @(negedge filter_clk);
    end
    if (unready > 0)
      fail($sformatf("ready was low or the rate moved at %0d of the %0d samples of the tone", unready, TONE_SAMPLES));
    fit(period, amplitude, phase, offset, residual);
    gain_db = 20.0 * $log10(amplitude / TONE_V);
    $display("1 kHz tone at the %s rate, trim %b: gain %.4f dB against %.4f dB, offset %.2f mV, residual %.3f %% of vin",
             rate_name(rate_half), trim, gain_db, expected, 1e3 * (offset - AGND), 100.0 * residual / TONE_V);
    if (magnitude(gain_db - expected) > GAIN_TOLERANCE_DB)
      fail($sformatf("1 kHz gain %.4f dB at the %s rate, expected %.4f dB within %.2f dB", gain_db,
                     rate_name(rate_half), expected, GAIN_TOLERANCE_DB));
    if (magnitude(offset - AGND) > OFFSET_LIMIT_V) fail($sformatf("vout sits %.2f mV off agnd", 1e3 * (offset - AGND)));
    if (residual > RESIDUAL_LIMIT * TONE_V)
      fail($sformatf("vout departs from a 1 kHz sine by %.3f %% of vin", 100.0 * residual / TONE_V));
  endtask

  task automatic wait_ready;
    for (int cycle = 0; cycle < 4 * SETTLE_PERIODS && ready !== 1'b1; cycle++) @(posedge clk);
    #1;
    if (ready !== 1'b1) fail($sformatf("ready is still low %0d clk cycles on", 4 * SETTLE_PERIODS));
  endtask

  task automatic check_idle(input string when);
    repeat (3) @(negedge clk);
    #10000;
    if (magnitude(vout - AGND) > 1e-9) fail($sformatf("vout is %.6f V with en low, %s", vout, when));
  endtask

  initial begin
    if (!$value$plusargs("gain_db=%f", expected_db)) $fatal(1, "ctrl_bench: no +gain_db=DB given");
    if (!$value$plusargs("gain_half_db=%f", expected_half_db)) $fatal(1, "ctrl_bench: no +gain_half_db=DB given");
    check_fit();

    // reset
    #61300 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    if (trim !== 4'b1000 || en !== 1'b0 || half !== 1'b0 || ready !== 1'b0)
      fail($sformatf("after reset trim is %b, en %b, half %b and ready %b, not 1000, 0, 0 and 0", trim, en, half,
                     ready));
    monitor = 1'b1;
    check_idle("after reset");

    // writes with the filter off, then the filter on
    writes(WRITES / 2);
    @(posedge host_clk) en_req = 1'b1;
    check_tone();

    // a drop of en_req for 11.5 us across one rising clk edge, then off
    @(posedge clk);
    en_falls = 0;
    repeat (80) @(posedge host_clk);
    en_req = 1'b0;
    repeat (40) @(posedge host_clk);
    en_req = 1'b1;
    repeat (4) @(posedge clk);
    if (en_falls != 1) fail($sformatf("the drop of en_req made en fall %0d times, not once", en_falls));
    wait_ready();
    repeat (80) @(posedge host_clk);
    en_req = 1'b0;
    check_idle("after en_req fell");
    switch_idle(8);

    // writes with the filter on, settling again at the last code
    @(posedge host_clk) en_req = 1'b1;
    writes(WRITES / 2);
    repeat (SETTLE_PERIODS) @(posedge clk);
    check_tone();

    // to the half rate while running
    switch_rate(1'b1);
    check_tone();

    // the enable at the half rate, and back to the full rate before ready
    repeat (80) @(posedge host_clk);
    en_req = 1'b0;
    check_idle("at the half rate");
    @(posedge host_clk) en_req = 1'b1;
    repeat (20) @(posedge filter_clk);
    switch_rate(1'b0);
    check_tone();

    // to the half rate once more, and off
    switch_rate(1'b1);
    check_tone();
    en_req = 1'b0;
    repeat (8) @(posedge clk);

    $display("short strobes: %0d stored, %0d lost", stored_short, lost_short);
    $display("rate switches: %0d", switches);
    if (switches != switches_asked)
      fail($sformatf("the rate switched %0d times, not %0d", switches, switches_asked));
    if (stored_short == 0 || lost_short == 0) fail("the short strobes did not reach both outcomes");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
