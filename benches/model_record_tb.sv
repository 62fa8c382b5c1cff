// Long record of the column model over the whole macro width: for each stored pattern it computes
// every pair of rows, every row with itself, and reads every row, and checks all five outputs of
// all 16 columns. Each column draws its own amplifier offsets from a fixed seed.
`timescale 1ns / 1ps

module model_record_tb;
  import column_params::lookup;

  localparam int COLUMNS = 16;
  localparam int ROWS = 16;
  localparam int PATTERNS = 8;
  localparam real PERIOD_NS = 10.0;
  localparam real HIGH_NS = 5.0;
  localparam real CHECK_NS = 9.5;

  logic [15:0] rwl = '0, wwl = '0;
  logic [COLUMNS-1:0] wbl = '0;
  logic pre_b = 0, dwl = 0, same = 0, pg_en = 1, iso = 0, shut = 0;
  logic [COLUMNS-1:0] y_and, y_nand, y_or, y_nor, y_xor, sae;
  logic [COLUMNS-1:0] memory [ROWS];
  real closest [COLUMNS];
  logic done = 0;
  string params;
  real t_rwl, t_rwl_fall, t_dwl, t_dwl_fall, t_pre, t_pre_fall;
  int errors = 0, cycles = 0;

  for (genvar c = 0; c < COLUMNS; c++) begin : columns
    column_model #(.SEED(101 + c)) column (
      .rwl, .wwl, .wbl(wbl[c]), .pre_b, .dwl, .same, .pg_en, .iso, .shut, .sae(sae[c]),
      .y_and(y_and[c]), .y_nand(y_nand[c]), .y_or(y_or[c]), .y_nor(y_nor[c]), .y_xor(y_xor[c]));
    always @(posedge done) closest[c] = column.closest_mv;
  end

  task automatic write_row(input int row, input logic [COLUMNS-1:0] word);
    real start;
    start = $realtime;
    wbl = word;
    #(t_rwl) wwl[row] = 1;
    #(start + HIGH_NS + t_rwl_fall - $realtime) wwl[row] = 0;
    memory[row] = word;
    #(start + PERIOD_NS - $realtime);
    cycles++;
  endtask

  // one read cycle of rows a and b (a == b for a plain read), with every line at its fitted delay
  task automatic read_rows(input int a, input int b, input bit compute);
    logic [COLUMNS-1:0] want_and, want_or;
    real start;
    start = $realtime;
    same = !compute || a == b;
    fork
      #(t_pre) pre_b = 1;
      begin #(t_rwl) rwl[a] = 1; rwl[b] = 1; end
      #(t_dwl) dwl = 1;
    join
    #(start + HIGH_NS - $realtime);
    fork
      #(t_pre_fall) pre_b = 0;
      #(t_rwl_fall) rwl = '0;
      #(t_dwl_fall) dwl = 0;
    join_none
    #(start + CHECK_NS - $realtime);
    want_and = memory[a] & memory[b];
    want_or = memory[a] | memory[b];
    for (int c = 0; c < COLUMNS; c++) begin
      errors += (y_and[c] !== want_and[c]) + (y_nand[c] !== !want_and[c]);
      if (compute)
        errors += (y_or[c] !== want_or[c]) + (y_nor[c] !== !want_or[c]) + (y_xor[c] !== (want_or[c] & !want_and[c]));
    end
    #(start + PERIOD_NS - $realtime);
    cycles++;
  endtask

  initial begin
    integer seed;
    real low;
    if (!$value$plusargs("column_params=%s", params)) $fatal(1, "model_record_tb: no +column_params=FILE");
    t_rwl = lookup(params, "t_rwl_ns");
    t_rwl_fall = lookup(params, "t_rwl_fall_ns");
    t_dwl = lookup(params, "t_dwl_ns");
    t_dwl_fall = lookup(params, "t_dwl_fall_ns");
    t_pre = lookup(params, "t_pre_ns");
    t_pre_fall = lookup(params, "t_pre_fall_ns");

    // patterns: all 0, all 1, checkerboard, then seeded random words
    seed = 7;
    for (int pattern = 0; pattern < PATTERNS; pattern++) begin
      for (int row = 0; row < ROWS; row++) begin
        logic [COLUMNS-1:0] word;
        case (pattern)
          0: word = '0;
          1: word = '1;
          2: word = row[0] ? 16'h5555 : 16'haaaa;
          default: word = $random(seed);
        endcase
        write_row(row, word);
      end
      for (int a = 0; a < ROWS; a++)
        for (int b = a; b < ROWS; b++)
          read_rows(a, b, 1);
      for (int a = 0; a < ROWS; a++)
        read_rows(a, a, 0);
    end

    done = 1;
    #1;
    low = 1e9;
    for (int c = 0; c < COLUMNS; c++)
      if (closest[c] < low) low = closest[c];
    $display("record_errors = %0d", errors);
    $display("record_closest_mv = %.2f", low);
    $display("record_cycles = %0d", cycles);
    $finish;
  end
endmodule
