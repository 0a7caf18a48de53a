`timescale 1ns / 1ps

module ctrl_reset;

  localparam real CLK_PERIOD = 25000.0;

  logic       clk = 1'b0;
  logic       clk_run = 1'b0;
  logic       rst_n;
  logic       en_req;
  logic       half_req;
  logic       trim_we;
  logic [3:0] trim_d;
  logic       filter_clk;
  logic       en;
  logic       half;
  logic [3:0] trim;
  logic       ready;

  logic       armed = 1'b0;
  logic [7:0] seen_unknown = '0;
  wire  [7:0] outputs = {filter_clk, half, ready, en, trim};

  sc_ctrl dut (.*);

  always #(CLK_PERIOD / 2) if (clk_run) clk = ~clk;

  function automatic string name(input int bit_index);
    if (bit_index == 7) return "filter_clk";
    if (bit_index == 6) return "half";
    if (bit_index == 5) return "ready";
    if (bit_index == 4) return "en";
    return $sformatf("trim[%0d]", bit_index);
  endfunction

  // any unknown bit, at any instant once reset has been asserted
  task automatic check(input string where);
    for (int bit_index = 0; bit_index < 8; bit_index++)
      if ($isunknown(outputs[bit_index]) && !seen_unknown[bit_index]) begin
        seen_unknown[bit_index] = 1'b1;
        $display("unknown output %s = %b at %0t ns, %s", name(bit_index), outputs[bit_index], $time, where);
      end
  endtask

  always @(outputs) if (armed) #0 check("on a change");
  always @(negedge clk) if (armed) check("at a falling clk edge");

  task automatic write_trim(input logic [3:0] code);
    @(posedge clk) #3100;
    trim_d  = code;
    trim_we = 1'b1;
    repeat (4) @(posedge clk);
    #1700 trim_we = 1'b0;
  endtask

  initial begin
    // power-up: unknown inputs, clock stopped, then reset alone
    rst_n    = 1'bx;
    en_req   = 1'bx;
    half_req = 1'bx;
    trim_we  = 1'bx;
    trim_d   = 4'bxxxx;
    #5000 rst_n = 1'b0;
    #10 armed = 1'b1;
    check("with reset asserted and no clock");

    // clock running under reset, inputs still unknown
    #20000 clk_run = 1'b1;
    repeat (8) @(posedge clk);
    check("after eight clk cycles in reset");

    // release off the clk edges with quiet inputs
    en_req   = 1'b0;
    half_req = 1'b0;
    trim_we  = 1'b0;
    trim_d   = 4'b0000;
    repeat (2) @(posedge clk);
    #7300 rst_n = 1'b1;
    repeat (20) @(posedge clk);

    // enable, settle, write
    #4400 en_req = 1'b1;
    repeat (80) @(posedge clk);
    write_trim(4'b0101);
    repeat (10) @(posedge clk);

    // the half rate, settled, then reset while it runs
    #6200 half_req = 1'b1;
    repeat (140) @(posedge clk);
    write_trim(4'b0011);
    repeat (10) @(posedge clk);

    // reset while running, then release with the enable still requested
    #9100 rst_n = 1'b0;
    #10 check("at reset while running");
    repeat (5) @(posedge clk);
    #12100 rst_n = 1'b1;
    repeat (80) @(posedge clk);
    #3700 half_req = 1'b0;
    repeat (80) @(posedge clk);
    #5000 en_req = 1'b0;
    repeat (10) @(posedge clk);

    $display("unknown_outputs = %0d", $countones(seen_unknown));
    $finish;
  end

endmodule
