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

Review of the double-tail amplifier
-----------------------------------

The StrongARM missed the offset row, so its replacement by a double-tail latch-type
amplifier (Schinkel et al., ISSCC 2007) was reviewed before it was built. The reviewer saw
only the specification and the amplifier's plan (topology, first sizes, enable timing,
its place behind the SAE chain and before the output logic, and its power-down state), and
worked the cases below by hand and with small schematic runs of a netlist built from the
plan. Those runs estimated offset from one-sigma threshold shifts of single devices, not
from Monte Carlo. The figures in the table are the reviewer's unless a bench is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The completion devices of the plan fire two inverter delays after SAE, in the middle
       of the integration at every level. At slow, -40 C and the AND level the drains were
       only 60 mV apart when both were pulled down, so the latch decided on almost nothing.
       The estimate was 5.9 mV (AND) and 6.6 mV (NOR) at typical with them and 5.3 and
       5.2 mV without them.
     - degrades margin
     - The amplifier was first built without completion devices. The latch has its own
       tail, so it cannot stall the way the StrongARM could while its inputs stay up, and
       the offset bench passed at every corner. In the macro, though, the read ports and
       the kickback of SAE take the n = 2 line and REF_NOR under threshold at slow,
       -40 C, and the NOR-mode amplifier then stalled (double-tail stall note). The
       completion devices were put back behind two inverters whose second has a 0.15/1 um
       PMOS, so they act about 0.3 ns after SAE, once a normal decision has been released.
       The offset bench gives 6.46 mV sigma at typical with them.
     - offset row; compute at slow (function and access)
   * - S2
     - The latch stage of the plan (1/0.2 um tail) regenerates slowly, and its SAE-to-output
       path of 1.0 to 1.27 ns at slow would give roughly 2.6 ns of access against the 3 ns row.
     - degrades the access margin
     - Latch tail 1.5/0.2 um, which keeps L at 0.2 um for leakage. Release devices 1.5/0.4
       um. No set-reset latch, so both output edges start from the latch-node buffers.
     - access_time and access_time_stretch at slow, -40 and 85 C
   * - S3
     - Power-down leakage at fast. The 3/0.5 um release devices hold their gates at VDD
       with the channel at VSS and tunnel 13.8 nA per amplifier. With the completion chain,
       the local SAE inverter and the latch tail the plan drew about 29 nA per amplifier
       against 0.15 uA of headroom for all 32. NMOS longer than 0.13 um leak more, not less.
     - blocks the leakage row
     - Release gates of 0.6 um2, minimum devices in the completion chain, input tail
       0.5/0.13 um, latch tail 1.5/0.2 um, small buffer and output PMOS. A
       single-amplifier operating point at fast with SAE low gives 16.9 nA against 14.9 nA
       for the StrongARM, and the macro draws 1.94 uA in the sign-off run.
     - leakage row at fast (retention)
   * - S4
     - Kickback on the references, read from the plan as eight inputs on a REF line of
       twice a bitline's capacitance, which would be twice the charge per unit capacitance
       of a bitline.
     - degrades margin
     - None needed. Each REF line carries four inputs, those of the AND-mode (or NOR-mode)
       amplifiers of its four columns, so both lines see two inputs per bitline
       capacitance, as in R2. The plan's "eight" was wrong. The input pair is the
       StrongARM's, so the charge per input is unchanged.
     - sensing rows at every corner and both temperature ends; compute margin_mv
   * - S5
     - On the reviewer's netlist the offset bench's 10 kOhm sources did not settle an
       80 mV step within the 1 ns low half period, so a ±40 mV strobe saw 27 mV.
     - blocks the offset row
     - None needed in the bench. With the amplifier as built the strobes of the offset
       bench stay within its 3 mV rule in all 30 samples at typical (about 2 mV from the
       intended step in the nominal run).
     - offset row (the post-processing fails a strobe more than 3 mV off)
   * - S6
     - The plan's NAND set-reset latch needs two gate delays for OUT falling, about
       0.12 ns more than rising, and OUT and OUTB are both high for a gate delay on a flip.
     - note
     - Replaced by push-pull drivers from the buffers with a weak keeper. Driving a
       pull-down straight from a latch node was tried and coupled the last result into the
       next decision (the offset sweep flipped three times), so both edges come from the
       buffers. col_logic uses all four outputs only after SAE has resolved, and access is
       taken at the last output edge.
     - compute (function and access); offset row
   * - S7
     - The specification names StrongARM amplifiers. The output latch powers up in an
       unknown state and holds it through power-down.
     - note
     - The deviation is recorded in the datasheet, with the reason: the StrongARM missed
       the 8 mV row in fourteen variants (sense amplifier offset note). The keeper holds
       the last result through power-down. After release the first operation is issued
       on the edge after READY rises, and its own SAE sets the outputs.
     - retention (wake and ready); controller_reset

Review of the built specification
----------------------------------

The macro as signed off (double-tail amplifiers, extracted column, column model, controller
testbench) was read again against its netlists, benches and datasheet, and the compute
bench was run outside CI with another data pattern where the levels are closest. That run
gave no wrong bit. The cases below came out of the reading.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The datasheet let the clock run in power-down. The input latches' enable and the
       controller's clocked cells then switched every cycle, about 12 to 14 uA at 100 MHz,
       which the leakage hold never saw because it held CLK low.
     - blocks leakage in an allowed mode
     - A latch-based clock gate on VDD at the macro's entry, enabled by PG_EN, stops the
       clock for the controller and the input latches in every power-down mode. It opens
       again for the first rising edge after PD_REQ falls.
     - deep_sleep_current at fast, the highest of the clock stopped low, stopped high and
       running at 100 MHz, each with the host pins low and high; controller_bench (no edge
       of the gated clock in any power-down)
   * - F2
     - The model is compared with a four-column slice driven through 500 ohm sources, not
       with the macro, so at slow, -40 C it is 15.5% short of the compute bench's access
       time, and slow at 85 C is never compared.
     - degrades the model
     - Not built yet. The slice is to take its wordlines, dummy wordline and SAE from the
       macro's decoder, row drivers and full SAE load.
     - not covered yet (signoff/pending, review-F2)
   * - F3
     - RST_N cleared the power-down flip-flop, so a reset while PD_REQ was high raised
       PG_EN and READY and left retention.
     - degrades the handshake
     - While RST_N is low the controller's state follows PD_REQ and PD_MODE, so READY,
       PG_EN, ISO, SLEEP and SHUT follow PD_REQ, and a reset released with PD_REQ high
       leaves the macro in the requested mode.
     - controller_bench (resets in every mode with PD_REQ high and low, the clock running
       and stopped); controller_reset (every output known in reset in each mode)
   * - F4
     - The sensing bench sets no start state on the amplifiers, so an amplifier that never
       decides passes where its power-up state is the expected value.
     - coverage gap on sensing
     - Not built yet. Every amplifier is to start on the wrong side and must make an edge
       after SAE.
     - not covered yet (signoff/pending, review-F4)
   * - F5
     - margin_mv subtracts five times 8 mV, while the model's estimate with the macro's
       own SAE edge is 9.19 mV at fast.
     - degrades margin (stated high)
     - Not built yet. An offset run with the macro's SAE chain and load at typical and
       fast.
     - not covered yet (signoff/pending, review-F5)
   * - E9
     - The double-tail amplifier put access at slow, 85 C at 2.31 ns, so the 2 ns stretch
       row is missed.
     - misses a stretch row
     - Not built yet. The time is to come out of SAE to the last output.
     - access_time_stretch (printed, missed)
   * - E10
     - The access-time and compute plots and most crossing rows are from earlier
       amplifiers.
     - degrades the datasheet
     - Not built yet. They are to be run again with the amplifier as built.
     - not covered yet (signoff/pending, review-E10)
   * - E11
     - The wake-up runs started with VGND at 0.42 to 0.5 V, although the deck set the
       operating point's 0.19 V, so the start was not the settled power-down state.
     - coverage gap on wake_time
     - Each wake-up run first holds the macro in the mode it wakes from, entered by a
       reset with PD_REQ high, until the run's own power-down state has settled, and the
       release starts from there. Setting every extracted VGND piece with .ic did not help,
       because a uic start does not hold those values (wake start note).
     - retention at slow (-40 and 85 C) and fast; light_wake at slow (-40 and 85 C)
   * - F6
     - Margin and deep-sleep current were stated for one data pattern as general, and
       model_agreement as met against the slice only.
     - degrades the datasheet
     - Statements narrowed. The model is 18.8% short of the macro.
     - no bench (review-F2 pending)

Review of the plan beyond the specification
-------------------------------------------

The power modes, the new access budget and the drawn sensing core were read by hand
against the cells as built before any of them was started.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - In deep sleep a FOOT clamp to VDD meets the row driver's PMOS drain, whose well is
       on VDDP, and a host pin held high meets the input latch's pass PMOS. Both
       forward-bias into the VDDP well and power the periphery back up, about 2 uA by
       estimate.
     - blocks the sleep budgets
     - Every signal from VDD into VDDP and every host pin enters through a gate. FOOT comes
       from a last inverter on VDD fed by its clamped WWL, and the input latches sit on VDD.
     - deep_sleep_vddp (VDDP with every host pin high, clock stopped and running, at fast);
       deep_sleep_current; planted fault foot_on_vddp (deep_sleep_retained)
   * - P2
     - With the bitline precharge on VDD and the reference precharge on VDDP, PRE_B falls
       in sleep and every precharge device turns on, and a droop of VDDP moves both
       references against the bitlines in operation.
     - blocks the sleep budgets and the margin after wake-up
     - Every precharge device and the PRE_B driver are on VDD, and PRE_B is held high in
       every power-down mode.
     - wake_margin and wake_errors (first compute after a deep-sleep release, slow at -40
       and 85 C, and fast); vddp_at_sae at typical and slow; deep_sleep_current
   * - P3
     - Isolation asserted in light sleep would clamp the Y pins against powered pin
       drivers, about 3 mA by estimate, and the outputs would not hold.
     - blocks the leakage row
     - Isolation only in deep sleep and shut-down.
     - light_sleep_current at fast with the clock running; controller_bench (ISO never high
       in light sleep); planted fault iso_in_light_sleep (controller_bench)
   * - P4
     - The access split was taken at sf, 85 C, while slow gives 2.21 and 2.31 ns.
     - blocks the new access budget as written
     - Not built yet. The split at slow is the budget, and the time is to come out of SAE
       to the last output.
     - not covered yet (signoff/pending, review-P4)
   * - P5
     - Replica lines built from whole strapped cells add 256 latches and tie VGND to VSS,
       and routing each reference to four columns adds wire that its bitlines lack.
     - blocks leakage; degrades margin
     - Not built yet. Replica lines from the read-port half of the cell, with matching wire.
     - not covered yet (signoff/pending, review-P5)
