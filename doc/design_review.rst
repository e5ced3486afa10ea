Design review
=============

The plan was reviewed before any circuit existed, and again once the first
blocks had landed. Each finding below has its failing case, severity, fix,
and the test or run that covers it. A run named here is a ``signoff sim`` or
``signoff run`` of the bench given, on the schematic.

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
     - read_margin netlist (ishmarg_column holds the 15 slices)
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
     - standby bench enters standby after an idle cycle; the longest-high-time target is not built yet (listed in signoff/pending)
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
     - not built yet; listed in signoff/pending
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
     - read_margin at ff_hot (166.3 mV) and ss_cold (77.6 mV); the fast, cold, high-supply crossing is listed in signoff/pending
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
