// Tone bench of the model: vin at each falling clk edge and vout at each rising one, written to +out=FILE.
// +half runs it at the half rate, on a 20 kHz clock.
`timescale 1ns / 1ps

module sc_lowpass_model_tb;

  localparam real FULL_PERIOD_NS = 25000.0;
  localparam real PI = 3.14159265358979;

  logic clk = 1'b1;
  logic en = 1'b1;
  logic half = 1'b0;
  real period_ns = FULL_PERIOD_NS;
  bit configured = 0;
  logic [3:0] trim = 4'd8;
  real vin, vout;
  real agnd = 0.45;
  real frequency[0:1], amplitude[0:1], offset;
  real stop_ns;
  int code, fd;
  string path;

  sc_lowpass_model dut (.clk(clk), .en(en), .half(half), .trim(trim), .vin(vin), .vout(vout));

  function automatic real plusarg_real(string name, real default_value);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return default_value;
  endfunction

  function automatic real signal(real time_ns);
    return agnd + offset + amplitude[0] * $sin(2.0 * PI * frequency[0] * time_ns * 1e-9)
                + amplitude[1] * $sin(2.0 * PI * frequency[1] * time_ns * 1e-9);
  endfunction

  initial begin
    if (!$value$plusargs("out=%s", path)) $fatal(1, "sc_lowpass_model_tb: no +out=FILE given");
    frequency[0] = plusarg_real("frequency", 1e3);
    amplitude[0] = plusarg_real("amplitude", 0.25);
    frequency[1] = plusarg_real("frequency2", 0.0);
    amplitude[1] = plusarg_real("amplitude2", 0.0);
    offset = plusarg_real("offset", 0.0);
    agnd = plusarg_real("agnd", 0.45);
    stop_ns = plusarg_real("stop", 1.76e-3) * 1e9;
    if ($value$plusargs("trim=%d", code)) trim = code;
    if ($test$plusargs("disable")) en = 1'b0;
    if ($test$plusargs("half")) begin
      half = 1'b1;
      period_ns = 2.0 * FULL_PERIOD_NS;
    end
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "sc_lowpass_model_tb: cannot write %s", path);
    vin = signal(0.0);
    configured = 1;
  end

  // vin moves on a 50 ns grid that falls between clock edges, so the model and the bench read the same value
  initial begin
    #25;
    forever begin
      vin = signal($realtime);
      #50;
    end
  end

  // clk starts high, as in the transistor benches
  initial begin
    wait (configured);
    forever #(period_ns / 2) clk = ~clk;
  end

  always @(negedge clk) $fdisplay(fd, "fall %.6f %.9f", $realtime, vin);
  always @(posedge clk) $fdisplay(fd, "rise %.6f %.9f", $realtime, vout);

  initial begin
    #1;
    #(stop_ns);
    $fclose(fd);
    $finish;
  end

endmodule
