Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan. A second review of the plan added the cases D1 to D4. Each
finding below is a failing case that was worked by hand, with the fix that went into the
design and the bench or run that now covers it. Where the covering part is not built yet,
the table says so and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - PMOS isolation devices in front of the amplifiers pass a falling line only down to
       about \|Vtp\|, so the NOR-mode amplifier sees about half of its input at slow, -40 C
       and nothing at fs, 85 C.
     - blocks function and margin
     - No isolation devices. The amplifier inputs tie straight to RBL and the reference
       lines, and kickback is equal per unit capacitance (R2). margin_mv is taken at the
       amplifier inputs.
     - compute at slow (-40 and 85 C), sf and fs; margin_mv probes the amplifier inputs
   * - R2
     - One replica pair for all 16 columns puts 16 amplifier inputs on 2C against 2 on C,
       so ratio and kickback drift apart over corners.
     - blocks margin
     - Four replica groups, each serving four columns. Every capacitance of a reference
       line (port drains, wire, precharge, amplifier inputs) is twice a bitline's.
     - sensing bench at every corner (``signoff sim`` with the bench sensing): every
       level at least 86.8 mV from its reference at SAE over the five corners (closest at
       sf, -40 C) and 80.6 mV at fast with a 1.08 V supply; compute margin_mv at every
       corner
   * - R3
     - Read-port mismatch was missing from the sensing budget, and the SAE chain tracked
       the read current only partly.
     - degrades margin
     - Floor of 180 mV on the one-cell drop at SAE. The SAE chain's first stage is a read
       port stack. Read ports are sized from a 30-sample mismatch run.
     - compute prints dv1_min_mv and dv1_max_mv; ``make mismatch`` runs the sensing bench
       with 30 mismatch samples at sf, -40 C (closest level 63 mV from its reference, no
       wrong output)
   * - R4
     - The retention budget undercounted the periphery on full VDD.
     - blocks leakage
     - Five flip-flops at most, periphery at small widths and parked in its lowest-leakage
       state, per-block budget.
     - retention at fast (i_leak_ua, 1.78 uA); ``make leakage`` prints each block's share
       at fast
   * - R5
     - Inputs held only until CLK fell, while WWL falls later and the next D already
       reaches WBL.
     - blocks function
     - A, B and D are caught in input latches that close at the rising edge of CLK and
       open again only when the wordlines and SAE are low (see D1).
     - compute changes A, B and D 0.2 ns after each rising edge and reads back what it
       wrote
   * - R6
     - A plain read also fired row B, because decoder B had no enable.
     - blocks function
     - Decoder B is enabled only by EN_B, which the controller raises in a compute.
     - compute reads rows 0 and 1 with B pointing at a row that holds the complement
   * - R7
     - SAME switched at the rising edge while the amplifier latches still held the last
       result, so three outputs were wrong for up to 3 ns.
     - degrades output hold
     - SAME is captured at SAE in the output logic.
     - compute goes from A = B to A different from B and back, and checks every output
       from the access limit to the next SAE
   * - R8
     - The compute bench as planned had 15 cycles, and a fault on the function row would
       rerun it at five corners.
     - degrades CI time
     - compute keeps to 11 cycles. The planted circuit fault aims at a row of one corner.
     - CI wall time of a whole run in a clean clone
   * - R9
     - A wake-up that counts two edges or synchronises PD_REQ puts the first compute about
       31.5 ns after release.
     - blocks wake_time
     - PG_EN rises through gates on release and READY rises on the first rising edge
       after it.
     - retention at slow (-40 and 85 C), released just after a rising edge
   * - D1
     - A host that launches on the rising edge changes A, B and D while the wordlines are
       on, so a write lands in two rows and a read opens two rows in turn.
     - blocks function
     - Input latches on A, B and D, closed from the rising edge until DWL, the write
       dummy wordline and SAE are all low, ahead of the decoders, the write drivers and
       the controller's SAME.
     - compute moves A, B and D 0.2 ns after every rising edge
   * - D2
     - The wake-up bench released PD_REQ just after a rising edge, which gives VGND
       almost two cycles. A release one setup time before an edge gives it one.
     - blocks wake_retained
     - The retention bench runs a second release, 1 ns before a rising edge, and counts a
       wrong first compute or a lost bit there too.
     - retention (t_wake_early_ns and lost_bits cover both releases)
   * - D3
     - With the read port built gate QB next to RBL, every unselected cell storing 0 adds
       its channel to RBL, which the replica lines cannot follow. The bench left the other
       twelve rows undefined.
     - degrades margin
     - The RWL device sits next to RBL in the cell and in the replica ports. compute fills
       the other twelve rows with 0 in columns 0 to 7 and 1 in columns 8 to 15.
     - compute
   * - D4
     - The retention bench started with charged read bitlines, so a controller that
       restored precharge late would still pass, and the leakage of the precharge devices
       was missing.
     - blocks wake_time
     - The read bitlines and reference lines start from their settled power-down levels,
       taken from an operating point of the array. PRE_B turns precharge on at release,
       together with PG_EN.
     - retention
