// The controller turns the host's operation code into the macro's precharge, wordline and decoder
// enables, one operation per clock cycle, and keeps the power-down state in two flip-flops (active,
// deep sleep, light sleep, shut-down). Its clock is the macro's gated clock, which stops during a
// power-down, so PD_REQ falling opens the power gate, the header and the clock gate through gates,
// and the first rising edge after that returns the state to active. While RST_N is low the state
// follows PD_REQ and PD_MODE through the flip-flops' asynchronous set and reset, so a reset never
// wakes a macro that the host holds in power-down.
module controller (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic [1:0] OP,
  input  logic       PD_REQ,
  input  logic [1:0] PD_MODE,
  input  logic [3:0] A,
  input  logic [3:0] B,
  output logic       PRE,
  output logic       RD_EN,
  output logic       WR_EN,
  output logic       EN_B,
  output logic       PG_EN,
  output logic       SAME,
  output logic       READY,
  output logic       ISO,
  output logic       SLEEP,
  output logic       SHUT
);

  localparam logic [1:0] OP_READ    = 2'd1;
  localparam logic [1:0] OP_COMPUTE = 2'd2;
  localparam logic [1:0] OP_WRITE   = 2'd3;

  localparam logic [1:0] MODE_LIGHT = 2'd1;
  localparam logic [1:0] MODE_SHUT  = 2'd2;

  // The state is two bits: iso_state is set in deep sleep and shut-down, retain_state in deep and
  // light sleep, and both are clear when active. ISO is then a flip-flop output, and each bit's
  // request leaves out one mode.
  logic iso_state, retain_state;
  logic asleep;
  logic power_down;
  logic issue;
  logic rd_next, wr_next, cmp_next;
  logic rd_latched, wr_latched, cmp_latched;

  // requested state
  // Kept as nets of their own so that synthesis leaves RST_N as a direct input of the gates that
  // drive the flip-flops' set and reset. A hazard on those pins would flip the state while RST_N
  // is high.
  (* keep *) logic iso_request, retain_request;

  assign iso_request    = PD_REQ && PD_MODE != MODE_LIGHT;
  assign retain_request = PD_REQ && PD_MODE != MODE_SHUT;

  // power-down state, loaded asynchronously during reset
  logic iso_set_n, iso_reset_n, retain_set_n, retain_reset_n;

  assign iso_set_n      = RST_N || !iso_request;
  assign iso_reset_n    = RST_N || iso_request;
  assign retain_set_n   = RST_N || !retain_request;
  assign retain_reset_n = RST_N || retain_request;

  always_ff @(posedge CLK or negedge iso_set_n or negedge iso_reset_n) begin
    if (!iso_set_n)        iso_state <= 1'b1;
    else if (!iso_reset_n) iso_state <= 1'b0;
    else                   iso_state <= iso_request;
  end

  always_ff @(posedge CLK or negedge retain_set_n or negedge retain_reset_n) begin
    if (!retain_set_n)        retain_state <= 1'b1;
    else if (!retain_reset_n) retain_state <= 1'b0;
    else                      retain_state <= retain_request;
  end

  assign asleep = iso_state || retain_state;
  assign power_down = asleep && PD_REQ;

  // operation decode
  always_comb begin
    issue    = !PD_REQ && !asleep;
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

  // power switches and handshake
  assign PG_EN = !power_down;
  assign READY = !asleep;
  assign ISO   = iso_state;
  assign SLEEP = iso_state & PD_REQ;
  assign SHUT  = iso_state & !retain_state & PD_REQ;

  // A and B settle at the rising edge, so SAME follows them combinationally and is steady well
  // before the sense amplifiers latch it.
  assign SAME = rd_latched & (!cmp_latched | (A == B));

endmodule
