// Controller testbench: the macro's logic around sixteen column models, checked against a reference memory

`timescale 1ns / 1ps

module controller_tb;

  // host timing, from the specification and the datasheet
  localparam real PERIOD_NS = 10.0;
  localparam real SETUP_NS = 1.0;
  localparam real HOLD_NS = 0.2;
  localparam real HIGH_CHECK_NS = 2.0;
  localparam real ACCESS_NS = 3.0;
  localparam real LOW_CHECK_NS = 7.0;

  // Delays are scheduled on the 1 ps grid, so times are compared to half a step.
  localparam real ROUNDING_NS = 0.0005;

  localparam int SEQUENCES = 4;
  localparam int CYCLES_PER_SEQUENCE = 2000;
  localparam int REPORTED_FAILURES = 40;

  localparam logic [1:0] OP_IDLE = 2'd0;
  localparam logic [1:0] OP_READ = 2'd1;
  localparam logic [1:0] OP_COMPUTE = 2'd2;
  localparam logic [1:0] OP_WRITE = 2'd3;

  // fitted delays
  string params_file;
  real t_rwl_ns, t_dwl_ns, t_pre_ns;

  function automatic real column_parameter(input string name);
    real result;
    result = column_params::lookup(params_file, name);
    if (!(result >= 0.0 && result < PERIOD_NS / 2.0))
      $fatal(1, "controller_tb: %s = %f in %s is outside 0 to half a period", name, result, params_file);
    return result;
  endfunction

  // host pins
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        pd_req = 1'b0;
  logic [1:0]  pd_mode = 2'd0;
  logic [1:0]  op = OP_IDLE;
  logic [3:0]  a = 4'd0;
  logic [3:0]  b = 4'd0;
  logic [15:0] d = 16'd0;

  // controller
  logic [3:0]  a_latched, b_latched;
  logic [15:0] d_latched;
  wire         pre, rd_en, wr_en, en_b, pg_en, same, ready, iso, sleep, shut;
  wire         clk_gated;

  controller dut (
    .CLK     (clk_gated),
    .RST_N   (rst_n),
    .OP      (op),
    .PD_REQ  (pd_req),
    .PD_MODE (pd_mode),
    .A       (a_latched),
    .B       (b_latched),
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

  // The glue follows the macro's cells as logic, with the delays fitted for the column model.

  // clock gate: PG_EN is caught while CLK is low
  logic gate_enable = 1'b1;

  always @(clk, pg_en)
    if (clk === 1'b0) gate_enable = pg_en;

  assign clk_gated = clk && gate_enable;

  // input latches, open while CLK_G, DWL, DWWL and SAE are all low
  logic        dwl = 1'b0;
  logic        dwwl = 1'b0;
  logic        pre_b = 1'b0;
  wire  [15:0] sae;
  wire         sae_any = |sae;
  wire         latch_open = !(clk_gated || dwl || dwwl || sae_any);

  always @(latch_open, a, b, d)
    if (latch_open) begin
      a_latched <= a;
      b_latched <= b;
      d_latched <= d;
    end

  // decoders; B only in a compute
  wire [15:0] select_a = 16'd1 << a_latched;
  wire [15:0] select_b = en_b ? 16'd1 << b_latched : 16'd0;

  // row drivers and dummy wordlines, clamped low while ISO
  wire  [15:0] rwl_drive = {16{rd_en && !iso}} & (select_a | select_b);
  wire  [15:0] wwl_drive = {16{wr_en && !iso}} & select_a;
  logic [15:0] rwl = 16'd0;
  logic [15:0] wwl = 16'd0;

  always @(rwl_drive) rwl <= #(t_rwl_ns) rwl_drive;
  always @(wwl_drive) wwl <= #(t_rwl_ns) wwl_drive;
  always @(rd_en, iso) dwl <= #(t_dwl_ns) rd_en && !iso;
  always @(wr_en, iso) dwwl <= #(t_rwl_ns) wr_en && !iso;

  // precharge held off until DWL is low
  wire precharge_off = pre || dwl;
  always @(precharge_off) pre_b <= #(t_pre_ns) precharge_off;

  // Write drivers leave both lines high outside WEN, which destroys a cell whose write wordline
  // is on, so the model's data line is unknown then.
  wire        write_enable = wr_en || dwwl;
  wire [15:0] wbl = write_enable ? d_latched : 16'bx;

  // columns
  wire [15:0] y_and, y_nand, y_or, y_nor, y_xor;
  wire [15:0][15:0] stored;

  for (genvar c = 0; c < 16; c++) begin : columns
    column_model #(.SEED(c + 1)) model (
      .rwl    (rwl),
      .wwl    (wwl),
      .wbl    (wbl[c]),
      .pre_b  (pre_b),
      .dwl    (dwl),
      .same   (same),
      .pg_en  (pg_en),
      .iso    (iso),
      .shut   (shut),
      .sae    (sae[c]),
      .y_and  (y_and[c]),
      .y_nand (y_nand[c]),
      .y_or   (y_or[c]),
      .y_nor  (y_nor[c]),
      .y_xor  (y_xor[c])
    );
    assign stored[c] = model.stored;
  end

  // counts
  int failures = 0;
  int checks = 0;
  int cycles = 0;
  int reads = 0, computes = 0, computes_same = 0, writes = 0, idles = 0;
  int dropped = 0, power_downs = 0, resets = 0, first_after_wake = 0, first_after_reset = 0;
  int retention_sweeps = 0, rewrites = 0;
  int entries [4] = '{0, 0, 0, 0};
  int mode_three_entries = 0, mode_changes = 0, modes_in_reset = 0;
  int stopped_power_downs = 0, stopped_periods = 0;
  int resets_pd_high = 0, resets_pd_low = 0, resets_stopped = 0, resets_running = 0;
  int sequence_number = 0;
  int cycle_in_sequence = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= REPORTED_FAILURES)
        $display("FAIL at %0.3f ns, sequence %0d, cycle %0d: %s", $realtime, sequence_number,
                 cycle_in_sequence, what);
    end
  endtask

  task automatic check_word(input logic [15:0] value, input logic [15:0] expected, input string name);
    check(value === expected, $sformatf("%s = %h, expected %h", name, value, expected));
  endtask

  // reference
  typedef enum logic [1:0] {ACTIVE, DEEP, LIGHT, SHUTDOWN} power_state_t;

  logic [15:0]  memory [16];
  power_state_t power_state = ACTIVE;
  power_state_t last_sleep = ACTIVE;
  logic         memory_lost = 1'b0;
  logic         slept = 1'b0;
  logic [1:0]  cycle_kind = OP_IDLE;
  logic [3:0]  cycle_a, cycle_b;
  logic [15:0] expect_and, expect_or;
  logic        started = 1'b0;

  function automatic logic [15:0] memory_column_bits(input int column);
    logic [15:0] bits;
    for (int row = 0; row < 16; row++) bits[row] = memory[row][column];
    return bits;
  endfunction

  // output hold: from the access time of a read or compute until the next SAE
  logic        window_open = 1'b0;
  logic        window_compute;
  logic [15:0] window_and, window_or;

  task automatic check_outputs(input logic compute, input logic [15:0] word_and,
                               input logic [15:0] word_or, input string when);
    check_word(y_and, word_and, {"Y_AND ", when});
    check_word(y_nand, ~word_and, {"Y_NAND ", when});
    if (compute) begin
      check_word(y_or, word_or, {"Y_OR ", when});
      check_word(y_nor, ~word_or, {"Y_NOR ", when});
      check_word(y_xor, word_or & ~word_and, {"Y_XOR ", when});
    end else begin
      check((^{y_or, y_nor, y_xor}) !== 1'bx, $sformatf("Y_OR, Y_NOR or Y_XOR unknown %s", when));
    end
  endtask

  always @(y_and, y_nand, y_or, y_nor, y_xor)
    if (window_open) check(1'b0, "outputs changed before the next SAE");

  // The outputs are clamped low at the entry edge of deep sleep and shut-down, which ends the hold.
  always @(posedge iso) window_open = 1'b0;

  always @(posedge sae_any)
    if (window_open) begin
      check_outputs(window_compute, window_and, window_or, "when the next SAE rises");
      window_open = 1'b0;
    end

  // clock edges
  realtime clock_rise_time = -1.0;
  realtime clock_fall_time = -1.0;

  always @(posedge clk) begin
    if (started) check(rwl === 16'd0 && wwl === 16'd0, "wordline high at a rising edge");
  end

  always @(negedge clk) clock_fall_time = $realtime;

  // wordlines rise in the high phase and fall no later than the wordline delay after CLK falls
  logic [15:0] rwl_before = 16'd0;
  logic [15:0] wwl_before = 16'd0;

  always @(rwl, wwl) begin
    for (int row = 0; row < 16; row++) begin
      if (rwl[row] === 1'b1 && rwl_before[row] !== 1'b1 || wwl[row] === 1'b1 && wwl_before[row] !== 1'b1)
        check(clk === 1'b1, $sformatf("wordline of row %0d rose while CLK was low", row));
      if (rwl[row] !== 1'b1 && rwl_before[row] === 1'b1 || wwl[row] !== 1'b1 && wwl_before[row] === 1'b1)
        check(clk === 1'b1 || $realtime <= clock_fall_time + t_rwl_ns + ROUNDING_NS,
              $sformatf("wordline of row %0d fell %0.3f ns after CLK fell", row,
                        $realtime - clock_fall_time));
      if (rwl[row] !== 1'b0 && rwl[row] !== 1'b1 || wwl[row] !== 1'b0 && wwl[row] !== 1'b1)
        check(!started, $sformatf("wordline of row %0d unknown", row));
    end
    rwl_before = rwl;
    wwl_before = wwl;
  end

  // Precharge (PRE_B low) never overlaps a read wordline. Each interval is judged when it ends,
  // against the other signal's open interval and its last closed one; touching ends are allowed.
  wire     rwl_any = |rwl;
  realtime rwl_rise = -1.0, rwl_last_rise = -1.0, rwl_last_fall = -1.0;
  realtime precharge_start = -1.0, precharge_last_start = -1.0, precharge_last_end = -1.0;

  always @(posedge rwl_any) rwl_rise = $realtime;

  always @(negedge rwl_any) begin
    check(!(pre_b !== 1'b1 && precharge_start < $realtime)
          && !(precharge_last_start < $realtime && precharge_last_end > rwl_rise),
          "precharge on while a read wordline was high");
    rwl_last_rise = rwl_rise;
    rwl_last_fall = $realtime;
  end

  always @(negedge pre_b) precharge_start = $realtime;

  always @(posedge pre_b) begin
    if (started)
      check(!(rwl_any === 1'b1 && rwl_rise < $realtime)
            && !(rwl_last_rise < $realtime && rwl_last_fall > precharge_start),
            "read wordline high while precharge was on");
    precharge_last_start = precharge_start;
    precharge_last_end = $realtime;
  end

  // power outputs against the reference
  function automatic logic expect_iso();
    return power_state == DEEP || power_state == SHUTDOWN;
  endfunction

  function automatic logic expect_power_down();
    return power_state != ACTIVE && pd_req;
  endfunction

  task automatic check_power(input string when);
    check(ready === (power_state == ACTIVE), {"READY ", when});
    check(pg_en === !expect_power_down(), {"PG_EN ", when});
    check(iso === expect_iso(), {"ISO ", when});
    check(sleep === (expect_iso() && pd_req), {"SLEEP ", when});
    check(shut === (power_state == SHUTDOWN && pd_req), {"SHUT ", when});
    if (expect_iso()) begin
      check_word(y_and | y_nand | y_or | y_nor | y_xor, 16'd0, {"Y outputs in isolation ", when});
    end
  endtask

  // READY, PG_EN and ISO move only at a rising edge, at a move of PD_REQ, or in reset
  realtime pd_req_time = -1.0;
  logic    gate_expected = 1'b1;

  always @(pd_req) pd_req_time = $realtime;

  always @(ready)
    if (started) check($realtime == clock_rise_time || rst_n !== 1'b1, "READY changed away from a rising edge");

  always @(pg_en)
    if (started)
      check($realtime == clock_rise_time || $realtime == pd_req_time || rst_n !== 1'b1,
            "PG_EN changed away from a rising edge and PD_REQ");

  always @(iso)
    if (started) begin
      check($realtime == clock_rise_time || rst_n !== 1'b1, "ISO changed away from a rising edge");
      if (rst_n === 1'b1) check(!(iso === 1'b1 && power_state == LIGHT), "ISO high in light sleep");
    end

  // The gated clock rises only with CLK and only while the controller is not powered down.
  always @(posedge clk_gated)
    if (started)
      check($realtime == clock_rise_time && gate_expected, "CLK_G rose in a power-down or away from CLK");

  // random source
  integer seed;

  function automatic int pick(input int count);
    return $unsigned($random(seed)) % count;
  endfunction

  function automatic logic [15:0] random_word();
    case (pick(8))
      0: return 16'h0000;
      1: return 16'hffff;
      2: return pick(2) ? 16'h5555 : 16'haaaa;
      default: return $random(seed);
    endcase
  endfunction

  // power-down state that PD_REQ and PD_MODE ask for
  function automatic power_state_t requested_state();
    if (!pd_req) return ACTIVE;
    case (pd_mode)
      2'd1: return LIGHT;
      2'd2: return SHUTDOWN;
      default: return DEEP;
    endcase
  endfunction

  // reference moves to a new state; shut-down loses the data
  task automatic enter_state(input power_state_t next);
    if (next != power_state && next != ACTIVE) begin
      entries[next]++;
      if (power_state == ACTIVE) begin
        if (last_sleep != ACTIVE && next != last_sleep) mode_changes++;
        if (pd_mode == 2'd3) mode_three_entries++;
      end
      if (!rst_n) modes_in_reset++;
      last_sleep = next;
      slept = 1'b1;
    end
    power_state = next;
    if (power_state == SHUTDOWN && pd_req) begin
      for (int row = 0; row < 16; row++) memory[row] = 16'bx;
      memory_lost = 1'b1;
    end
  endtask

  // While RST_N is low the state follows PD_REQ and PD_MODE at once.
  task automatic follow_reset();
    if (!rst_n) enter_state(requested_state());
  endtask

  // Clock styles of one period: running, stopped low (no rising edge) and stopped high (neither
  // the falling nor the rising edge).
  localparam int RUNNING = 0;
  localparam int STOPPED_LOW = 1;
  localparam int STOPPED_HIGH = 2;

  // One period ending in a rising edge, entered at the hold limit of the previous one, whose cycle
  // it checks. PD_REQ, PD_MODE and RST_N must not glitch, so each moves at most once, either at the
  // hold limit or one setup time before the edge. A stopped clock is allowed only when no operation
  // is in flight.
  task automatic edge_cycle(input logic [1:0] next_op, input logic [3:0] next_a, input logic [3:0] next_b,
                            input logic [15:0] next_d, input logic next_pd, input logic [1:0] next_mode,
                            input logic pd_late, input logic next_rst_n, input logic rst_late,
                            input int clock = RUNNING);
    logic issued;

    if (clock != RUNNING && cycle_kind != OP_IDLE)
      $fatal(1, "controller_tb: clock stopped with an operation in flight");

    // hold limit
    if (pick(2)) begin
      op = ~op;
      a = ~a;
      b = ~b;
      d = ~d;
    end else begin
      op = pick(4);
      a = pick(16);
      b = pick(16);
      d = $random(seed);
    end
    if (!pd_late) begin
      pd_req = next_pd;
      pd_mode = next_mode;
    end
    if (!rst_late) rst_n = next_rst_n;
    #0 follow_reset();

    // high phase of the previous cycle
    #(HIGH_CHECK_NS - HOLD_NS);
    if (started) begin
      logic [15:0] rows_read, rows_written;
      rows_read = 16'd0;
      rows_written = 16'd0;
      if (cycle_kind == OP_READ) rows_read = 16'd1 << cycle_a;
      if (cycle_kind == OP_COMPUTE) rows_read = (16'd1 << cycle_a) | (16'd1 << cycle_b);
      if (cycle_kind == OP_WRITE) rows_written = 16'd1 << cycle_a;
      check(rd_en === (cycle_kind == OP_READ || cycle_kind == OP_COMPUTE), "RD_EN in the high phase");
      check(wr_en === (cycle_kind == OP_WRITE), "WR_EN in the high phase");
      // With the gated clock low (stopped or in a power-down) the operation latches are open and EN_B
      // and SAME follow OP, which is harmless while RD_EN is low, so they are judged only behind an edge.
      if (clk_gated === 1'b1) begin
        check(en_b === (cycle_kind == OP_COMPUTE), "EN_B in the high phase");
        check(same === (cycle_kind == OP_READ || cycle_kind == OP_COMPUTE && cycle_a == cycle_b),
              "SAME in the high phase");
      end
      check_word(rwl, rows_read, "RWL in the high phase");
      check_word(wwl, rows_written, "WWL in the high phase");
      check(pre === (cycle_kind == OP_READ || cycle_kind == OP_COMPUTE || expect_power_down()),
            "PRE in the high phase");
      check(pre_b === (cycle_kind == OP_READ || cycle_kind == OP_COMPUTE || expect_power_down()),
            "PRE_B in the high phase");
      check_power("in the high phase");
    end

    // outputs of the previous cycle
    #(ACCESS_NS - HIGH_CHECK_NS);
    if (started && (cycle_kind == OP_READ || cycle_kind == OP_COMPUTE)) begin
      check_outputs(cycle_kind == OP_COMPUTE, expect_and, expect_or, "at the access time");
      window_open = 1'b1;
      window_compute = cycle_kind == OP_COMPUTE;
      window_and = expect_and;
      window_or = expect_or;
    end

    // low phase of the previous cycle
    #(PERIOD_NS / 2.0 - ACCESS_NS);
    if (clock != STOPPED_HIGH) clk = 1'b0;
    #(LOW_CHECK_NS - PERIOD_NS / 2.0);
    if (started) begin
      check(rwl === 16'd0 && wwl === 16'd0, "wordlines low in the low phase");
      check(pre === expect_power_down(), "PRE in the low phase");
      check(pre_b === expect_power_down(), "PRE_B in the low phase");
      check_power("in the low phase");
      for (int column = 0; column < 16; column++)
        check(stored[column] === memory_column_bits(column),
              $sformatf("column %0d holds %h, expected %h", column, stored[column],
                        memory_column_bits(column)));
    end

    // setup
    #(PERIOD_NS - SETUP_NS - LOW_CHECK_NS);
    op = next_op;
    a = next_a;
    b = next_b;
    d = next_d;
    if (pd_late) begin
      pd_req = next_pd;
      pd_mode = next_mode;
    end
    if (rst_late) rst_n = next_rst_n;
    #0 follow_reset();

    // edge: the outputs as the host sees them, then the reference takes the operation
    #(SETUP_NS);
    if (started) begin
      check(pre === expect_power_down(), "PRE before the rising edge");
      check_power("before the rising edge");
    end
    if (clock != RUNNING) begin
      stopped_periods++;
      cycle_kind = OP_IDLE;
      if (op != OP_IDLE) dropped++;
      #(HOLD_NS);
      return;
    end

    gate_expected = !expect_power_down();
    issued = rst_n && !pd_req && power_state == ACTIVE;
    if (gate_expected) enter_state(requested_state());
    cycle_kind = issued ? op : OP_IDLE;
    cycle_a = a;
    cycle_b = b;
    if (op != OP_IDLE && !issued) dropped++;
    case (cycle_kind)
      OP_READ: begin
        expect_and = memory[a];
        expect_or = memory[a];
        reads++;
      end
      OP_COMPUTE: begin
        expect_and = memory[a] & memory[b];
        expect_or = memory[a] | memory[b];
        computes++;
        if (a == b) computes_same++;
      end
      OP_WRITE: begin
        memory[a] = d;
        writes++;
      end
      default: idles++;
    endcase
    clock_rise_time = $realtime;
    clk = 1'b1;
    cycles++;
    cycle_in_sequence++;
    #(HOLD_NS);
    if (started) check(clk_gated === gate_expected, "CLK_G after the rising edge");
    gate_expected = 1'b0;
  endtask

  // operations that the host expects to be issued; PD_MODE moves freely while PD_REQ is low
  task automatic operation(input logic [1:0] kind, input logic [3:0] row_a, input logic [3:0] row_b,
                           input logic [15:0] data);
    edge_cycle(kind, row_a, row_b, data, 1'b0, pick(4), pick(2), 1'b1, 1'b0);
  endtask

  task automatic random_operation(input logic rst_late);
    logic [3:0] row_a;
    int roll;
    row_a = pick(16);
    roll = memory_lost ? 2 : pick(3);
    if (roll == 0) edge_cycle(OP_READ, row_a, pick(16), $random(seed), 1'b0, pick(4), 1'b0, 1'b1, rst_late);
    else if (roll == 1)
      edge_cycle(OP_COMPUTE, row_a, pick(5) == 0 ? row_a : pick(16), $random(seed), 1'b0, pick(4), 1'b0, 1'b1,
                 rst_late);
    else edge_cycle(OP_WRITE, row_a, pick(16), random_word(), 1'b0, pick(4), 1'b0, 1'b1, rst_late);
  endtask

  // an operation or idle that the controller must drop
  task automatic ignored_edge(input logic next_pd, input logic [1:0] next_mode, input logic pd_late,
                              input logic next_rst_n, input logic rst_late, input int clock = RUNNING);
    if (pick(3) == 0)
      edge_cycle(OP_IDLE, pick(16), pick(16), $random(seed), next_pd, next_mode, pd_late, next_rst_n, rst_late,
                 clock);
    else
      edge_cycle(pick(4), pick(16), pick(16), $random(seed), next_pd, next_mode, pd_late, next_rst_n, rst_late,
                 clock);
  endtask

  // every row read once, in random order
  task automatic retention_sweep();
    int order [16];
    for (int row = 0; row < 16; row++) order[row] = row;
    for (int row = 15; row > 0; row--) begin
      int other, keep;
      other = pick(row + 1);
      keep = order[row];
      order[row] = order[other];
      order[other] = keep;
    end
    for (int row = 0; row < 16; row++) operation(OP_READ, order[row], pick(16), $random(seed));
    retention_sweeps++;
  endtask

  // every row written, after a shut-down
  task automatic rewrite();
    for (int row = 0; row < 16; row++) operation(OP_WRITE, row, pick(16), random_word());
    memory_lost = 1'b0;
    rewrites++;
  endtask

  // after a wake-up: every row read back after deep or light sleep, every row rewritten after a
  // shut-down
  task automatic after_wake();
    if (memory_lost) rewrite();
    else if (slept) retention_sweep();
    slept = 1'b0;
  endtask

  function automatic int pick_clock();
    case (pick(4))
      0: return STOPPED_LOW;
      1: return STOPPED_HIGH;
      default: return RUNNING;
    endcase
  endfunction

  // PD_REQ released: with a running clock the release period's own edge wakes the controller,
  // with a stopped one the first edge after it does; the first operation comes on the next edge
  task automatic wake(input logic [1:0] mode, input int clock);
    ignored_edge(1'b0, mode, pick(2), 1'b1, 1'b0, clock);
    if (clock != RUNNING) ignored_edge(1'b0, pick(4), 1'b0, 1'b1, 1'b0);
    random_operation(1'b0);
    first_after_wake++;
  endtask

  // PD_REQ high for one or more periods in a random mode, with the clock running or stopped
  task automatic power_down_cycle();
    int periods, clock;
    logic [1:0] mode;
    periods = pick(8) == 0 ? 8 + pick(13) : 1 + pick(4);
    mode = pick(4);
    clock = pick_clock();
    ignored_edge(1'b1, mode, pick(2), 1'b1, 1'b0);

    // PD_MODE may move while the controller sleeps; it sees no edge
    repeat (periods - 1) ignored_edge(1'b1, pick(2) ? mode : pick(4), pick(2), 1'b1, 1'b0, clock);
    wake(pick(4), clock);
    power_downs++;
    if (clock != RUNNING) stopped_power_downs++;
    after_wake();
  endtask

  // RST_N low for one or more periods, in a power-down or not, with PD_REQ and PD_MODE moving
  // during it; the state follows them, and the release leaves the macro in the requested mode
  task automatic reset_cycle();
    int periods, clock;
    logic [1:0] mode;
    logic asleep_at_reset, asleep_at_release, release_late;
    periods = 1 + pick(3);
    mode = pick(4);
    clock = pick_clock();
    asleep_at_reset = pick(2);
    asleep_at_release = pick(2);
    release_late = pick(2);

    // idle edge, or a power-down entered at the edge
    if (asleep_at_reset) ignored_edge(1'b1, mode, pick(2), 1'b1, 1'b0);
    else operation(OP_IDLE, pick(16), pick(16), $random(seed));

    // reset asserted, then PD_REQ and PD_MODE as the release will see them
    ignored_edge(asleep_at_reset, mode, 1'b0, 1'b0, 1'b0, clock);
    mode = pick(4);
    repeat (periods) ignored_edge(asleep_at_release, mode, pick(2), 1'b0, 1'b0, clock);

    // release
    if (asleep_at_release) begin
      ignored_edge(1'b1, mode, 1'b0, 1'b1, release_late, clock);
      repeat (pick(3)) ignored_edge(1'b1, mode, 1'b0, 1'b1, 1'b0, clock);
      wake(pick(4), clock);
      resets_pd_high++;
    end else if (clock == RUNNING) begin
      random_operation(release_late);
      first_after_reset++;
      resets_pd_low++;
    end else begin
      ignored_edge(1'b0, mode, 1'b0, 1'b1, release_late, clock);
      random_operation(1'b0);
      first_after_reset++;
      resets_pd_low++;
    end
    if (clock == RUNNING) resets_running++;
    else resets_stopped++;
    resets++;
    after_wake();
  endtask

  task automatic run_sequence(input int sequence_seed);
    int roll;
    seed = sequence_seed;
    cycle_in_sequence = 0;

    // reset after an idle edge, then every row written
    if (started) operation(OP_IDLE, pick(16), pick(16), $random(seed));
    repeat (2) ignored_edge(1'b0, 2'd0, 1'b0, 1'b0, 1'b0);
    edge_cycle(OP_IDLE, 4'd0, 4'd0, 16'd0, 1'b0, 2'd0, 1'b0, 1'b1, 1'b1);
    started = 1'b1;
    rewrite();

    // random operations
    while (cycle_in_sequence < CYCLES_PER_SEQUENCE) begin
      roll = pick(100);
      if (roll < 28) operation(OP_COMPUTE, pick(16), pick(16), $random(seed));
      else if (roll < 34) begin
        logic [3:0] row;
        row = pick(16);
        operation(OP_COMPUTE, row, row, $random(seed));
      end
      else if (roll < 56) operation(OP_READ, pick(16), pick(16), $random(seed));
      else if (roll < 80) operation(OP_WRITE, pick(16), pick(16), random_word());
      else if (roll < 91) operation(OP_IDLE, pick(16), pick(16), $random(seed));
      else if (roll < 97) power_down_cycle();
      else reset_cycle();
    end
  endtask

  initial begin
    if (!$value$plusargs("column_params=%s", params_file))
      $fatal(1, "controller_tb: no +column_params=FILE");
    t_rwl_ns = column_parameter("t_rwl_ns");
    t_dwl_ns = column_parameter("t_dwl_ns");
    t_pre_ns = column_parameter("t_pre_ns");
    for (int row = 0; row < 16; row++) memory[row] = 16'bx;

    #(HOLD_NS);
    for (int n = 0; n < SEQUENCES; n++) begin
      sequence_number = n + 1;
      run_sequence(1000 * (n + 1) + 7);
    end

    // last cycle and last window
    operation(OP_IDLE, 4'd0, 4'd0, 16'd0);
    if (window_open) check_outputs(window_compute, window_and, window_or, "at the end");

    $display("# sequences %0d, seeds 1007 to %0d", SEQUENCES, 1000 * SEQUENCES + 7);
    $display("# cycles %0d, stopped clock periods %0d", cycles, stopped_periods);
    $display("# checks %0d", checks);
    $display("# reads %0d, computes %0d (%0d with A equal to B), writes %0d, idle %0d", reads, computes,
             computes_same, writes, idles);
    $display("# power-downs %0d (%0d with the clock stopped), resets %0d", power_downs, stopped_power_downs,
             resets);
    $display("# entries into deep sleep %0d (%0d by PD_MODE 3), light sleep %0d, shut-down %0d",
             entries[DEEP], mode_three_entries, entries[LIGHT], entries[SHUTDOWN]);
    $display("# mode changes between power-downs %0d, state moves during reset %0d", mode_changes,
             modes_in_reset);
    $display("# resets released with PD_REQ high %0d and low %0d, clock running %0d and stopped %0d",
             resets_pd_high, resets_pd_low, resets_running, resets_stopped);
    $display("# first operations after wake %0d and after reset %0d", first_after_wake, first_after_reset);
    $display("# operations presented and dropped %0d, retention sweeps %0d, rewrites after shut-down %0d",
             dropped, retention_sweeps, rewrites);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
