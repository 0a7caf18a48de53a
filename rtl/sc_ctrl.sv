module sc_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en_req,
  input  logic       half_req,
  input  logic       trim_we,
  input  logic [3:0] trim_d,
  output logic       filter_clk,
  output logic       en,
  output logic       half,
  output logic [3:0] trim,
  output logic       ready
);

  localparam logic [3:0] TRIM_RESET = 4'b1000;
  localparam int SETTLE_PERIODS = 64;

  logic [1:0] reset_sync;
  logic       reset_n;
  logic       en_meta, en_sync;
  logic       half_meta, half_sync;
  logic [2:0] write_sync;
  logic [3:0] trim_sample;
  logic       clock_rise, clock_fall;
  logic       boundary;
  logic       switch_rate;
  logic [6:0] settle;
  logic [6:0] settle_last;

  // reset asserted at once, released on clk
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // enable and rate synchronisers
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) {en, en_sync, en_meta} <= '0;
    else          {en, en_sync, en_meta} <= {en_sync, en_meta, en_req};

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) {half_sync, half_meta} <= '0;
    else          {half_sync, half_meta} <= {half_meta, half_req};

  // macro clock
  // filter_clk is the XOR of a flop on each clk edge, so it is never a mux of clk with a divided clock.
  // clock_rise toggles on every rising edge and raises or lowers filter_clk. At full rate clock_fall copies
  // it on the falling edge and lowers filter_clk again; at the half rate clock_fall holds. Only one input of
  // the XOR moves at any edge, half a clk period from the other, so filter_clk cannot glitch.
  assign filter_clk = clock_rise ^ clock_fall;

  // a rising clk edge with filter_clk low starts a macro period at either rate
  assign boundary = clock_rise == clock_fall;
  assign switch_rate = boundary && half_sync != half;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) clock_rise <= 1'b0;
    else          clock_rise <= !clock_rise;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n)   clock_fall <= 1'b0;
    else if (!half) clock_fall <= clock_rise;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)         half <= 1'b0;
    else if (switch_rate) half <= half_sync;

  // trim write
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) write_sync <= '0;
    else          write_sync <= {write_sync[1:0], trim_we};

  // trim_d is sampled on every edge. The sample of the edge on which the synchronised strobe rises, one to
  // two periods after the host raised trim_we, is loaded on the next, so a first stage that resolves a cycle
  // late still leaves a period of the host's three-period hold.
  always_ff @(posedge clk)
    trim_sample <= trim_d;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)                             trim <= TRIM_RESET;
    else if (write_sync[1] && !write_sync[2]) trim <= trim_sample;

  // ready, counted in clk cycles of the 40 kHz clock, 64 macro periods at either rate
  assign settle_last = half ? 7'(2 * SETTLE_PERIODS - 1) : 7'(SETTLE_PERIODS - 1);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      settle <= '0;
      ready  <= 1'b0;
    end else if (!en_sync || switch_rate) begin
      settle <= '0;
      ready  <= 1'b0;
    end else if (en && !ready) begin
      if (settle == settle_last) ready  <= 1'b1;
      else                       settle <= settle + 1'b1;
    end

endmodule
