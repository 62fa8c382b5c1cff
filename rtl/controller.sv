// The controller turns the host's operation code into the macro's precharge, wordline and decoder
// enables, one operation per clock cycle, and keeps the power-down state in two flip-flops (active,
// deep sleep, light sleep, shut-down). Its clock is the macro's gated clock, which stops during a
// power-down, so PD_REQ falling opens the power gate, the header and the clock gate through gates,
// and the first rising edge after that returns the state to active. While RST_N is low the state
// follows PD_REQ and PD_MODE through the flip-flops' asynchronous set and reset, so a reset never
// wakes a macro that the host holds in power-down. The state sits on VDD and the operation
// sequencing on VDDP, which is off in deep sleep and shut-down.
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

  logic active;
  logic read_n;

  controller_state state (
    .CLK     (CLK),
    .RST_N   (RST_N),
    .PD_REQ  (PD_REQ),
    .PD_MODE (PD_MODE),
    .read_n  (read_n),
    .active  (active),
    .PRE     (PRE),
    .PG_EN   (PG_EN),
    .READY   (READY),
    .ISO     (ISO),
    .SLEEP   (SLEEP),
    .SHUT    (SHUT)
  );

  controller_sequencer sequencer (
    .CLK    (CLK),
    .RST_N  (RST_N),
    .OP     (OP),
    .PD_REQ (PD_REQ),
    .active (active),
    .A      (A),
    .B      (B),
    .read_n (read_n),
    .RD_EN  (RD_EN),
    .WR_EN  (WR_EN),
    .EN_B   (EN_B),
    .SAME   (SAME)
  );

endmodule

// power-down state, on VDD
module controller_state (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       PD_REQ,
  input  logic [1:0] PD_MODE,
  input  logic       read_n,
  output logic       active,
  output logic       PRE,
  output logic       PG_EN,
  output logic       READY,
  output logic       ISO,
  output logic       SLEEP,
  output logic       SHUT
);

  localparam logic [1:0] MODE_LIGHT = 2'd1;
  localparam logic [1:0] MODE_SHUT  = 2'd2;

  // The state is two bits: iso_state is set in deep sleep and shut-down, retain_state in deep and
  // light sleep, and both are clear when active. ISO is then a flip-flop output, and each bit's
  // request leaves out one mode.
  logic iso_state, retain_state;
  logic asleep;
  logic power_down;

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

  // isolation of the sequencer
  // read_n comes from VDDP, which drains in deep sleep and shut-down and is still rising just
  // after release. ISO forces it to "no read", so only the power-down term drives PRE then.
  logic read_isolated_n;

  assign read_isolated_n = read_n || ISO;

  // power switches and handshake
  assign PG_EN  = !power_down;
  assign PRE    = !(PG_EN && read_isolated_n);
  assign READY  = !asleep;
  assign active = !asleep;
  assign ISO    = iso_state;
  assign SLEEP  = iso_state & PD_REQ;
  assign SHUT   = iso_state & !retain_state & PD_REQ;

endmodule

// operation sequencing, on VDDP
module controller_sequencer (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic [1:0] OP,
  input  logic       PD_REQ,
  input  logic       active,
  input  logic [3:0] A,
  input  logic [3:0] B,
  output logic       read_n,
  output logic       RD_EN,
  output logic       WR_EN,
  output logic       EN_B,
  output logic       SAME
);

  localparam logic [1:0] OP_READ    = 2'd1;
  localparam logic [1:0] OP_COMPUTE = 2'd2;
  localparam logic [1:0] OP_WRITE   = 2'd3;

  logic issue;
  logic rd_next, wr_next, cmp_next;
  logic rd_latched, wr_latched, cmp_latched;

  // operation decode
  always_comb begin
    issue    = !PD_REQ && active;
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
  // PRE and RD_EN both follow the one NAND of CLK and the read latch, so the precharge turns off
  // no later than the wordline enable rises.
  assign read_n = !(CLK & rd_latched);
  assign RD_EN  = !read_n;
  assign WR_EN  = CLK & wr_latched;
  assign EN_B   = cmp_latched;

  // A and B settle at the rising edge, so SAME follows them combinationally and is steady well
  // before the sense amplifiers latch it.
  assign SAME = rd_latched & (!cmp_latched | (A == B));

endmodule
