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

## Read energy twice the specification's limit

The energy bench at tt gave 7.91 pJ per read, then 8.26 pJ once Q was driven straight from the output inverters, against 4 pJ. A run of the energy stimulus with the slices, control, decoder and write drivers on separate supplies gave 7.38 pJ for the 16 slices, 0.70 pJ for the control and 0.16 pJ for the decoder. A read-margin column run with each slice's devices on separate supplies (two reads, 16 slices) split the slices' share into 3.43 pJ for the StrongARM latches, 0.73 pJ for the TAP window, 0.59 pJ for SE, 0.57 pJ for the delay lines, 0.46 pJ for the RBL and VREF precharge, 0.30 pJ for the precharge gating, 0.29 pJ for SED, 0.26 pJ for the outputs and 0.11 pJ for HOLDB. The plan budgets 0.9 pJ for the StrongARMs, whose input pair (6/0.7 um) and latch NMOS (4/0.4 um) are sized by the offset row.

Attempt 1: the delayed tail's gate SED fell about 0.2 ns after SE, so the reset devices pulled current through a tail still on. SED made as NOR(SEB, delayed SEB) falls with SE and cut the StrongARMs' share from 3.43 to 2.33 pJ (0.8 pJ less in all in the column run). To keep access, the delay of SED's rise had to be shortened, and offset sigma went from 5.13 to 5.74 mV (40 samples at tt) while access at ss_cold went from 5.973 to 5.987 ns. The change was taken back. Weakening the X-node reset devices (0.5 to 0.15 um) on top of that change saved 0.01 pJ in the same column run.

The read energy stays in signoff/pending at 8.26 pJ. Meeting 4 pJ needs a smaller StrongARM with its offset bought another way, for example a preamplifier shared by the latch, which is a change of architecture.

## Offset sigma just over 5 mV

The first cut of the slice gave 4.91 mV over 40 samples at tt; with the faster output stage (wider output inverters) it gave 5.13 mV, against at most 5 mV. Nominal slices at tt with a 20 mV step in series with one gate, ramped by the offset bench, showed how each device reaches the input: the input pair fully, the latch NMOS (4/0.4 um) at 0.75 of its threshold step, the latch PMOS at 0.14, the reset and output devices at none that the bench resolves. With the kit's mismatch coefficients (3.9 mV um for NMOS and 2.2 mV um for PMOS thresholds) that gives 2.7 mV from the pair, 3.3 mV from the latch NMOS and 1.0 mV from the latch PMOS, 4.3 mV in all before the mobility and length terms, so the latch NMOS weigh most: the pair's integration gain before the latch takes over is only about 1.3.

Sizes tried on the same runs: latch NMOS 8/0.4 um gave an estimated 4.1 mV for 64 ps more from SE to Q at ss_cold; a pair of 12/0.7 um with 10.5 um input capacitors (to keep them at twice its gate capacitance) gave an estimated 3.9 mV but cut the read margin at ss_cold from 77.6 to 40.2 mV, because the larger capacitors slow the bitline; twice the first tail current raised the latch weight to 1.0. None was kept. The offset row stays in signoff/pending at 5.13 mV.

## Patterns run stopped at sf_cold

The patterns run at sf_cold stopped at 282 ns with "Timestep too small" (2.5e-22 s) at the output of a NAND2 in the control logic, so it gave no figure. The runs at the four other corners read back with 0 errors. The same deck cut at 300 ns passed that point with rshunt = 1e12, with reltol 5e-4 and with trtol 3, so the stop is numerical, not a state of the circuit. The patterns bench now sets rshunt = 1e12, the cheapest of the three.

## Write data lost when D changed at its hold time

At ss_cold the write-data flip-flops, clocked through the clock gate (sg13g2_lgcp_1), took D after the rising edge, because the gate's delay added to their hold time. On the timing bench, where every input is valid only from 1.0 ns before to 0.3 ns after each rising edge, a 1 was written to row 6 while D fell 0.3 ns after the edge. WD0 was at 0 V 5 ns into the write, row 6 kept its 0 and the read that followed gave 1 error (timing at ss_cold on the earlier control logic). D now passes through a latch on the kept latch gate with A, CE and WE, closed through the high phase, and the gated flip-flops load from that latch. The same bench then read back with 0 errors at tt, ss_cold, ff_hot, sf_cold and fs_hot (timing at each corner, one run each).

## Trapezoidal integration stopped the macro runs

To cut CI time, the access bench at tt was run with trapezoidal integration and a 1 ns largest step: 150 s of CPU against 203 s with gear, and the same access time within 0.5 ps. The patterns bench with the same options then stopped at tt, ss_cold and ff_hot with "Timestep too small" at node CLK, and read back with 0 errors at sf_cold and fs_hot (patterns at each corner, one run each, on the slice of that hour). The macro benches kept gear then. With trtol 3 and the 1 Tohm shunts added since, and the default largest step, trapezoidal integration read back with 0 errors at tt, ss_cold, ff_hot and sf_cold (patterns at each corner, one run each, drawn slice and routed control, about 24 CPU-minutes a corner), and the patterns, march and access benches now use it. The standby bench keeps gear, because its two current windows, which must agree within 1%, drifted by 2.6% and 13% under the trapezoidal rule (standby at tt on the lean slice, one run), and the energy and reset benches keep it too, since they were not compared.

## Offset from the halved latch NMOS

With the latch NMOS at 2/0.4 um and the pair at 6/0.7 um, the completion-ended slice gave 5.59 and 5.70 mV of offset sigma over 40 samples at tt (sa_offset, two runs). Turning mismatch off one device at a time split it into 2.32 mV from the pair, about 5.0 mV from the latch NMOS (which reached the input at 0.64 to 0.69 of their threshold step) and 1.32 mV from the rest. A first tail of 0.15 um lowered the latch NMOS's reach to 0.31 but cost 0.4 ns of access at ss_cold. Latch NMOS of 8/0.3 um gave 4.10 mV. A 10/0.7 um pair with 82 fF input capacitors (twice its gate capacitance) and a 2.5/0.5 um first tail then gave 3.96 mV (sa_offset at tt, 40 samples, schematic with estimated wiring), and was 66 ps faster at ss_cold. The latch NMOS stay at 8/0.3 um, not halved.

## Second tail too late with a PMOS detector

The second tail's gate first took XP and XN on PMOS inputs, which trip only once X has fallen below VDD less a PMOS threshold, about 0.45 V at ss_cold. The second tail then turned on 370 to 450 ps after SE, and regeneration ran on the weak first tail. A ratioed NMOS detector on XP and XN, loaded by a PMOS gated by SEB and followed by an inverter and NOR(SEB, SEDB), fires about 260 ps after SE. A single detector stack gave 3.2 mV of systematic offset, because it loads XP and XN unequally; two mirrored stacks bring it to 0.24 mV, the offset search's resolution.

## Q glitch with the pull-up driven from OUTN

Driving the Q pull-up straight from OUTN, to make the read-1 path as short as the read-0 path, glitched Q: with 5 mV of input at tt both StrongARM outputs dipped below half supply in their common-mode fall, which turned the pull-up on in a read of 0. The path through DN and DNB stays, and the latch PMOS (3/0.2 um) and the output inverters' PMOS (1.5 um) were widened so that only one output inverter trips. The read-1 path is 19 ps longer than the read-0 path at ss_cold (access at ss_cold).

## Completion bit not cleared at 0.9 V

At ss, 0.9 V, 27 C the completion bit's DONEB node, pulled up by a 0.15/0.3 um PMOS into about 8 fF, did not clear within a 1 ns high phase, so SE never rose in the next read. DONEB's pull-up became 0.3/0.13 um, with wider set stacks and latch reset devices. A read of equal inputs then ends its window 1.3 ns before the next rising edge at that point (read_margin at ss_cold, 0.9 V, 27 C).

## Offset search counted its own pulse twice

In one mismatch sample the offset bench took the interpolated peak of SE, measured exactly as SE fell, as a second pulse. The search for a second pulse now starts 20 ps after the first one ends.

## Offset search tolerance

The trip points moved by 0.4 mV between reltol 1e-3 and 1e-4. At 1e-4, gear and trapezoidal integration agreed within 1 uV, and trapezoidal took 30% less CPU, so the offset bench runs trapezoidal integration at reltol 1e-4.

## Read energy, second attempt

The completion-ended slice (window about 1 ns, second tail off with SE, no delay chain, latch NMOS 8/0.3 um) read at 9.56 pJ at tt (energy at tt, on the slice before its final pair and capacitor sizes), against 8.26 pJ for the first slice. A run of the final slice alone on separate supplies, outside the benches, took about 0.55 pJ a read: 198 fJ in the StrongARM and its reset, 72 fJ for SE, 70 fJ for the TAP window, 54 fJ of precharge, 47 fJ in the second tail's gate, 45 fJ in the output stage, 41 fJ in the completion bit and 27 fJ in the precharge gating. Sixteen slices alone come to about 9 pJ, so the 4 pJ row is out of reach with sixteen StrongARM slices of this kind. This is the second of three recorded attempts.

## Systematic offset of the first drawn slice

The first drawn slice read about -10 mV of systematic offset (two mismatch draws at tt: -16.0 and -7.1 mV extracted against -5.0 and +0.6 mV on the schematic, sa_offset). OUTN carried 31.1 fF of wiring against 26.0 fF on OUTP, because the SEB wire ran beside OUTN only, and the ABBA pair gave XP 2.04 um2 of drain area against 1.14 um2 on XN. Reruns of the extracted bench with single coupling capacitors taken out showed that the nets switching near the decision weigh most: SEB on OUTN was worth about -14 mV, SED on XN about 11 mV, and TAP or TAPB on an output about 6 to 7 mV per fF. The pair is now eight fingers, AABBBBAA, with XP and XN each on two inner drains, and SEB, SED and SE each run on both sides of the slice's axis. The extracted slice then read +3.5 mV of mean offset over 10 samples at tt (sa_offset on the extracted slice). The outputs still differ by 0.9 fF, and TAP couples 0.40 fF to INP against 0.05 fF to INN.

## Wire loads estimated too low

The slice's estimated wire loads came to 36 fF, with 3 to 4 fF on TAP, TAPB, PREG and SE. The drawn slice is 6.0 um by about 117 um, and its extraction holds 295 fF of wiring, among it 45 fF on PREG, 38 fF on TAP, 35 fF on TAPB and 38 fF on SE (signoff pex on the drawn slice). The estimate took the 6.0 um pitch but not the height that 83 devices and two 4.5 by 12 um capacitors need in that width.

## Access missed on the extracted slice

The window, SE and output-inverter drivers were sized for 1 to 4 fF of estimated wire, but the drawn slice carries 25 to 38 fF on TAPB, TAP, SEB, SE and DN. Access at ss_cold on the extracted slice came to 6.525 ns against 6 ns: 0.737 ns from CLK to SE, 0.403 ns from SE to the latch output and 0.390 ns from there to Q for a 1 (access at ss_cold). On the schematic with estimated wiring it was 5.916 ns.

Attempt 1: wider drivers (MWP1 and MWP2 5 um, MSN1 and MSN2 4 um, MEP 5 um, MTN 1 um, MBN1P and MBP1P 2.5 um, MBN1N and MBP1N 2.2 um) gave 6.354 ns (0.635, 0.388 and 0.331 ns), with offset sigma 3.65 mV and a mean of +6.7 mV (sa_offset on the extracted slice, 40 samples) and 18.83 pJ a read at tt (energy). Sizes beyond these reached 6.258 ns, but a read of 1 failed at tt, 0.9 V, 27 C, because SE rose in the cycle before the read. The change was not kept: it misses the row all the same and moves the systematic offset, which the read margin pays at ss, 1.08 V, 105 C, the wrong way. The SE-to-output part is the latch into about 30 fF on OUTP and OUTN, so the row needs shorter SE, OUTP and OUTN wires (a slice floorplan with the latch next to the window gates), not wider drivers.

## Drawn slice at 0.9 V

At ss, 0.9 V, 27 C the extracted slice no longer reads in the column benches: the read-margin bench stops because precharge starts 3.2 ns after the last falling edge, past its 3 ns bound, and the setup and hold bench finds no sense enable inside the low phase (crossings at that point, one run of each). The schematic with estimated wiring read there with 26.9 mV of margin. The slower gates into the drawn wiring cost the time that the low phase leaves at that supply. 0.9 V lies below the specification's supply range, so only the stretch row and the window row at that point stand open.

## Precharge still on after the word line rose

At ss_cold the slices' precharge PMOS stayed on until 1.6 ns after the rising edge, 1.1 ns after RWL had risen, because synthesis drove PRE_N (about 160 fF across 16 slices and the column wire) from an sg13g2_and3_1. RBL and VREF lost about a fifth of their discharge time: the read margin at ss_cold was 62.5 mV. The model showed it first, because its window taken from the word line alone overstated the column's difference by a third. PRE_N now comes from a kept sg13g2_buf_4, and the precharge releases 1.0 ns after the edge (the slice's own PREG gating takes the rest). The read margin at ss_cold rose to 78.4 mV (model bench at ss_cold, extracted slice).

## Read flag setup after place and route

The stock flow's port buffers and a placement buffer add about 0.25 ns to the path from CE through the request latch to the read flag's flip-flop, which is clocked by the edge that closes that latch. At the slow corner with the 5% derate setup misses by 0.141 ns (flow bench), and with the routed netlist in the timing bench no read senses at ss_cold, because RDF never rises. Without port buffers setup was met (0.058 ns) and hold missed (-0.059 ns). RDF now comes from the kit's latch with clear (sg13g2_dlhrq_1), open while CLK is high, since it is used only from the falling edge on. The flow then gives a worst setup slack of 0.056 ns (the write clock gate's path), a hold slack of 0.043 ns and no violation (flow bench), and every transistor bench simulates the routed netlist. The timing bench on it reads back with 0 errors at tt, ss_cold, ff_hot, sf_cold and fs_hot (`signoff sim` of the timing bench at each corner).

## Model against the column at ss, 1.08 V, 105 C

At that crossing the model's margin is 41.71 mV against 34.93 mV on the extracted column, 19.4% apart, outside the 15% that the agreement row holds at the five corners (make model). The model reads high at every point, by 4 to 10 mV of difference, because it does not carry the word line's coupling into RBL at the start of a read, the lag of the input nodes behind a falling VREF through the pass gates, or the kick that isolation gives each input node. Those terms weigh most where the margin is smallest.

On the lean slice with the sense timer the model gives 40.68 mV against 35.14 mV on the column there, 15.77% apart (make model), still outside 15%. No row holds the model at that crossing yet, and signoff/pending lists it with the supply fit.

## Read stack too strong for the lean slice

The lean slice puts about 35 fF on each input node where the first slice had about 100 fF, so with the landed read stack (0.15/1.0 um) RBL and VREF fell about a third faster. With CLK held high 12 ns at ff, 1.32 V, -40 C, VREF reached 0.12 V and RBL 0.004 V, and a 0 read as 1 (long_high on the schematic). The lean StrongARM does not resolve a read of 0 once VREF is below about 0.6 V with RBL near 0.15 V, because the small input capacitors follow the tail down and leave neither input device on. The read stack of all three cells was lengthened to trade that case against the read margin at ss, 1.08 V, 105 C, the lowest of the range (read_margin and long_high on the extracted slice, one run each):

| Read stack length (um) | Margin at ss, 1.08 V, 105 C (mV) | VREF after 12 ns high at ff, 1.32 V, -40 C (V) | Reads with CLK high 12 ns |
|---|---|---|---|
| 2.0 | 42.21 | 0.597 | a 0 read as 1 |
| 2.2 | 35.14 | 0.646 | 0 errors |
| 2.3 | 31.99 | 0.677 | 0 errors |
| 2.75 | 20.39 | 0.772 | 0 errors |

The cells now use 2.2 um. The replica keeps seven refcell0 a row, since the three cells scale alike.

## One column with the sense timer before the layout

Before the slice was drawn, one data column with the sense timer, the lean slice and 15 slice loads on VREF and on the timer's lines was read at tt with each part on its own supply (schematic, the landed 1.0 um read stack, one run). A read took 4.087 pJ: control logic 1.009, decoder and word lines 0.116, RBL and VREF charge 0.452, StrongARMs 1.573, timer and lines 0.720, output latches and Q 0.217 and the cells 0.001 pJ, and the parts added up to the single-supply run within 0.007%. Only the data column's Q toggled in that deck, so the output share is low by about 0.27 pJ against a read where every bit toggles. The control logic was the largest miss against its 0.5 pJ line. The deck was a design aid and is not kept; the energy bench now splits the whole macro the same way.

## Read energy, third attempt

With one sense timer for the 16 slices and the lean slice drawn 49.23 um tall, a read takes 5.80 pJ at tt against 4 pJ (energy at tt on the extracted slice, each part on its own supply in a copy of the macro, adding up to the single-supply run within 0.001%). The slices' own timing gates and most of their wiring are gone, and the 18.02 pJ of the first drawn slice fell to this split:

| Part | First drawn slice (pJ) | Lean slice and timer (pJ) | Plan (pJ) |
|---|---|---|---|
| Control logic | 1.65 | 1.38 | 0.5 |
| Decoder and word lines | 0.16 | 0.18 | 0.16 |
| RBL and VREF charge | 0.92 | 0.45 | 0.36 |
| StrongARM latches | 3.94 | 2.06 | 1.8 |
| Sense timing | 9.91 | 0.97 | 0.75 |
| Output latches and Q | 1.44 | 0.76 | 0.45 |
| Whole read | 18.02 | 5.80 | 4.02 |

On the schematic the same read took 4.61 pJ. The extracted wiring adds about 0.4 pJ to the StrongARMs, 0.4 pJ to the timer's lines and 0.26 pJ to the outputs. The control logic is the largest miss: its clock tree, the 38 input and data latches that open every cycle, and the port buffers switch in every read. This is the third recorded attempt, and the row stays in signoff/pending at 5.80 pJ.

## Access on the lean slice

Access at ss_cold is 5.905 ns on the schematic and 6.329 ns on the extracted slice (access at ss_cold, one run each). CLK to SE is 0.343 ns, inside the plan's 0.45 ns, but SE to the StrongARM output takes 0.591 ns against 0.25 ns and that output to Q 0.395 ns against 0.15 ns for a 1 (0.579 and 0.314 ns for a 0). The extraction adds about 9 fF on each StrongARM output and 11 fF on its tail, which the 2.5 um tail devices drive at low overdrive, and the output inverters wait for OUTN to fall well below half supply. This is the second recorded attempt; the row stays in signoff/pending.

## Read-stack fault stopped the column bench

On the lean slice the planted read-stack fault (data cell at twice the replica cells' length) turns the read of 0 into a 1, and the column bench stopped on its check of Q, so the fault's runs gave no figure and the fault was not counted as caught (whole .ci/run of commit 0e3f70a). The bench now counts wrong reads (read_errors) and the margin script fails only where a wrong read comes with a margin of zero or more. With the fault the margin at tt is -35.56 mV with one wrong read (read_margin at tt on the patched netlists).

## Standby at ff_hot stopped

The standby bench at ff_hot stopped at 0.6 ns with "Timestep too small" (2.5e-21 s) at node CLK, during the supply ramp (standby at ff_hot for the datasheet, outside CI). With reltol 5e-4 it ran through, giving 9.05 uA, and at tt it gave 118.11 nA against 118.08 nA with 1e-3 (standby at each corner, one run each).

## Model fitted over supply, with the input lag and the isolation kick

The model took its window and node capacitances at each point's own supply and held them at every other supply, so its sweep reported margin where the column barely reads. It now fits the window, C(V) of RBL and VREF, and the input nodes' lag at 0.9 V, at 1.32 V and at the point's own supply, interpolates between them, and refuses any supply outside that range.

The lag is the delay of each slice input node behind its node through the open pass gates, taken from the capacitance bench as the input node's distance from the node over the node's slope. It is a table against drop because it grows as the node falls into the range where neither pass device is strongly on. At tt it is 181 ps 0.1 V down and 309 ps 0.35 V down at 1.2 V, and 322 and 851 ps at 0.9 V. A single median over 0.1 to 0.6 V down (305 ps at tt, 505 ps at ss_cold) took 10.3 and 12.8 mV off the difference where the column loses 6.8 and 7.4 mV, and turned the model low by 5 mV at ss_cold (model at tt and ss_cold, one run each at commit 935feaf). The isolation kick is measured on the extracted column from the difference at the input nodes as TAP falls through half the supply to the difference at SE. It is small and favourable at every point run (-0.7 to -1.2 mV), and is held at every supply.

Each point below is one run of the model bench (make -j 2 model, one target a point, at commit 4e06428). The binding read is the read of 1 at every point.

| Point | Column on RBL and VREF at isolation (mV) | Model on the nodes (mV) | Column lag (mV) | Model lag (mV) | Column kick (mV) | Model margin (mV) | Column margin (mV) | Error (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 151.05 | 154.02 | 6.77 | 6.64 | -0.98 | 117.73 | 114.63 | 2.70 |
| ss_cold | 114.97 | 115.27 | 7.44 | 6.98 | -1.16 | 79.29 | 78.52 | 0.98 |
| ff_hot | 161.33 | 166.77 | 4.70 | 5.07 | -0.68 | 130.79 | 125.74 | 4.02 |
| sf_cold | 133.81 | 136.13 | 5.96 | 5.95 | -0.81 | 100.83 | 98.49 | 2.37 |
| fs_hot | 96.99 | 99.64 | 5.85 | 5.55 | -1.12 | 64.07 | 61.11 | 4.84 |
| ss, 1.08 V, 105 C | 69.78 | 71.62 | 4.18 | 4.64 | -0.69 | 36.52 | 35.14 | 3.92 |
| ff, 1.32 V, -40 C | 288.37 | 295.34 | 10.38 | 9.51 | -1.19 | 256.43 | 248.60 | 3.15 |

What remains is on the nodes, 0.3 to 7 mV high. The word line's coupling into RBL at the start of a read is still not carried, and the read-current fits, good to 2 to 3%, leave an error of that size.

The bench now runs the capacitance and window decks three times (twice where the point's own supply is 1.32 V). The window deck reads the second read after CE instead of the fourth and sixth, which halves its time (51 against 98 CPU-seconds, and 4.5795 against 4.5832 ns, at tt), but a point still takes 298 to 384 CPU-seconds (377 at tt), against 273 CPU-seconds at tt before the change (model at tt, one run at commit 1b6e3c2). The seven points took 41.0 CPU-minutes. With the two crossing rows CI runs the bench at seven points instead of five.

At 0.9 V the model is still high. At ss, 0.9 V, -40 C the margin command gives 58.08 mV of difference at sense time and 27.92 mV of margin, and the column gives 43.00 mV for the read of 0 and 45.47 mV for the read of 1 after a 0, with no wrong read (read_margin at ss_cold, 0.9 V, -40 C, one run of 112 CPU-seconds). That bench then stopped in its offset search ("Q unresolved at 0.741 V"), so it printed no margin. Less the offset and noise terms of the model's point (30.16 mV), the column's difference would leave about 12.8 mV. The cause is the low phase at that supply. At the rising edge RBL and VREF are 9 to 16 mV below the supply and the slice input nodes 43 to 139 mV below, so every read starts with charge shared from the input nodes, and a read of 1 after a 1 gives 71.84 mV against 45.47 mV after a 0. The model starts each node at the supply and does not carry this, so signoff/pending lists it. The column bench at ss, 0.9 V, 27 C was not run, because no point is fitted at that temperature.

## Access on the lean slice, third attempt

The tail was not starved by its own 11 fF but by TAPB. On the extracted lines TAPB, driven by a 3.5 um PMOS in the timer, crossed half supply 0.12 ns after SE and reached 0.9 V 0.26 ns after SE did at ss_cold, and it stood at 0.52 V when SE was at 0.98 V. The series tail device gated by TAPB set the start of the StrongARM's evaluation. The wiring's cost was split in a bench of the sense timer with 16 extracted slices (not one of the project's benches), which gave 1.320 ns for the three parts against 1.329 ns in the access bench. Taking single nets' wiring out of that extraction saved 137 ps for DN, DP, DNB, Q and QK, 113 ps for OUTP and OUTN, 92 ps for XP and XN and 13 ps for TAIL and TAILM. Tail devices of twice the width saved 75 ps in the same bench, and a TAPB driver of twice the width 160 ps.

The fix is in the timer and in device sizes that fit the drawn rows:

| Device | Was | Now |
|---|---|---|
| MIP1, TAPB pull-up (timer) | 3.5 um | 14 um |
| MSBN1 and MSBN2, SEB stack (timer) | 2.2 um | 6 um |
| MWP1 and MWP2, W pull-up (timer) | 2.5 um | 4 um |
| MSEP, SE pull-up (timer) | 7 um | 10 um |
| MTAIL and MTAILB | 2.5 um | 3.6 um |
| MBN1P and MBP1P, MBN1N and MBP1N | 1 and 0.3 um | 1.5 and 0.45 um |
| MDBN | 1 um | 2 um |
| MQP | 2 um | 3 um |

The longer tail fingers make the slice 49.78 um tall. MKP1 and MDBP now share one diffusion strip, so that MQP's third finger fits its row.

Access at ss_cold is then 5.862 ns on the extracted slice and 5.650 ns on the schematic (access at ss_cold, one run each). The whole .ci/run of commit 3a2d162 gave the same 5.862 ns, 4.57 mV of offset sigma, 32.07 mV at ss, 1.08 V, 105 C and 6.08 pJ, and the row is met. On the extracted slice CLK to SE takes 0.254 ns, SE to the StrongARM output 0.304 ns and that output to Q 0.303 ns for a 1, and the parts are 0.255, 0.305 and 0.262 ns for a 0 (5.822 ns). The other figures that the change moves were each run once on the extracted slice:

| Figure | Before | Now | Run |
|---|---|---|---|
| Offset sigma at tt, 40 samples | 4.05 mV | 4.57 mV (mean -0.88 mV) | the slice's own sign-off run |
| Read margin at ss, 1.08 V, 105 C | 35.14 mV | 32.07 mV | read_margin at that point |
| Read energy at tt | 5.80 pJ | 6.08 pJ | energy at tt |

The read takes 0.14 pJ more in the timer (1.11 pJ), 0.07 pJ more in the StrongARMs (2.13 pJ) and 0.07 pJ more in the output stage (0.83 pJ).

A 2 um PMOS in the output inverters was about 25 ps faster than the 1.5 um one but was not kept. Their trip point sits above the dip of the winning output, so with 5 mV of input at tt a read of 0 after a 0 pushed Q up to 0.79 V (0.51 V with a 2/0.6 um inverter), against 24 mV with the 1/0.3 um inverters and 28 mV with 1.5/0.45 um (the timer bench above with Q watched through repeated reads, one run each). With the final sizes Q rises by 28 mV in that read of 0 and dips to 1.07 V in a read of 1 after a 1, against 1.14 V before.

## CPU time of the macro transients

The whole CI took 267.5 CPU-minutes against the 200 that a 2-core machine can spend inside CI's limit, and the macro transients took most of it at about 21 CPU-seconds a 10 ns macro cycle. The macro netlist that the benches simulate holds 6,356 PSP devices, each evaluated through OSDI at every Newton iteration, because OSDI devices are never bypassed:

| Block | MOS devices | Other elements |
|---|---|---|
| Control logic, routed, kit standard cells | 1,240 | |
| Row decoder | 312 | 10 capacitors |
| Array, 256 cells | 2,560 | 96 capacitors |
| Replica column, 128 cells | 1,280 | 1 capacitor |
| Write drivers | 64 | |
| Sense timer | 52 | |
| Sense slices, extracted, 16 | 848 | 2,032 capacitors, 32 MIM capacitors |
| Whole macro | 6,356 | 2,141 capacitors |

An iteration therefore costs about 40 ms (6.2 us a device), and the CPU time follows the number of iterations. Solver settings were measured on an eight-cycle copy of the patterns deck, run through `signoff sim` with the extracted slice and the corner header: writes of 5555 and AAAA to rows 0 and 15, reads of both, the inverse words and reads again, 100 ns in all. It read back 5555, AAAA, AAAA and 5555 at both corners. The levels at the rising edge of SE, in the four reads:

| Corner | SE after CLK falls (ns) | RBL of a 1 (V) | RBL of a 0 (V) | VREF (V) | Q high (V) |
|---|---|---|---|---|---|
| tt | 0.276 to 0.277 | 1.2032 to 1.2074 | 0.8698 to 0.8725 | 1.0424 to 1.0463 | 1.2044 to 1.2047 |
| ss_cold | 0.396 | 1.0839 to 1.0871 | 0.8223 to 0.8250 | 0.9601 to 0.9636 | 1.0954 to 1.0957 |

A setting was kept only if every Q bit stayed the same, every sampled level (RBL0, RBL15, VREF and the input nodes of slices 0 and 15 at SE, every Q and four cells at each read's sample time) moved by under 2 mV, and every edge of SE, the StrongARM outputs and Q moved by under 5 ps. Each row is one run of the eight-cycle deck, and the CPU time is that of the transient (ngspice `rusage`). The last column gives the largest change of a sampled level and of an edge of SE, a StrongARM output or Q. The StrongARM's reset edge after SE falls, which no bench measures, is named where it moved by more than 5 ps:

| Setting beyond the bench's options | Corner | Time points | Newton iterations | CPU (s) | Against the reference |
|---|---|---|---|---|---|
| none (reference) | tt | 1,302 | 5,413 | 233.9 | |
| none (reference) | ss_cold | 1,229 | 5,333 | 234.9 | |
| print step 0.5 ns | tt | | | | stopped at 1.39 ns on a vanishing step at node CLK |
| print step 1 ns | tt | 1,061 | 4,690 | 211.6 | 0.91 mV, 2.6 ps, the StrongARM reset 8.4 ps |
| largest step 1 ns | tt | 1,070 | 4,827 | 207.5 | 0.91 mV, 2.6 ps, the StrongARM reset 8.4 ps |
| largest step 1 ns | ss_cold | | | | stopped at 1.37 ns |
| largest step 1 ns, vntol 1e-4 | ss_cold | 1,053 | 4,841 | 191.7 | 1.81 mV, 4.7 ps, the StrongARM reset 8.3 ps |
| minbreak 0.15 ns | tt | | | | stopped at 84.96 ns |
| abstol 1e-10 | tt | 1,302 | 5,412 | 227.0 | 0.012 mV, 0.2 ps |
| itl4 25 | tt | 1,302 | 5,413 | 248.0 | the same run |
| vntol 1e-4 | tt | 1,307 | 5,145 | 215.5 | 0.013 mV, 0.3 ps |
| vntol 1e-4 | ss_cold | 1,229 | 5,080 | 240.3 | 0.006 mV, 0.2 ps |

The run with itl4 25 repeated the reference's iterations exactly and still took 6% more CPU, so on this shared machine a CPU figure carries a few percent of noise, and the iteration count is the better measure. About 60% of the time points fall in the nanosecond after each clock edge, and a third of the steps sit at the 0.2 ns cap that the print step sets. A larger step only thins out the quiet stretches, and it cannot be used, because the supply ramp does not survive it. The first 3 ns of the eight-cycle deck, run at every corner, stopped on a vanishing step with a 1 ns largest step at ss_cold and fs_hot, with a 1 ns largest step and vntol 1e-4 at sf_cold and fs_hot, and with a 0.5 ns largest step and vntol 1e-4 at tt, ss_cold and sf_cold. With vntol 1e-4 alone and the 0.2 ns print step it started at all five corners. A minbreak that skips the end of each 0.1 ns input ramp stopped at 85 ns.

No setting is kept. vntol 1e-4 lets a node near 0 V converge within 0.1 mV in place of 1 uV and saves about 5% of the iterations at both corners, but that is within the spread of CPU time on this machine, the march bench and patterns at ff_hot, sf_cold and fs_hot were not run with it, and the standby bench stopped with it at ss_cold at 1.21 ns on a vanishing step in the supply ramp (standby at ss_cold, one run). A stop in CI costs a whole run, so the benches keep their settings and their 0.2 ns print step.

The benches run with vntol 1e-4, one `signoff sim` run each:

| Bench | Corner | With vntol 1e-4 | Without | ngspice CPU with vntol (s) |
|---|---|---|---|---|
| patterns | tt | 0 errors | 0 errors | about 1,600 |
| patterns | ss_cold | 0 errors | 0 errors | about 1,545 |
| access | tt | 5.7851 ns, CLK to SE 0.22217 ns | 5.7851 ns, 0.22217 ns | |
| access | ss_cold | 6.3295 ns, CLK to SE 0.34302 ns | 6.3292 ns, 0.34306 ns | |
| energy | tt | read 5.8044 pJ, write 3.5754 pJ, parts within 0.047% | 5.80 and 3.58 pJ, parts within 0.001% | |
| reset_write | tt | 0 errors | 0 errors | about 530 |
| long_high | ff_hot at -40 C | 0 errors, Q high 1.3465 V, dv0_mv 447.66 | 0 errors, 1.3470 V, 447.63 | 59 (65 without) |
| long_high | ff_hot at 105 C | 0 errors, Q high 1.3547 V, dv0_mv 381.42 | 0 errors, 1.3549 V, 381.42 | 67 (64 without) |
| timing | each of the five corners | 0 errors at each | 0 errors at each | 120 to 136 a corner |

The figures without vntol are from runs of the unchanged decks, except those of patterns, energy, reset and timing, which come from the whole CI run in the README. A 1 ns largest step with vntol 1e-4 met the limits at ss_cold, but it is not kept, because it did not start at sf_cold and fs_hot. The patterns runs' CPU time was read from the ngspice process, and includes about 16 s of reading the netlist. They come to 23.6 CPU-seconds a 10 ns cycle at tt and 22.8 at ss_cold. The eight-cycle reference took 23.4 at tt and 23.5 at ss_cold on the same machine without vntol, and the whole CI run gave about 21 a cycle on its own machine. The 5% of iterations that vntol saves is smaller than the spread of CPU time on this machine, and the macro cycle is not brought to the 20 CPU-seconds that the design review asks for. The time goes into the clock edges, where the step control must follow the logic, and scales with the 6,356 devices, so no solver setting found here cuts it further without changing results. The whole CI's CPU time stays in signoff/pending.

## Model refused where the low phase does not restore

The model starts every read from RBL, VREF and the slice's input nodes at the supply. At 0.9 V the low phase does not restore them, so each read starts from the one before, and the model read high there (58.08 mV of difference at ss, 0.9 V, -40 C against 43.00 mV on the column). The model now measures how far the nodes stand down and refuses a supply where that premise fails, rather than carry a history term.

The window bench gives one of its 15 idle slices a bitline of 16 cells with the column's wire and WBL coupling, and row 1's cell holds 0, so that the read at 30 ns discharges it. The restore deficit is the larger distance of that RBL or of the slice's input node below the supply at the next rising edge, at each fitted supply. Wherever its linear interpolation is above 2 mV, the margin, sweep and budget commands and the bench fail with the deficit and the supply. The bound is the read-history row's: a read of 1 after a 0 and after a 1 may differ by at most 2 mV of sampled difference, and a node that starts a read that far down can use all of it. The deficit at the edge overstates what is left when precharge is released, and linear interpolation overstates a deficit that falls steeply with supply, so both errors make the model refuse more, never less. VREF is not measured on its own, because it falls less than RBL in a read of 0 and each slice restores its share (about 65 fF) through a device of the same size as the one on its RBL (about 70 fF).

Each figure below is from one run of the model bench a point (make -j 4 model at commit f4330ac, 35.5 CPU-minutes for the seven points, 10.6 minutes on four cores).

| Point | Deficit at 0.9 V (mV) | Deficit at own supply (mV) | Lowest supply given a budget (V) | Column lag (mV) | Model lag (mV) | Model margin (mV) | Column margin (mV) | Error (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 7.22 | -0.21 | 1.105 | 8.01 | 6.63 | 114.82 | 110.11 | 4.28 |
| ss_cold | 100.38 | 1.62 | 1.08 | 11.20 | 6.94 | 77.20 | 74.72 | 3.32 |
| ff_hot | 0.22 | 0.04 | 0.9 | 6.49 | 5.08 | 130.11 | 120.58 | 7.90 |
| sf_cold | 12.07 | -0.08 | 1.05 | 10.27 | 5.92 | 99.12 | 94.40 | 5.01 |
| fs_hot | 0.12 | -0.22 | 0.9 | 5.64 | 5.54 | 60.59 | 56.67 | 6.93 |
| ss, 1.08 V, 105 C | 24.17 | -0.20 | 1.065 | 4.40 | 4.63 | 34.78 | 32.07 | 8.47 |
| ff, 1.32 V, -40 C | 1.00 | -0.06 | 0.9 | 14.16 | 9.55 | 253.22 | 243.01 | 4.20 |

A negative deficit is a node left above the supply. The lowest supply was found on a 5 mV grid from the committed parameters. At ss, 0.9 V, -40 C the margin command now stops with "at 0.9 V a read of 0 leaves RBL or its input node 100.38 mV below the supply at the next rising edge, more than the 2 mV restore deficit within which the model holds". The bench's own supply is within the bound at every point, closest at ss_cold (0.89 mV on RBL, 1.62 mV on the input node).

The same runs show a fault that the stronger timer drivers had brought in. SE now rises about 40 ps before TAP falls through half the supply (tt), so the column's terms took the TAP fall of the read before, and the bench gave 275.34% at tt (model at tt, one run at commit f4c9237, own supply only). Isolation is now the TAP fall that ends the read's high phase, found within 1 ns of SE on either side. The column's lag is now 0.1 to 4.6 mV above the model's at six of the seven points. SE now rises while the pass gates are still partly on (at tt RBL and the input node both step up about 13 mV with it), and the model's lag, taken on the idle column, does not see that. The errors (3.32 to 8.47%) are on the new timer and are not comparable with those before it.

One idle slice less on the idle bitlines moves the window at tt from 4.5942 to 4.5879 ns. Run in CI's way (own supply only), the bench at tt took 187.6 CPU-seconds against 200.8 before the change (model at tt, one run each, user time of the whole signoff sim, at d3b7cf5 and at f4c9237), so the extra slice and the 2.3 ns longer window run are within the spread between runs. The window deck alone took 58.1 CPU-seconds at ss, 0.9 V, -40 C and 48.6 at ss, 1.08 V, -40 C (ngspice on the deck with the kit's ss models only, one run each).

## Sense enable in a write cycle at 0.9 V

At ss, 0.9 V, 27 C the timing bench found a sense-enable pulse at 45.49 ns, in the low phase of the write cycle at 40 ns, after the read at 30 ns, so each later read's pulse was counted one cycle late and the bench stopped (make crossings at commit 2c2923a). A copy of the timing bench that also saved the control's latch gate, run once at that point, gave the cause. The request latches close on the routed clock tree's leaf of latch_open, which fell 0.52 ns after CLK rose (40.07 to 40.59 ns), while the bench turns WE to the opposite level 0.3 ns after the edge (40.4 ns at the pin). The latch took WE's change as it closed and resolved slowly, so WLE_WR ended at 43.3 ns, WLE_RD rose at 43.6 ns and RDF at 44.06 ns, and the timer sensed at the falling edge. The 0.3 ns hold of the datasheet is met at the five corners (input_hold) but not at 0.9 V, which lies below the specification's supply range and has no timing row. The read-margin bench at the same point, whose inputs do not change in the high phase, read correctly with one pulse a read and 5.63 mV of margin. No fix is made in this change; it is listed in signoff/pending.

## Metal5 space beside the input capacitors

The input capacitors' Metal5 bottom plates were stacked 0.21 um apart, and each Metal5 island that brings a top plate down lay 0.21 um from its plate. All of them are wider than 0.39 um and face each other over more than 1 um, where rule Mn.e of Metal(n) asks for 0.24 um, so the slice broke that rule in three places (a KLayout check of commit 63f70b3 outside the sign-off). The sign-off's DRC passed them, because the kit's deck measures the rule from each line to the wide part of its own layer, and in that form reports no pair of two wide lines. The plates and islands now keep 0.24 um, and `make layout` runs layout/wide_space.drc, which checks the rule on Metal1 to Metal5. Moving the capacitors reordered the devices of the extracted netlist, so the offset bench's fixed seeds fall on other devices. Its 40 samples gave 3.90 mV of sigma against 4.57 mV before the move (sa_offset at tt, `signoff run signoff/ishmarg_sa_slice.toml` before and after), a new draw of the mismatch and not a better slice.
