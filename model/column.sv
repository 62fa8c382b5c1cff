// Real-number model of one blazerow read column: 16 cells, the read bitline, the replica group's
// AND and NOR references, the SAE chain and the two sense amplifiers with the column's output logic.
// Voltages are integrated in closed form between input events, so the model costs a few events per
// cycle. Every constant is read from the parameter file that benches/model.py fits, at one corner,
// from block simulations of the transistors (the file is named by +column_params=FILE).
//
// The offset of each amplifier is drawn once, at time zero, from a normal distribution with the
// fitted sigma and the instance's SEED. The sigma is not a Monte Carlo figure. benches/model.py
// shifts the threshold of each amplifier device by +1 mV and -1 mV in its own copy of the
// amplifier, compares the split of the latch nodes with that of a +-1 mV input, and adds the
// resulting input-referred shifts in quadrature, each times the kit's threshold mismatch for that
// device (3.9 mV um for NMOS and 2.2 mV um for PMOS, over the square root of the gate area). The
// kit's mobility and size mismatch terms are left out.

`timescale 1ns / 1ps

module column_model #(
  parameter int SEED = 1
) (
  input  logic [15:0] rwl,     // read wordlines, at their 50% points
  input  logic [15:0] wwl,     // write wordlines
  input  logic        wbl,     // write data, driven while a write wordline is high
  input  logic        pre_b,   // precharge off while high
  input  logic        dwl,     // dummy wordline: replica lines and SAE chain
  input  logic        same,    // one row selected, captured at SAE
  input  logic        pg_en,   // cell ground connected
  input  logic        iso,     // isolation: outputs clamped low, amplifiers unpowered
  input  logic        shut,    // clamp switch open: the cells lose their data
  output logic        sae,
  output logic        y_and,
  output logic        y_nand,
  output logic        y_or,
  output logic        y_nor,
  output logic        y_xor
);

  // parameters
  string params_file;
  real vdd;
  real rbl_on_ns, rbl_kick, rbl_leak;
  real rbl_slope [1:2], rbl_lambda [1:2];
  real and_on_ns, and_kick, and_slope, and_lambda;
  real nor_on_ns, nor_kick, nor_slope, nor_lambda;
  real sae_ns, sae_fall_ns;
  real and_t0_ns, and_tau_ns, nor_t0_ns, nor_tau_ns;
  real and_sigma_mv, nor_sigma_mv;
  real and_logic_ns, nor_logic_ns, xor_ns;

  function automatic real lookup(input string name);
    return column_params::lookup(params_file, name);
  endfunction

  // storage and line state
  logic [15:0] stored;
  logic [15:0] rwl_on;
  logic        dwl_and_on, dwl_nor_on;
  logic        rbl_floating, and_floating, nor_floating;   // precharge off; the line starts lifted by its kick
  logic        and_running, nor_running;                   // replica ports on since the line's last event
  real         rbl_v, rbl_t;
  real         and_v, and_t;
  real         nor_v, nor_t;
  integer      conducting, leaking;

  real offset_and_mv, offset_nor_mv;
  real dv_and, dv_nor;          // amplifier inputs at the last SAE, offset included (V)
  integer conducting_at_sae;    // conducting cells at the last SAE
  logic same_latched;
  logic out_and, out_or;        // amplifier decisions (AND mode: RBL above REF_AND; NOR mode: RBL above REF_NOR)
  logic decided_and, decided_nor;
  real margin_and_mv, margin_nor_mv;
  real closest_mv;              // closest signed distance from a reference over every SAE, offset included

  // line voltage after dt at a discharge of slope * (1 + lambda (v - vdd)) per cell plus leakage
  function automatic real discharge(input real v0, input real dt, input integer cells, input real slope,
                                    input real lambda, input real leak);
    real a, b, v_end, v;
    a = cells * slope * lambda;
    b = cells * slope * (1.0 - lambda * vdd) + leak;
    if (dt <= 0.0) return v0;
    if (a > 1e-9 || a < -1e-9) begin
      v_end = -b / a;
      v = v_end + (v0 - v_end) * $exp(-a * dt);
    end else begin
      v = v0 - b * dt;
    end
    if (v < 0.0) v = 0.0;
    return v;
  endfunction

  function automatic integer count_ones(input logic [15:0] bits);
    count_ones = 0;
    for (int i = 0; i < 16; i++) count_ones += (bits[i] === 1'b1);
  endfunction

  // each count of conducting cells has its own fitted slope and lambda
  function automatic real rbl_now();
    int fit;
    fit = conducting > 2 ? 2 : conducting < 1 ? 1 : conducting;
    return discharge(rbl_v, $realtime - rbl_t, conducting, rbl_slope[fit], rbl_lambda[fit], leaking * rbl_leak);
  endfunction

  function automatic real and_now();
    return discharge(and_v, $realtime - and_t, and_running, and_slope, and_lambda, 0.0);
  endfunction

  function automatic real nor_now();
    return discharge(nor_v, $realtime - nor_t, nor_running, nor_slope, nor_lambda, 0.0);
  endfunction

  // regeneration from |dv| to a full output: t0 + tau ln(1 V / |dv|)
  function automatic real resolve_ns(input real dv, input real t0, input real tau);
    real magnitude;
    magnitude = dv < 0.0 ? -dv : dv;
    if (magnitude < 1e-6) magnitude = 1e-6;
    return t0 + tau * $ln(1.0 / magnitude);
  endfunction

  initial begin
    integer seed;
    if (!$value$plusargs("column_params=%s", params_file))
      $fatal(1, "column_model: no +column_params=FILE");
    vdd          = lookup("vdd");
    rbl_on_ns    = lookup("rbl_on_ns");
    rbl_kick     = lookup("rbl_kick_v");
    rbl_leak     = lookup("rbl_leak_v_per_ns");
    for (int n = 1; n <= 2; n++) begin
      rbl_slope[n]  = lookup($sformatf("rbl%0d_slope_v_per_ns", n));
      rbl_lambda[n] = lookup($sformatf("rbl%0d_lambda_per_v", n));
    end
    and_on_ns    = lookup("and_on_ns");
    and_kick     = lookup("and_kick_v");
    nor_kick     = lookup("nor_kick_v");
    and_slope    = lookup("and_slope_v_per_ns");
    and_lambda   = lookup("and_lambda_per_v");
    nor_on_ns    = lookup("nor_on_ns");
    nor_slope    = lookup("nor_slope_v_per_ns");
    nor_lambda   = lookup("nor_lambda_per_v");
    sae_ns       = lookup("sae_ns");
    sae_fall_ns  = lookup("sae_fall_ns");
    and_t0_ns    = lookup("and_t0_ns");
    and_tau_ns   = lookup("and_tau_ns");
    nor_t0_ns    = lookup("nor_t0_ns");
    nor_tau_ns   = lookup("nor_tau_ns");
    and_sigma_mv = lookup("and_sigma_mv");
    nor_sigma_mv = lookup("nor_sigma_mv");
    and_logic_ns = lookup("and_logic_ns");
    nor_logic_ns = lookup("nor_logic_ns");
    xor_ns       = lookup("xor_ns");

    // offsets in microvolts, from the instance's seed
    seed = SEED;
    offset_and_mv = $dist_normal(seed, 0, $rtoi(and_sigma_mv * 1000.0)) / 1000.0;
    offset_nor_mv = $dist_normal(seed, 0, $rtoi(nor_sigma_mv * 1000.0)) / 1000.0;

    stored = 'x;
    rwl_on = '0;
    dwl_and_on = 0;
    dwl_nor_on = 0;
    rbl_floating = 0;
    and_floating = 0;
    nor_floating = 0;
    and_running = 0;
    nor_running = 0;
    rbl_v = vdd;
    and_v = vdd;
    nor_v = vdd;
    rbl_t = 0.0;
    and_t = 0.0;
    nor_t = 0.0;
    conducting = 0;
    leaking = 0;
    sae = 0;
    same_latched = 0;
    out_and = 'x;
    out_or = 'x;
    decided_and = 0;
    decided_nor = 0;
    closest_mv = 1e9;
    {y_and, y_nand, y_or, y_nor, y_xor} = 'x;
  end

  // writes: the selected cell follows the data while its write wordline is high
  always @(wwl, wbl, pg_en, shut) begin
    if (shut === 1'b1) stored = 'x;
    else
      for (int row = 0; row < 16; row++)
        if (wwl[row]) stored[row] = pg_en ? wbl : 1'bx;
  end

  // read ports conduct a fixed lag after the wordline's 50% point
  always @(rwl) rwl_on <= #(rbl_on_ns) rwl;
  always @(posedge dwl) dwl_and_on <= #(and_on_ns) 1'b1;
  always @(posedge dwl) dwl_nor_on <= #(nor_on_ns) 1'b1;
  always @(negedge dwl) begin
    dwl_and_on <= 0;
    dwl_nor_on <= 0;
  end

  // bitline: settle to now, then take the new count of conducting ports
  always @(rwl_on, pre_b, stored) begin
    rbl_v = !pre_b ? vdd : !rbl_floating ? vdd + rbl_kick : rbl_now();
    rbl_floating = pre_b;
    rbl_t = $realtime;
    conducting = count_ones(rwl_on & ~stored);
    leaking = count_ones(~rwl_on & ~stored);
  end

  always @(dwl_and_on, pre_b) begin
    and_v = !pre_b ? vdd : !and_floating ? vdd + and_kick : and_now();
    and_floating = pre_b;
    and_running = dwl_and_on && pre_b;
    and_t = $realtime;
  end

  always @(dwl_nor_on, pre_b) begin
    nor_v = !pre_b ? vdd : !nor_floating ? vdd + nor_kick : nor_now();
    nor_floating = pre_b;
    nor_running = dwl_nor_on && pre_b;
    nor_t = $realtime;
  end

  // SAE chain
  always @(posedge dwl) sae <= #(sae_ns) 1'b1;
  always @(negedge dwl) sae <= #(sae_fall_ns) 1'b0;

  // amplifiers sample at SAE and regenerate
  always @(posedge sae) begin
    real v;
    logic readable;
    v = rbl_now();
    readable = pg_en && ((^(stored & rwl)) !== 1'bx);
    dv_and = v - and_now() + offset_and_mv * 1e-3;
    dv_nor = v - nor_now() + offset_nor_mv * 1e-3;
    conducting_at_sae = conducting;
    same_latched = same;

    // signed by the side each input must be on; NOR mode counts only with two rows
    margin_and_mv = (conducting == 0 ? dv_and : -dv_and) * 1e3;
    margin_nor_mv = same ? 1e9 : (conducting <= 1 ? dv_nor : -dv_nor) * 1e3;
    if (readable && margin_and_mv < closest_mv) closest_mv = margin_and_mv;
    if (readable && margin_nor_mv < closest_mv) closest_mv = margin_nor_mv;
    decided_and = 0;
    decided_nor = 0;
    fork
      begin
        #(resolve_ns(dv_and, and_t0_ns, and_tau_ns));
        if (sae) begin
          out_and = readable ? dv_and > 0.0 : 1'bx;
          decided_and = 1;
        end
      end
      begin
        #(resolve_ns(dv_nor, nor_t0_ns, nor_tau_ns));
        if (sae) begin
          out_or = readable ? dv_nor > 0.0 : 1'bx;
          decided_nor = 1;
        end
      end
    join_none
  end

  // an amplifier that has not decided when SAE falls leaves its latch unknown
  always @(negedge sae) begin
    if (!decided_and) out_and = 1'bx;
    if (!decided_nor) out_or = 1'bx;
  end

  // The header turns off together with isolation, so the amplifiers and the output logic forget
  // their last decision and the outputs are unknown after the release until the next SAE.
  always @(posedge iso) begin
    out_and = 'x;
    out_or = 'x;
  end

  // output logic: OR and NOR come from the AND amplifier when one row is read
  always @(out_and, out_or, same_latched, iso) begin
    logic or_value;
    or_value = same_latched ? out_and : out_or;
    if (iso !== 1'b0) begin
      {y_and, y_nand, y_or, y_nor, y_xor} <= iso === 1'b1 ? 5'b0 : 5'bx;
    end else begin
      y_and  <= #(and_logic_ns) out_and;
      y_nand <= #(and_logic_ns) !out_and;
      y_or   <= #(same_latched ? and_logic_ns : nor_logic_ns) or_value;
      y_nor  <= #(same_latched ? and_logic_ns : nor_logic_ns) !or_value;
      y_xor  <= #(xor_ns) or_value && !out_and && !same_latched;
    end
  end

endmodule
