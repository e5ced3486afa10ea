Design review
=============

The plan was reviewed before any circuit existed. Each finding below has its failing case, severity, fix, and the test or run that covers it. No bench of this table has run yet, so no finding is shown closed by a run.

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
     - read_margin reads 1, 0, 1, 0 and measures the last two; patterns and march rows (not yet run)
   * - DR2
     - One slice on VREF in the read-margin bench, so VREF falls at about 1.9 times the read-0 rate
     - high
     - ishmarg_column carries the other 15 slices on VREF
     - read_margin netlist (spice/ishmarg_column.spice holds the 15 slices)
   * - DR3
     - refcell0 tied only RS's gate high, so KR and KD fight RS at about 10 uA a cell
     - high
     - The whole QB net (RS and KD gates) is tied in both replica cells
     - standby row with the replica column; planted fault refcell0_keeper_on_dummy (both not yet able to run)
   * - DR4
     - Input nodes sized for kT/C only follow the tail down when SE fires
     - medium
     - Each input node carries at least twice the input transistor's gate capacitance
     - access row at ss_cold (not yet run)
   * - DR5
     - CLK to SE through a global buffer too slow at the slow corner
     - medium
     - TAP, TAPB and SE made in each slice from CLKS and RDF
     - access row at ss_cold (not yet run)
   * - DR6
     - Write-data flip-flops loaded every cycle, so WBL steps couple into the floating RBL
     - medium
     - Write-data flip-flops load in write cycles only; the array netlist holds RBL to WBL coupling
     - energy and patterns benches toggle D during reads; coupling capacitors in spice/ishmarg_array.spice
   * - DR7
     - Logic, clock and decoder energy pushes the read to 3.0 to 3.8 pJ
     - medium
     - Gated write data, per-slice SE, budget re-split to 3.0 pJ
     - read_energy row at tt (not yet run)
   * - DR8
     - A read whose CLK stays high discharges RBL and VREF to near 0 V
     - medium
     - The datasheet states the longest CLK high time; standby is entered after an idle cycle
     - make target for the longest high time (not yet built); standby bench enters standby after an idle cycle
   * - DR9
     - The march transient takes 17 to 35 minutes with the default solver
     - medium
     - Macro transients use KLU, compared once with the default solver
     - CPU time of each bench at tt (not yet measured); solver comparison (not yet made)
