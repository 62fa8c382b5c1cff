// Reset test for the controller: outputs left X or Z, and outputs that differ from the requested mode
`timescale 1ns / 10ps

module controller_reset_tb;

  logic       clk;
  logic       rst_n;
  logic [1:0] op;
  logic       pd_req;
  logic [1:0] pd_mode;
  logic [3:0] a;
  logic [3:0] b;

  logic pre, rd_en, wr_en, en_b, pg_en, same, ready, iso, sleep, shut;

  // clock gate of the macro: the enable is caught while CLK is low
  logic gate_open;
  wire  clk_gated = clk & gate_open;

  always @(clk, pg_en)
    if (clk !== 1'b1) gate_open <= pg_en;

  int unknown_outputs = 0;
  int wrong_outputs = 0;
  int ready_changes = 0;
  int pg_en_changes = 0;

  controller dut (
    .CLK     (clk_gated),
    .RST_N   (rst_n),
    .OP      (op),
    .PD_REQ  (pd_req),
    .PD_MODE (pd_mode),
    .A       (a),
    .B       (b),
    .PRE     (pre),
    .RD_EN   (rd_en),
    .WR_EN   (wr_en),
    .EN_B    (en_b),
    .PG_EN   (pg_en),
    .SAME    (same),
    .READY   (ready),
    .ISO     (iso),
    .SLEEP   (sleep),
    .SHUT    (shut)
  );

  always @(ready) ready_changes++;
  always @(pg_en) pg_en_changes++;

  task automatic check_output(input string name, input logic value, input string phase);
    if (value !== 1'b0 && value !== 1'b1) begin
      unknown_outputs++;
      $display("unknown %s = %b %s at %0t", name, value, phase, $time);
    end
  endtask

  task automatic check(input string phase);
    check_output("PRE", pre, phase);
    check_output("RD_EN", rd_en, phase);
    check_output("WR_EN", wr_en, phase);
    check_output("EN_B", en_b, phase);
    check_output("PG_EN", pg_en, phase);
    check_output("SAME", same, phase);
    check_output("READY", ready, phase);
    check_output("ISO", iso, phase);
    check_output("SLEEP", sleep, phase);
    check_output("SHUT", shut, phase);
  endtask

  // expected outputs with no operation in flight, for a state that is a power-down or active
  task automatic check_state(input logic down, input logic [1:0] mode, input logic request, input string phase);
    logic isolated;
    logic [9:0] seen, wanted;
    isolated = down && mode != 2'd1;
    seen = {pre, rd_en, wr_en, en_b, pg_en, same, ready, iso, sleep, shut};
    wanted = {down && request, 3'b000, !(down && request), 1'b0, !down, isolated, isolated && request,
              down && mode == 2'd2 && request};
    check(phase);
    if (seen !== wanted) begin
      wrong_outputs++;
      $display("wrong outputs %b, expected %b (PRE RD_EN WR_EN EN_B PG_EN SAME READY ISO SLEEP SHUT) %s at %0t",
               seen, wanted, phase, $time);
    end
  endtask

  task automatic cycle();
    #5 clk = 1'b1;
    #5 clk = 1'b0;
  endtask

  // reset in one mode with PD_REQ high or low, the clock running or stopped, then its release
  task automatic reset_in_mode(input logic [1:0] mode, input logic request, input logic running);
    string phase;
    int ready_before, pg_en_before;
    phase = $sformatf("mode %0d, PD_REQ %b, clock %s", mode, request, running ? "running" : "stopped");

    #2 rst_n = 1'b0;
    #1 pd_mode = mode;
    pd_req = request;
    if (running) repeat (2) cycle();
    else #20;
    #2 check_state(request, mode, request, {"in reset, ", phase});

    // another mode requested during reset
    if (request) begin
      pd_mode = mode + 2'd1;
      #2 check_state(1'b1, mode + 2'd1, 1'b1, {"in reset after a mode change, ", phase});
      pd_mode = mode;
      #2 check_state(1'b1, mode, 1'b1, {"in reset after a mode change back, ", phase});
    end

    // release: READY and PG_EN must not move
    ready_before = ready_changes;
    pg_en_before = pg_en_changes;
    #3 rst_n = 1'b1;
    if (running) repeat (2) cycle();
    else #20;
    #2 check_state(request, mode, request, {"after release, ", phase});
    if (ready_changes != ready_before || pg_en_changes != pg_en_before) begin
      wrong_outputs++;
      $display("READY or PG_EN moved at the release, %s at %0t", phase, $time);
    end

    // wake-up: PG_EN at once, READY on the next rising edge
    if (request) begin
      pd_req = 1'b0;
      #1 check_state(1'b1, mode, 1'b0, {"after PD_REQ fell, ", phase});
      cycle();
      #2 check_state(1'b0, mode, 1'b0, {"after wake-up, ", phase});
    end
  endtask

  initial begin
    // every input unknown, then reset alone
    // PD_REQ is held low, because during reset the state follows it by design.
    clk     = 1'bx;
    rst_n   = 1'bx;
    op      = 2'bxx;
    pd_req  = 1'b0;
    pd_mode = 2'bxx;
    a       = 4'bxxxx;
    b       = 4'bxxxx;
    #10 rst_n = 1'b0;
    #5 check("in reset, inputs unknown");

    // inputs idle, clock running, reset held
    clk     = 1'b0;
    op      = 2'd0;
    pd_req  = 1'b0;
    pd_mode = 2'd0;
    a       = 4'd3;
    b       = 4'd12;
    repeat (2) cycle();
    #2 check_state(1'b0, 2'd0, 1'b0, "in reset, clock low");
    #5 clk = 1'b1;
    #2 check_state(1'b0, 2'd0, 1'b0, "in reset, clock high");
    #3 clk = 1'b0;

    // release, then idle cycles
    #3 rst_n = 1'b1;
    repeat (3) cycle();
    #2 check_state(1'b0, 2'd0, 1'b0, "idle after reset, clock low");
    #5 clk = 1'b1;
    #2 check("idle after reset, clock high");
    #3 clk = 1'b0;

    // reset in every mode
    for (int mode = 0; mode < 4; mode++)
      for (int request = 0; request < 2; request++)
        for (int running = 0; running < 2; running++)
          reset_in_mode(mode, request, running);

    $display("wrong_outputs = %0d", wrong_outputs);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
