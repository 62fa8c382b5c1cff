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

  // State codes: bit 1 is isolation (deep sleep and shut-down), and each requested bit leaves out
  // one mode, so ISO is a flip-flop output and the decode of PD_MODE stays small.
  localparam logic [1:0] STATE_ACTIVE = 2'b00;
  localparam logic [1:0] STATE_LIGHT  = 2'b01;
  localparam logic [1:0] STATE_SHUT   = 2'b10;
  localparam logic [1:0] STATE_DEEP   = 2'b11;

  logic [1:0] state;
  logic       asleep;
  logic       power_down;
  logic       issue;
  logic       rd_next, wr_next, cmp_next;
  logic       rd_latched, wr_latched, cmp_latched;

  // requested state
  // Kept as its own net so that synthesis leaves RST_N as a direct input of the gates that drive
  // the flip-flops' set and reset. A hazard on those pins would flip the state while RST_N is high.
  (* keep *) logic [1:0] requested;

  always_comb begin
    if (!PD_REQ)                    requested = STATE_ACTIVE;
    else if (PD_MODE == MODE_LIGHT) requested = STATE_LIGHT;
    else if (PD_MODE == MODE_SHUT)  requested = STATE_SHUT;
    else                            requested = STATE_DEEP;
  end

  // power-down state, loaded asynchronously during reset
  logic [1:0] set_n, reset_n;

  assign set_n   = ~({2{~RST_N}} & requested);
  assign reset_n = ~({2{~RST_N}} & ~requested);

  for (genvar bit_index = 0; bit_index < 2; bit_index++) begin : state_flop
    always_ff @(posedge CLK or negedge set_n[bit_index] or negedge reset_n[bit_index]) begin
      if (!set_n[bit_index])        state[bit_index] <= 1'b1;
      else if (!reset_n[bit_index]) state[bit_index] <= 1'b0;
      else                          state[bit_index] <= requested[bit_index];
    end
  end

  assign asleep = state != STATE_ACTIVE;
  assign power_down = asleep & PD_REQ;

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
  assign ISO   = state[1];
  assign SLEEP = state[1] & PD_REQ;
  assign SHUT  = (state == STATE_SHUT) & PD_REQ;

  // A and B settle at the rising edge, so SAME follows them combinationally and is steady well
  // before the sense amplifiers latch it.
  assign SAME = rd_latched & (!cmp_latched | (A == B));

endmodule
