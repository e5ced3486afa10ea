# Design failures

## Macro operating point does not converge

The first macro transient (the access stimulus at tt, with a stand-in slice that held only the RBL precharge) stopped before time zero. ngspice could not find the operating point through gmin and source stepping, because 256 bistable cells and the latches of the control logic have no unique DC solution. The macro benches now ramp VDD from 0 V over 2 ns and start the transient with `uic`, while RST_N holds the control logic in reset. The same run then wrote 0, 1 and 0 to row 15 and read them back on RBL15.

## Macro transient far too slow

That run took 7 minutes of CPU for 90 ns. A print step of 20 ps in `.tran` also caps ngspice's internal step at 20 ps, so every cycle took at least 500 steps. The macro benches now use a 0.2 ns print step and let the step control refine the edges.

With the 0.2 ns print step the same run still took 5 minutes of CPU for nine cycles, which would put the march bench near 50 minutes. The macro benches now set reltol to 1e-3 against the project's 1e-4. The run took 2 minutes 15 seconds, and the cell nodes and RBL15 ended each cycle within 2 mV of the 1e-4 run.

## Noise analysis in the read-margin bench

A `.noise` analysis after the read-margin transient (output across the slice's two input nodes) stopped with "too many iterations without convergence": the whole column bench, with the control logic's latches and flip-flops, has no DC operating point, and `.nodeset` on the cells did not help. The bench prints dv_mv only. The noise estimate needs a static copy of the slice in a deck of its own, which is not built yet.

## Read stack too strong at the fast corners

The first bitcell and replica cells had a 0.15/0.5 um read stack. Its DC current (RBL and read word line at VDD) was 34.6 uA at ff, 1.32 V, -40 C and 22.8 uA at ff_hot, enough to take RBL near 0 V and VREF below the input pair's threshold within the 5 ns high phase. The read stack is now 0.15/1.0 um in all three cells: 19.4 uA at ff, 1.32 V, -40 C, 11.9 uA at ff_hot, 10.7 uA at tt and 8.0 uA at ss_cold.

## Address latches reopened before the word-line enables fell

In the first control logic the A, CE and WE latches opened on CLK low, in a race with WLE_RD and WLE_WR, which fall through a buffer loaded by the 16 row gates. A new address could reach the decoder while a write enable was still high. The latches now open on a kept NOR3 of CLK, WLE_RD and WLE_WR. The ctrl_race bench (inputs changing 0.3 ns after the rising edge) gave 0.455 ns from enable low to the first RA change at tt and 0.306 ns at ff_hot, with 0.38 mV on the write word line of an unselected row.

## Standby current read before the macro had settled

The standby bench first took the current 100 ns after CLK stopped, while the read bitlines and VREF were still charging through leakage, and read several times the settled figure. Each clock state is now held for 600 ns and the bench checks that the current has stopped drifting before it takes the figure.

## Noise of the static slice copy with its pair drains collapsed

A .noise run of a static copy of the slice, with SE held high, let the pair's drains settle near 0.3 V, where the input pair is in triode, a state that evaluation never reaches. The copy now holds XP and XN at their reset level through 1 H inductors, which fix the DC point and leave the nodes free in the AC and noise analyses.

## Offset bench took a low Q for a missing measure

At 0.9 V the offset bench reported "no sense enable or no Q" in every cycle with Q low: a low Q settles a little below 0 V (about -0.2 uV), and the bench used a negative value as its "not measured" sentinel. The sentinel is now -10 V and only a value below -5 V counts as missing.

## Access time missed at ss_cold

The first slice gave 6.37 ns from CLK rising to Q at ss_cold against 6 ns (access run at ss_cold on the schematic). Of the 1.37 ns after the falling edge, 0.55 ns went from the StrongARM output to Q through two inverters, a NAND set-reset latch and the Q inverter, all near minimum width. Skewing the inverters and widening the latch gave 6.23 ns. Q is now driven straight from the two output inverters (DN through one more inverter to the pull-up, DP to the pull-down) and held by a weak keeper, which gave 6.07 ns.
