// Reset test for the controller: counts outputs left X or Z after reset
`timescale 1ns / 10ps

module controller_reset_tb;

  logic       clk;
  logic       rst_n;
  logic [1:0] op;
  logic       pd_req;
  logic [3:0] a;
  logic [3:0] b;

  logic pre, rd_en, wr_en, en_b, pg_en, same, ready;

  int unknown_outputs = 0;

  controller dut (
    .CLK    (clk),
    .RST_N  (rst_n),
    .OP     (op),
    .PD_REQ (pd_req),
    .A      (a),
    .B      (b),
    .PRE    (pre),
    .RD_EN  (rd_en),
    .WR_EN  (wr_en),
    .EN_B   (en_b),
    .PG_EN  (pg_en),
    .SAME   (same),
    .READY  (ready)
  );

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
  endtask

  task automatic cycle();
    #5 clk = 1'b1;
    #5 clk = 1'b0;
  endtask

  initial begin
    // every input unknown, then reset alone
    clk    = 1'bx;
    rst_n  = 1'bx;
    op     = 2'bxx;
    pd_req = 1'bx;
    a      = 4'bxxxx;
    b      = 4'bxxxx;
    #10 rst_n = 1'b0;
    #5 check("in reset, inputs unknown");

    // inputs idle, clock running, reset held
    clk    = 1'b0;
    op     = 2'd0;
    pd_req = 1'b0;
    a      = 4'd3;
    b      = 4'd12;
    repeat (2) cycle();
    #2 check("in reset, clock low");
    #5 clk = 1'b1;
    #2 check("in reset, clock high");
    #3 clk = 1'b0;

    // release, then idle cycles
    #3 rst_n = 1'b1;
    repeat (3) cycle();
    #2 check("idle after reset, clock low");
    #5 clk = 1'b1;
    #2 check("idle after reset, clock high");
    #3 clk = 1'b0;

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
