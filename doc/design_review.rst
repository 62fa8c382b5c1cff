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
     - sensing rows (replica ratio and closest level) at every corner and both
       temperature ends; compute margin_mv at every corner
   * - R3
     - Read-port mismatch was missing from the sensing budget, and the SAE chain tracked
       the read current only partly.
     - degrades margin
     - Floor of 180 mV on the one-cell drop at SAE. The SAE chain's first stage is a read
       port stack. Read ports are sized from a 30-sample mismatch run.
     - compute prints dv1_min_mv and dv1_max_mv; the sensing rows hold the drop inside
       180 to 300 mV and the closest level at 60 mV or more at every corner and both
       temperature ends, and in 30 mismatch samples at sf at both ends (``make mismatch``)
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
     - compute holds A, B and D for 0.2 ns after each rising edge, then drives their
       complement until 1 ns before the next edge, and reads back what it wrote
   * - R6
     - A plain read also fired row B, because decoder B had no enable.
     - blocks function
     - Decoder B is enabled only by EN_B, which the controller raises in a compute.
     - compute reads rows 0 and 15 with B pointing at the row that holds the complement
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
     - compute drives the complement of A, B and D from 0.2 ns after every rising edge
       to 1 ns before the next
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

Review of the first circuit
---------------------------

The landed macro was read again as a whole: every cell, the compute and offset benches
with their post-processing, the controller and the waveforms of the slow, -40 C compute.
The cases E1 to E8 below came out of that reading and of runs at crossings of the
specification's ranges.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The margin took the absolute distance of a line from its reference, so an n = 1
       line 30 mV above REF_AND read as 30 mV of margin.
     - blocks margin (blind)
     - The distance is signed by the side the level must be on: n = 0 above REF_AND and
       n >= 1 below it, n <= 1 above REF_NOR and n = 2 below it.
     - unit cases on both sides of both references (tests/cases/margin_levels.txt)
   * - E2
     - margin_mv subtracts five of the specification's 8 mV sigmas, while the amplifier
       measures 11.2 mV.
     - degrades margin (stated wrongly)
     - The figure is kept, because benches share no results. README and the datasheet
       give it with the measured sigma as well.
     - README and datasheet
   * - E3
     - No bench selected rows 4 to 15, so A2, A3, B2 and B3 never toggled and a swapped
       predecoder line passed.
     - coverage gap on function
     - Decoder bench over all 16 addresses of both decoders in read, compute and write,
       with decoder B disabled outside compute. The compute bench writes rows 0, 5, 10
       and 15, so every address bit toggles.
     - decoder row at every corner (decoder.errors); a swap of two predecoder lines gave
       70 errors in a trial run
   * - E4
     - Inputs changed 0.2 ns after the previous edge, so the 1 ns setup was never run, and
       the flow's 2 ns input delay checked 8 ns of setup.
     - coverage gap on timing
     - OP, A, B and D hold until 0.2 ns after the edge, take their complement, and settle
       1 ns before the next edge. The constraints use an input delay of 9 ns (max) and
       0.2 ns (min).
     - compute and power at every corner; flow
   * - E5
     - The 3 us leakage run saved only the supply current, so no bit was checked where
       the leakage is measured.
     - coverage gap on leak_retained
     - All 256 cells are read at the end of the hold and counted in lost_bits.
     - retention at fast; retention_0v9 at slow and fast
   * - E6
     - Access is measured from RWL, while the datasheet promised outputs one access time
       after the clock edge.
     - degrades the datasheet
     - compute prints t_clk_out_ns, the clock edge to the last output, and the
       datasheet gives it.
     - compute
   * - E7
     - The read wordline stays on for the whole high phase, and the amplifiers' input
       gates load each line about as much as its wire and cells do.
     - degrades power and offset
     - None in this macro. A self-timed wordline and an amplifier that isolates its
       inputs are later work.
     - power; offset
   * - E8
     - At sf, 85 C the one-cell drop at SAE was 168.5 mV on the sensing bench, under the
       180 mV floor, and the closest level sat 72.1 mV from its reference. The read
       current falls faster with temperature at slow NMOS and fast PMOS than the SAE
       chain's delay grows.
     - degrades margin
     - The SAE chain's tracking node falls through six read-port stacks against an
       always-on long PMOS, whose current is largest where PMOS is strong against NMOS,
       so the tracking stage slows down where the buffers behind it are quick.
     - sensing rows at every corner and both temperature ends; 30 mismatch samples at sf,
       both temperature ends
