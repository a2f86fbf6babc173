// Cultrim start-up controller

module cultrim_ctl (
  input  logic       clk,
  input  logic       en,
  input  logic       cmp,
  input  logic       fast,
  input  logic [3:0] code,
  output logic [3:0] dcode,
  output logic       boost,
  output logic       ready
);

  logic       gclk;
  logic [1:0] sync;
  logic       rst_n;
  logic       boost_rst_n;
  logic       started;
  logic       boost_q;
  logic [7:0] count;
  logic       cmp_seen;
  logic       ready_q;

  // Gate the clock with EN
  sg13g2_lgcp_1 clock_gate (.CLK(clk), .GATE(en), .GCLK(gclk));

  // Synchronise the release of reset
  always_ff @(posedge gclk or negedge en)
    if (!en) sync <= 2'b00;
    else     sync <= {sync[0], 1'b1};

  assign rst_n = sync[1];

  // Clear BOOST at once on a comparator crossing, which the flow times as
  // recovery and removal against the gated clock
  assign boost_rst_n = rst_n & ~cmp;

  // Enter BOOST once after reset, leave it after 256 cycles
  always_ff @(posedge gclk or negedge boost_rst_n)
    if (!boost_rst_n)            boost_q <= 1'b0;
    else if (!started)           boost_q <= 1'b1;
    else if (count == 8'd255)    boost_q <= 1'b0;

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) started <= 1'b0;
    else        started <= 1'b1;

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n)       count <= 8'd0;
    else if (boost_q) count <= count + 8'd1;

  // Raise READY on two consecutive comparator samples
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      cmp_seen <= 1'b0;
      ready_q  <= 1'b0;
    end else begin
      cmp_seen <= cmp;
      if (cmp_seen && cmp) ready_q <= 1'b1;
    end

  // Drive the DAC without a clock in the path
  assign boost = en & fast & boost_q;
  assign dcode = boost ? 4'd15 : code;
  assign ready = en & ready_q;

endmodule
