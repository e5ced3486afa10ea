# Design failures

## Macro operating point does not converge

The first macro transient (the access stimulus at tt, with a stand-in slice that held only the RBL precharge) stopped before time zero. ngspice could not find the operating point through gmin and source stepping, because 256 bistable cells and the latches of the control logic have no unique DC solution. The macro benches now ramp VDD from 0 V over 2 ns and start the transient with `uic`, while RST_N holds the control logic in reset. The same run then wrote 0, 1 and 0 to row 15 and read them back on RBL15.

## Macro transient far too slow

That run took 7 minutes of CPU for 90 ns. A print step of 20 ps in `.tran` also caps ngspice's internal step at 20 ps, so every cycle took at least 500 steps. The macro benches now use a 0.2 ns print step and let the step control refine the edges.

With the 0.2 ns print step the same run still took 5 minutes of CPU for nine cycles, which would put the march bench near 50 minutes. The macro benches now set reltol to 1e-3 against the project's 1e-4. The run took 2 minutes 15 seconds, and the cell nodes and RBL15 ended each cycle within 2 mV of the 1e-4 run.

## Noise analysis in the read-margin bench

A `.noise` analysis after the read-margin transient (output across the slice's two input nodes) stopped with "too many iterations without convergence": the whole column bench, with the control logic's latches and flip-flops, has no DC operating point, and `.nodeset` on the cells did not help. The bench prints dv_mv only. The noise estimate needs a static copy of the slice in a deck of its own, which is not built yet.
