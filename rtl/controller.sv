// The controller turns the host's operation code into the macro's precharge, wordline and decoder
// enables, one operation per clock cycle. The operation is caught in latches that are open while
// CLK is low and then gated with CLK, as in a clock gate, so the enables are clean pulses during
// CLK high and a host changing OP just after the rising edge cannot disturb them. One flip-flop
// holds the power-down state, and the power gate is released through gates as soon as PD_REQ falls.
module controller (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic [1:0] OP,
  input  logic       PD_REQ,
  input  logic [3:0] A,
  input  logic [3:0] B,
  output logic       PRE,
  output logic       RD_EN,
  output logic       WR_EN,
  output logic       EN_B,
  output logic       PG_EN,
  output logic       SAME,
  output logic       READY
);

  localparam logic [1:0] OP_READ    = 2'd1;
  localparam logic [1:0] OP_COMPUTE = 2'd2;
  localparam logic [1:0] OP_WRITE   = 2'd3;

  logic pd_q;
  logic power_down;
  logic issue;
  logic rd_next, wr_next, cmp_next;
  logic rd_latched, wr_latched, cmp_latched;

  // power-down state
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) pd_q <= 1'b0;
    else        pd_q <= PD_REQ;
  end

  assign power_down = pd_q & PD_REQ;

  // operation decode
  always_comb begin
    issue    = !PD_REQ && !pd_q;
    rd_next  = issue && (OP == OP_READ || OP == OP_COMPUTE);
    wr_next  = issue && (OP == OP_WRITE);
    cmp_next = issue && (OP == OP_COMPUTE);
  end

  // operation latches, open while CLK is low
  always_latch begin
    if (!RST_N) begin
      rd_latched  = 1'b0;
      wr_latched  = 1'b0;
      cmp_latched = 1'b0;
    end else if (!CLK) begin
      rd_latched  = rd_next;
      wr_latched  = wr_next;
      cmp_latched = cmp_next;
    end
  end

  // macro enables
  assign RD_EN = CLK & rd_latched;
  assign WR_EN = CLK & wr_latched;
  assign EN_B  = cmp_latched;
  assign PRE   = (CLK & rd_latched) | power_down;
  assign PG_EN = !power_down;
  assign READY = !pd_q;

  // A and B settle at the rising edge, so SAME follows them combinationally and is steady well
  // before the sense amplifiers latch it.
  assign SAME = rd_latched & (!cmp_latched | (A == B));

endmodule
