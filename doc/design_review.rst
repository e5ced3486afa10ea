Design review
=============

The plan was reviewed before any circuit existed, and again once the first
blocks had landed. Each finding below has its failing case, severity, fix,
and the test or run that covers it. A run named here is a ``signoff sim`` or
``signoff run`` of the bench given; from the review of the drawn slice on, the
slice in it is the extracted layout.

Plan review
-----------

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Slice input nodes never precharged, so VREF starts each read lower and a 0 reads as 1 on checkerboard read-back at ss_cold
     - high
     - SE is a pulse of about 1 ns, after which TAP closes the input gates again while precharge is on
     - read_margin reads 1, 0, 1, 0 and measures the last two; patterns and march rows (patterns at tt: 0 errors)
   * - DR2
     - One slice on VREF in the read-margin bench, so VREF falls at about 1.9 times the read-0 rate
     - high
     - ishmarg_column carries the other 15 slices on VREF
     - read_margin netlist (ishmarg_column holds the 15 slices); the model takes the VREF capacitance from the idle column with its 16 slices, and model_agreement holds it to the column: 4.15 to 13.63% over the five corners (whole .ci/run of 536c151)
   * - DR3
     - refcell0 tied only RS's gate high, so KR and KD fight RS at about 10 uA a cell
     - high
     - The whole QB net (RS and KD gates) is tied in both replica cells
     - standby row with the replica column; planted fault refcell0_keeper_on_dummy
   * - DR4
     - Input nodes sized for kT/C only follow the tail down when SE fires
     - medium
     - Each input node carries at least twice the input transistor's gate capacitance
     - access row at ss_cold, which also prints the regeneration time (0.316 ns from SE to the StrongARM output); the sampling capacitors are 110 fF against about 30 fF of pair gate capacitance (the noise bench's input-node capacitance, 145 fF, less the capacitor)
   * - DR5
     - CLK to SE through a global buffer too slow at the slow corner
     - medium
     - TAP, TAPB and SE made in each slice from CLKS and RDF
     - access row at ss_cold, which also prints the CLK-to-SE delay (0.363 ns; access 5.973 ns)
   * - DR6
     - Write-data flip-flops loaded every cycle, so WBL steps couple into the floating RBL
     - medium
     - Write-data flip-flops load in write cycles only; the array netlist holds RBL to WBL coupling
     - energy and patterns benches toggle D during reads; coupling capacitors in ishmarg_array
   * - DR7
     - Logic, clock and decoder energy pushes the read to 3.0 to 3.8 pJ
     - medium
     - Gated write data, per-slice SE, budget re-split to 3.0 pJ
     - read_energy row at tt: 8.26 pJ, missed and listed in signoff/pending; the slices take 7.4 pJ of it
   * - DR8
     - A read whose CLK stays high discharges RBL and VREF to near 0 V
     - medium
     - The datasheet states the longest CLK high time; standby is entered after an idle cycle
     - standby bench enters standby after an idle cycle; long_high holds a read of a 1 and a 0 high for the stated 12 ns at ff, 1.32 V, 105 C and -40 C, 0 errors (row longest_high_read, whole .ci/run of 536c151); at 14 ns a 0 reads as 1 at -40 C (signoff sim of long_high)
   * - DR9
     - The march transient takes 17 to 35 minutes with the default solver
     - medium
     - Macro transients use KLU, compared once with the default solver
     - access at tt under KLU and under the default solver gave the same figures to five digits (tcq 5.7064 ns, SE and StrongARM edges equal); KLU took 270 s of CPU against 329 s

Second review
-------------

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - SR1
     - The A, CE and WE latches reopen when CLK falls while a word-line enable is still falling, so a word line of the next address, or a write enable after a read, can pulse
     - high
     - The latches open on a kept NOR3 of CLK, WLE_RD and WLE_WR, so they stay closed until both enables are low
     - ctrl_race (control and decoder with macro loads, inputs changing 0.3 ns after each rise) prints the interval from enable fall to the first RA change and the peak of unselected write word lines; patterns changes A, CE, WE and D 0.4 ns after each rise
   * - SR2
     - RST_N in the middle of a write clears RA or WD while WWL falls, so another word is written
     - high
     - RA has no reset and its latch stays closed while CLK is high; RST_N drops the enables at once, so only the interrupted word can change
     - reset_write presets the array, cuts a write to word 5 with RST_N and reads the other 15 words back (row reset_in_write)
   * - SR3
     - Precharge can start before the slice's input gates isolate, which corrupts the sampled difference
     - high
     - The RBL precharge and a 1/16 share of the VREF precharge sit in each slice, gated by PRE_N and a local hold made of RDF, the delayed CLKS and TAP, so in a read precharge waits for the local TAP to fall
     - read_margin drives the column through the control netlist and decoder and prints the interval from TAP falling to precharge starting: 0.128 ns at tt, 0.207 ns at ss_cold, 0.092 ns at ff_hot, 0.161 ns at sf_cold, all positive
   * - SR4
     - No configuration requires the drawn slice, so offset, margin and access can pass on the schematic alone
     - high
     - The drawn slice gets its own configuration of kind analog with the offset row, and its layout key here
     - signoff/ishmarg_sa_slice.toml (DRC, LVS, extraction and sa_offset on the extracted slice, SIGNOFF PASS in the whole .ci/run of 536c151); signoff/ishmarg.toml names the layout, so every macro and column bench simulates the extracted slice
   * - SR5
     - A systematic latch offset is removed by the sigma statistic and never paid for in the margin
     - medium
     - sa_offset ramps RBL up and down and prints both trip points and their midpoint as offset_mv, so the mean over samples is the systematic offset; read_margin runs the nominal slice's ramp in both directions at the sampled VREF level of that corner and subtracts the larger trip-point magnitude
     - read_margin prints trip_up_mv, trip_down_mv and offset_systematic_mv and subtracts the last in margin_mv (0.51 mV at tt, the ramp's half step)

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The 0.15/0.5 um read stack discharges RBL to near 0 V and VREF below the input pair's threshold at ff, 1.32 V, -40 C
     - high
     - The read stack of the bitcell and both replica cells is 0.15/1.0 um, which cuts the read current from 34.6 to 19.4 uA at ff, 1.32 V, -40 C and from 13.4 to 8.0 uA at ss_cold (DC stack current, RBL and gate at VDD)
     - read_margin at ff_hot (158.60 mV) and ss_cold (78.40 mV), and the row read_margin_ff_cold at ff, 1.32 V, -40 C (293.55 mV), all in the whole .ci/run of 536c151
   * - L2
     - Read energy near 4 pJ, and the energy bench never reads the costliest word
     - medium
     - The energy stimulus reads 0000 right after FFFF, and the bench prints the RBL and VREF swing at sense time
     - read_energy row at tt (RBL swing 363 mV, VREF swing 126 mV at SE in the read of 0000)
   * - L3
     - The access bench can take an edge from a later cycle
     - medium
     - Every measure is bounded before the next rising edge and checked
     - access row at ss_cold (5.973 ns)
   * - L4
     - The replica column's wire load was that of two bitlines, and the column bench's RWL load was 33 fF
     - low
     - VREF carries the wire of eight replica bitlines (66.6 fF); the column bench carries 44 fF on RWL and 39 fF on WWL for the other 15 cells
     - read_margin at tt (132.9 mV)

Review of the running macro
---------------------------

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The slice schematic carried no wire load and access had 27 ps left at ss_cold, so the drawn slice would miss the access row
     - high
     - Estimated wire loads inside the slice schematic until it was drawn, then the extracted slice in every macro and column bench; the read-1 path to Q no longer than the read-0 path
     - access at ss_cold prints CLK to SE, SE to the latch output and the latch output to Q for a 1 and a 0 (on the extracted slice at ss_cold, 6.525 ns: 0.737, 0.403 and 0.390 ns for a 1; on the schematic with estimated wiring 5.916 ns: 0.420, 0.277 and 0.219 ns). The drawn wiring is heavier than estimated, so the row is missed and listed in signoff/pending
   * - R2
     - A delay chain timed the sense window, which ended after TAP had reconnected the input gates, so the latch reset kicked RBL and VREF and the input nodes started the next read above VDD
     - high
     - SE ends when the slice's own latch has resolved, and TAP reconnects only after that; no delay chain
     - read_margin at every corner prints the window's end against the next rising edge and the highest of RBL, VREF and the input nodes during evaluation (at tt on the extracted slice the window ends 3.42 ns before the next rising edge and the nodes rise at most 10.5 mV above VDD, against 67 to 110 mV before; at ss, 1.08 V, 105 C the margin went from 33.7 mV to 54.4 mV on the schematic, and is 28.0 mV on the extracted slice, which misses and is listed); the crossings table holds every crossing
   * - R3
     - Read energy was twice the limit with no sizing of that topology able to reach it
     - high
     - Second tail off with SE, window ended on completion, latch NMOS halved, local gates resized
     - energy at tt (9.56 pJ in the second recorded attempt, 8.26 pJ in the first; missed and listed in signoff/pending, see Design failures)
   * - R4
     - Offset sigma over its limit with a pair gain of about 1.3 before the latch took over
     - medium
     - Weak first tail and a second tail that turns on only once the X nodes have fallen, so the pair's gain carries the offset and the latch NMOS can halve
     - sa_offset, 40 samples at tt, on the schematic and on the extracted slice (3.96 mV on the schematic with estimated wiring, 2.91 mV on the extracted slice in its own configuration)
   * - R5
     - The margin subtracted six times the 5 mV bound while the measured sigma was above it
     - medium
     - Meet the offset row; until then every quoted margin says it assumes the 5 mV bound
     - read_margin and sa_offset in the same CI run (the offset row is met, so the 5 mV term in every margin is the larger one)
   * - R6
     - A write at ss_cold lost data when D changed 0.3 ns after the rising edge, because the clock gate's delay adds to the write-data flip-flops' hold
     - medium
     - D passes through a latch on the same gate as A, CE and WE, and the gated flip-flops load from it
     - timing (control, decoder and one column, every input valid from 1.0 ns before to 0.3 ns after each rising edge) at every corner, row input_hold (1 error at ss_cold on the earlier logic, 0 errors at every corner with D latched)
   * - R7
     - CI fitted its 120-minute limit only on 8 cores
     - medium
     - sa_offset at most 10 s a sample; every bench's CPU time reported
     - the CPU time of each bench and of the whole CI in the README (about 10 s of CPU a sample; the whole CI's CPU time is over 200 minutes and listed in signoff/pending)

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - SE ended by completion alone fires again once the latch has reset, and a latch that never resolves keeps SE high into the next access
     - high
     - One state bit per slice, set when the two output inverters differ and cleared while CLKS is high; SE is CLKS low, RDF and not the bit; TAP isolates only in a read and reconnects once the bit is set and the latch has reset, or when CLKS rises
     - read_margin fails unless each read has exactly one SE pulse; a read of equal inputs ends its window before the next rising edge (one pulse in each read at every corner; at tt on the extracted slice a read of equal inputs ends its window 3.41 ns before the next edge)
   * - P2
     - A smaller pair with halved latch NMOS would exceed 5 mV
     - high
     - The pair keeps about its area and the latch NMOS halve; the reach of each device is measured with a step in series with its gate
     - sa_offset, 40 samples at tt, and the series-step reach of each device (the pair reaches the input at 1.01 of its threshold step, the latch NMOS at 0.78 and the latch PMOS at 0.17; the latch NMOS stayed at 8/0.3 um because 2/0.4 um gave 5.6 mV)
   * - P3
     - The energy target could not be reached from the plan's own figures
     - high
     - Energy split rebuilt from measured shares, target the specification's 4 pJ with at most three recorded attempts
     - energy at tt (as R3)
   * - P4
     - The access split was 0.33 ns below what the first slice measured
     - high
     - The split is taken from the measured parts with at least 0.23 ns of named cuts
     - access at ss_cold printing its three parts (as R1)
   * - P5
     - A stated hold of 0.3 ns for D changes nothing while D is clocked through the clock gate
     - medium
     - D is latched on the same gate as A, CE and WE
     - timing at every corner (as R6)

Review of the drawn slice
-------------------------

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R8
     - The routed control logic never raised the read flag at ss_cold, so no read sensed, while every macro bench simulated the synthesised netlist
     - high
     - RDF comes from the kit's latch with clear, open while CLK is high; every transistor bench simulates the routed netlist
     - flow bench (setup 0.056 ns, hold 0.043 ns, 0 violations); timing on the routed netlist, 0 errors at tt, ss_cold, ff_hot, sf_cold and fs_hot
   * - R9
     - The model's supply sweep reported a healthy margin at 0.9 V, where the column barely reads, because the window and C(V) fitted at the corner's own supply were reused at every supply
     - high
     - The window, C(V) of RBL and VREF and the input nodes' lag are fitted at 0.9 V, 1.32 V and the point's own supply and interpolated, and the margin and sweep commands refuse any other supply. The lag (a table against drop from the capacitance bench) and the isolation kick (from the extracted column) are terms of the budget. Rows model_agreement_ss_hot and model_agreement_ff_cold hold the crossings. The window bench also measures how far RBL and the slice's input node stand below the supply at the next rising edge after a read of 0, and the model refuses any supply where that restore deficit is above the read-history row's 2 mV.
     - model at tt 4.28%, ss_cold 3.32%, ff_hot 7.90%, sf_cold 5.01%, fs_hot 6.93%, ss, 1.08 V, 105 C 8.47% (34.78 against 32.07 mV) and ff, 1.32 V, -40 C 4.20% (make -j 4 model at f4330ac, one run a point). At ss, 0.9 V, -40 C the margin command refuses, because a read of 0 leaves the input node 100.38 mV below the supply there (from the same parameters); the column at that point gave 43.00 mV of difference (read_margin there, one run, stopped in its offset search). The model gives no budget below 1.08 V at ss, -40 C.
   * - R10
     - No sizing or floorplan of a slice that makes its own timing reaches the read energy row (18.02 pJ, 9.91 pJ of it in the slices' own timing gates and wiring)
     - high
     - One sense timer for the 16 slices, and a lean slice of precharge, pass gates, StrongARM, output latch and completion devices, drawn 49.23 um tall; the read stack of all three cells is scaled to the smaller input nodes
     - energy at tt printing each part's share (the third recorded attempt, in Design failures)
   * - R11
     - Access stayed over 6 ns whatever was done to the drawn slice's wiring (6.52 ns, 0.73 ns of it from CLK to SE)
     - high
     - The timer takes CLK from the pin and drives TAP, TAPB and SE in parallel; each slice's tail is gated by its own TAPB, and the timer's TAPB driver is sized so that TAPB does not lag SE on the extracted lines
     - access at ss_cold printing its three parts for a 1 and a 0: 5.862 ns (CLK to SE 0.254, SE to the StrongARM output 0.304, output to Q 0.303 ns for a 1; 5.822 ns for a 0) on the extracted slice in the whole .ci/run of commit 3a2d162, against 6.329 ns before the TAPB driver and tail were widened
   * - R12
     - Long parallel control wires coupled into the deciding nodes, and VREF's bump at isolation was read as its swing
     - medium
     - The lines cross the slice's width on Metal3, supply tracks and VSS risers shield VREF from TAP and TAPB and the input nodes from RBL and VREF; swings are taken on the sampled input nodes
     - extraction of the slice (SE to OUTP 0.056 fF, to INP 0.074 fF, VREF to INN 0.86 fF); energy at tt printing the swings on the input nodes
   * - R13
     - The record of the energy miss named the wrong share
     - medium
     - signoff/pending and Design failures quote the shares that the energy bench prints
     - energy at tt printing each part's share

Review of the revised plan: one sense timer
--------------------------------------------

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - Input nodes reconnected at the next rising edge were not restored before precharge turned off, so a read of 1 after a 0 lost up to 140 mV against one after a 1
     - high
     - The timer ends the window on the completion line once for the macro and closes TAP once SE is low, with precharge on, in the low phase
     - read_margin prints history_mv (rows read_history, read_history_ss_hot, read_history_ff_cold, at most 2 mV) and the window's end: history 0.02 to 0.71 mV at the five corners, 1.46 mV at ss, 1.08 V, 105 C, 0.81 mV at ff, 1.32 V, -40 C; window end 3.34 to 4.17 ns, 2.06 ns at ss, 0.9 V, 27 C
   * - Q2
     - CLK to SE of 0.35 ns could not be reached with a round trip to the far end of the lines
     - high
     - Each slice's tail is gated by its own TAPB, so SE is driven in parallel with TAP and TAPB
     - access at ss_cold printing its three parts, on the schematic (5.650 ns, one run) and on the extracted slice (CLK to SE 0.254 ns, whole .ci/run of commit 3a2d162)
   * - Q3
     - The energy split did not hold at the slices' gate loads
     - high
     - The split rebuilt from sized parts; one column with the timer and 15 slice loads run at tt on separate supplies before the layout
     - the one-column run before the layout (Design failures); energy at tt printing each part's share
   * - Q4
     - An 80 fJ StrongARM, 5 mV of offset and 0.30 ns of regeneration cannot all hold
     - high
     - The StrongARM is sized by the offset row first (pair 20/0.3 um, latch NMOS 4/0.3 um, 4.5 by 3 um input capacitors)
     - sa_offset at tt, 40 samples: 3.92 mV on the schematic before the access fix, 4.57 mV on the extracted slice with the wider tail and output inverters (whole .ci/run of commit 3a2d162); 3.90 mV, a low draw of the same circuit with its extracted devices reordered by the capacitor move (whole .ci/run of commit 2feded0)
   * - Q5
     - The CPU budget was not met and the change named no cut
     - medium
     - Each solver setting measured against the gear reference on the access bench, and again on an eight-cycle copy of the patterns deck at tt and ss_cold; trapezoidal integration with trtol 3 kept, no later setting saved more than 5% of the iterations, so none was added. The address-race bench runs with KLU at a 100 ps print step
     - the solver table in the README and Design failures (CPU time of the macro transients); the CPU time of each bench and of the whole CI in the README: 278 CPU-minutes for the whole .ci/run of commit 3a2d162, still over 200 and listed in signoff/pending
