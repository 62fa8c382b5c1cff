// Model of the transistor slice in benches/model.py: one read of rows 0 and 1 on four columns that
// store (1, 1), (0, 1), (1, 0) and (0, 0), every other cell 0. It prints the access time from the
// wordlines to the last output and the count of wrong outputs.
`timescale 1ns / 1ps

module model_tb;
  import column_params::lookup;

  localparam int COLUMNS = 4;
  localparam logic [COLUMNS-1:0] ROW0 = 4'b0101;  // column 0 is bit 0
  localparam logic [COLUMNS-1:0] ROW1 = 4'b0011;
  localparam real START_NS = 20.0;

  logic [15:0] rwl = '0, wwl = '0;
  logic [COLUMNS-1:0] wbl = '0;
  logic pre_b = 0, dwl = 0, same = 0, pg_en = 1, iso = 0, shut = 0;
  logic [COLUMNS-1:0] y_and, y_nand, y_or, y_nor, y_xor, sae;
  real last_change;
  string params;

  for (genvar c = 0; c < COLUMNS; c++) begin : columns
    column_model #(.SEED(c + 1)) column (
      .rwl, .wwl, .wbl(wbl[c]), .pre_b, .dwl, .same, .pg_en, .iso, .shut, .sae(sae[c]),
      .y_and(y_and[c]), .y_nand(y_nand[c]), .y_or(y_or[c]), .y_nor(y_nor[c]), .y_xor(y_xor[c]));
  end

  always @(y_and, y_nand, y_or, y_nor, y_xor) last_change = $realtime;

  initial begin
    real t_rwl, t_dwl, t_pre, rwl_at;
    int errors;
    if (!$value$plusargs("column_params=%s", params)) $fatal(1, "model_tb: no +column_params=FILE");
    t_rwl = lookup(params, "t_rwl_ns");
    t_dwl = lookup(params, "t_dwl_ns");
    t_pre = lookup(params, "t_pre_ns");

    // rows 0 and 1 from the slice, the others 0
    for (int row = 0; row < 16; row++) begin
      wbl = row == 0 ? ROW0 : row == 1 ? ROW1 : '0;
      wwl[row] = 1;
      #0.5 wwl[row] = 0;
      #0.5;
    end

    // read enable at START_NS; each line follows at its fitted delay
    #(START_NS - $realtime);
    fork
      #(t_pre) pre_b = 1;
      #(t_rwl) rwl[1:0] = 2'b11;
      #(t_dwl) dwl = 1;
    join
    rwl_at = START_NS + t_rwl;
    #5;

    errors = 0;
    for (int c = 0; c < COLUMNS; c++) begin
      logic a, b;
      a = ROW0[c];
      b = ROW1[c];
      errors += (y_and[c] !== (a & b)) + (y_nand[c] !== !(a & b)) + (y_or[c] !== (a | b))
              + (y_nor[c] !== !(a | b)) + (y_xor[c] !== (a ^ b));
    end
    $display("t_access_ns = %.4f", last_change - rwl_at);
    $display("errors = %0d", errors);
    $finish;
  end
endmodule
