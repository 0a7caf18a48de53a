module sc_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en_req,
  input  logic       trim_we,
  input  logic [3:0] trim_d,
  output logic       en,
  output logic [3:0] trim,
  output logic       ready
);

  localparam logic [3:0] TRIM_RESET = 4'b1000;
  localparam int SETTLE_CYCLES = 64;

  logic [1:0] reset_sync;
  logic       reset_n;
  logic       en_meta, en_sync;
  logic [2:0] write_sync;
  logic [3:0] trim_sample;
  logic [5:0] settle;

  // reset asserted at once, released on clk
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // enable synchroniser
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) {en, en_sync, en_meta} <= '0;
    else          {en, en_sync, en_meta} <= {en_sync, en_meta, en_req};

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

  // ready
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      settle <= '0;
      ready  <= 1'b0;
    end else if (!en_sync) begin
      settle <= '0;
      ready  <= 1'b0;
    end else if (en && !ready) begin
      if (settle == 6'(SETTLE_CYCLES - 1)) ready  <= 1'b1;
      else                                 settle <= settle + 1'b1;
    end

endmodule
