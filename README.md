# ishmarg

ishmarg is a 16-word by 16-bit synchronous single-port SRAM macro for the always-on domain of a power-management chip, on the IHP SG13G2 1.2 V MOS devices. Each word is one row of sixteen 10T read-decoupled cells. A read lets the selected row discharge sixteen single-ended read bitlines (RBL) while CLK is high, and a replica column discharges the reference VREF at half that rate. On the falling edge one sense timer isolates every column's two sampling nodes from RBL and VREF and fires the sixteen StrongARM latches, each of which drives its Q and holds it until the next read. The timer ends the window once every slice has resolved and then precharges RBL and VREF with the sampling nodes reconnected.

```
  CLK CE WE A[3:0] RST_N                D[15:0]
   |   |  |   |                            |
 +-v---v--v---v----------------------------v-+
 | ishmarg_ctrl (kit standard cells)          |
 +--+------------+-----------------+----------+
    | RA, WLE_RD, WLE_WR           | PRE_N, RDF            | WD[15:0]
 +--v----------+  RWL[15:0] +------v---------------+  +----v-----------+
 | row decoder |----------->| 16 x 16 10T array    |  | write drivers  |
 | + WL drivers|  WWL[15:0] | RBL, WBL, WBLB / col |<-| WBL, WBLB / col|
 +-------------+----------->+--+----------------+--+  +----------------+
                               | RBL[15:0]      | replica column -> VREF
 +--------------+  TAP, TAPB +--v----------------v--+
 | sense timer  |----------->| 16 sense slices:      |
 | (CLK, RDF,   |  SE, PREG  | precharge, sampling   |
 |  PRE_N)      |<-----------| gates, StrongARM, Q   |
 +--------------+    DONE    +----------+------------+
                                        Q[15:0]
```

The macro has no feedback amplifier and no self-biased block, so it has no stability or start-up row.

## Results

The sense slice is simulated from its extracted layout in every bench that holds it (capacitance only); the sense timer and the other leaf cells come from their xschem schematics, and the control logic's routed netlist is simulated at transistor level in kit standard cells. Unless the Run column says otherwise, a figure comes from the whole `.ci/run` of commit 2feded0 on a clean clone with an empty HOME. That run ended SIGNOFF PASS for the slice's configuration and SIGNOFF OPEN for the macro's, open only on the read energy row, with the four planted faults of the macro and the layout fault of the slice caught, in 58.5 minutes and 362 CPU-minutes on 8 cores. A figure that misses its limit is listed in `signoff/pending`.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Checkerboard and inverse, 256 bits | 0 errors at every corner | 0 errors at each of the five corners | patterns at each corner |
| Marching ones, 256 bits | 0 errors at tt | 0 errors | march, tt |
| Offset sigma, untrimmed, extracted slice | at most 5 mV at tt | 3.90 mV over 40 samples, a low draw: the same circuit gave 4.57 mV with its devices in their previous order (whole .ci/run of commit 3a2d162) | sa_offset, tt, 40 samples, `signoff run signoff/ishmarg_sa_slice.toml` |
| Read margin, worst-leakage column | at least 30 mV at every corner | tt 110.16, ss_cold 74.76, ff_hot 120.65, sf_cold 94.44, fs_hot 56.71 mV | read_margin at each corner |
| Access, CLK to Q | at most 6 ns at ss_cold | 5.862 ns | access, ss_cold |
| Hold SNM, mean less six sigma, 1.08 V, 105 C | at least 100 mV at each process | tt 367.2, ss_cold 392.0, ff_hot 339.9, sf_cold 377.2, fs_hot 346.7 mV | hold_snm at each corner, 40 samples |
| Standby current of the whole macro | at most 300 nA at tt | 122.04 nA, for the data given below | standby, tt |
| Read energy per access, 100 MHz | at most 4 pJ at tt | 6.08 pJ, missed (write 3.58 pJ) | energy, tt |
| Stretch: offset sigma | at most 3 mV | 3.90 mV, the low draw of the offset row, missed | sa_offset, tt, 40 samples |
| Stretch: read margin at 0.9 V, 27 C | above 0 mV at ss | 5.65 mV | read_margin, ss_cold at 0.9 V and 27 C |

Access at ss_cold splits into CLK to SE 0.254 ns, SE to the StrongARM output 0.304 ns and that output to Q 0.303 ns for a 1, and 0.255, 0.305 and 0.262 ns for a 0 (5.822 ns).

The standby figure holds for the data that the standby bench leaves in the array. It writes 5555 to word 0 and AAAA to word 1, and the other fourteen words keep the states that the supply ramp leaves in their cells, which the bench does not record. The current grows with the number of stored zeros, because a cell that holds 0 has two devices off across the whole supply in its read buffer and a cell that holds 1 has one, so a macro that holds more zeros can draw more. The bench has not been run with every word at 0000.

The read margin is the smaller bitline-to-reference difference on the slice's sampled input nodes as SE rises, in the read of 1 after a 0 and the read of 0 of the sequence 1, 0, 1, 1, 0 with the 15 unselected cells holding the data that leaks most. The larger trip point of the nominal slice searched up and down at that VREF level is subtracted, and six times the root sum of squares of the 5 mV typical offset bound and the noise. The noise is an estimate from a .noise analysis of a static copy of the slice at the start of evaluation, with the sampled kT/C of the input nodes added, since ngspice has no periodic noise analysis: 0.33 to 0.46 mV over the corners.

The project's own rows come from the design review and the crossings.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Other 15 words after a write cut by RST_N | 0 errors | 0 errors | reset_write, tt |
| Word-line enables low before the first latched address bit moves | at least 0 ns | tt 0.505, ss_cold 0.822, ff_hot 0.353, sf_cold 0.629, fs_hot 0.650 ns | ctrl_race at each corner |
| Peak of a write word line never selected | at most 100 mV | 0.25 to 0.38 mV | ctrl_race at each corner |
| Bits read back wrong, every input valid only from 1.0 ns before to 0.3 ns after the rising edge | 0 | 0 at each of the five corners | timing at each corner |
| Read margin at ss, 1.08 V, 105 C | at least 30 mV | 32.10 mV | read_margin |
| Read margin at ff, 1.32 V, -40 C | at least 30 mV | 243.12 mV | read_margin |
| Reads of a 1 and a 0 with CLK held high 12 ns | 0 errors at ff, 105 C and -40 C | 0 errors at both | long_high |
| Model read margin against the extracted column | at most 15% at every corner | tt 4.27, ss_cold 3.31, ff_hot 7.89, sf_cold 5.02, fs_hot 6.90% | model at each corner |
| Model read margin against the column at ss, 1.08 V, 105 C and ff, 1.32 V, -40 C | at most 15% | 8.43 and 4.19% | model |
| Logic bench failures, unknown outputs after reset | 0 | 0 and 0 | logic |
| Worst setup and hold slack, slow and fast, 5% derate; routing violations | at least 0 ns; 0 | setup 0.0665 ns, hold 0.0378 ns, 0 violations | flow |
| SE pulses in each measured read | exactly 1 | 1 at every corner | read_margin at each corner |
| Sense window end before the next rising edge | at least 2 ns | ss_cold 3.494, tt 3.999, ff_hot 4.231, sf_cold 3.779, fs_hot 3.722 ns | read_margin at each corner |
| Sense window end at ss, 0.9 V, 27 C | at least 2 ns | 2.357 ns | read_margin |
| Sense window end with RBL equal to VREF | at least 0 ns | 3.504 ns at ss_cold to 4.219 ns at ff_hot | read_margin at each corner |
| RBL, VREF and input nodes above VDD during evaluation | at most 30 mV | 11.2 to 15.6 mV | read_margin at each corner |
| Sampled difference of a read of 1 after a 0 against one after a 1 | at most 2 mV at every corner and at the two crossings | 0.03 to 0.68 mV; 1.36 mV at ss, 1.08 V, 105 C; 0.67 mV at ff, 1.32 V, -40 C | read_margin |

The crossings of the supply and temperature ranges are in doc/crossings.md (`make crossings` at commit 2c2923a, outside CI). Every read margin there is at least 30 mV, the lowest 32.07 mV at ss, 1.08 V, 105 C. At ss, 0.9 V, 27 C the timing bench found a sense-enable pulse in a write cycle, which signoff/pending lists.

### Read energy by part

The energy bench (`python3 -m ishmarg.energy`) runs the macro reading alternating words at 100 MHz while A and D toggle, once on one supply and once with each part on its own copy of the supply source. The second run uses a copy of the macro in which every block, and every group of the slice's devices, has its own supply net: precharge is every device gated by PREG, the StrongARM every device gated by SE or on a node that its reset devices pull up, and the output latch the rest. The parts must add up to the single-supply figure within 1%, or the bench fails.

| Part | pJ a read at tt |
|---|---|
| Control logic | 1.38 |
| Decoder and word lines | 0.18 |
| RBL and VREF charge | 0.44 |
| StrongARM latches | 2.13 |
| Sense timer and its lines | 1.11 |
| Output latches and Q, 20 fF each | 0.83 |
| Whole read | 6.08 |

The parts add up to the single-supply figure within 0.002% (energy at tt, whole `.ci/run` of commit 2feded0).

### Run cost

The whole `.ci/run` of commit 3a2d162 took 45.9 minutes on 8 cores and 278 CPU-minutes (user and system time of the run). That of commit 2feded0 took 58.5 minutes and 362 CPU-minutes on a slower machine. There the slice's offset bench took 2.46 minutes for its 40 samples on the layout of 3a2d162 (`signoff run signoff/ishmarg_sa_slice.toml` at commit 63f70b3, whose layout is that of 3a2d162) and 2.5 minutes on that of 2feded0 (its whole `.ci/run`), against 1.4 minutes in the run of 3a2d162. Both are more than the 200 CPU-minutes that a 2-core machine needs to finish inside CI's limit, so signoff/pending lists it. The time of each bench's runs in the run of 3a2d162, one ngspice thread each, taken from the first and last file of each run folder:

| Bench | Runs | Minutes, all runs |
|---|---|---|
| patterns | 5 corners | 120.1 (about 24 a corner, 22 CPU-seconds a macro cycle) |
| march | tt | 37.5 |
| model | 5 corners and 2 crossings, own supply only | 22.1 |
| read_margin | 8 points | 19.5 |
| energy | tt, two runs | 12.4 |
| timing | 5 corners | 10.5 |
| reset_write | tt | 8.7 |
| ctrl_race | 5 corners | 4.4 |
| standby, access | tt, ss_cold | 3.9 and 3.2 |
| long_high | 2 points | 2.0 |
| hold_snm, sa_offset | 200 and 40 samples | 2.0 and 1.4 |
| flow, logic | | 0.7 and under 0.1 |
| planted faults | 4 | 7.0 of wall time on 8 cores |

Macro transients use KLU. On the access bench at tt, KLU and the default solver gave the same figures to five digits, in 270 s and 329 s of CPU, on the first slice.

The patterns, march and access benches integrate with the trapezoidal rule and keep trtol 3, KLU, reltol 1e-3 and the 1 Tohm shunts. Each setting was measured against the gear reference on the access bench at tt (drawn slice, routed control, `signoff sim` of copies of the deck that differ only in their options line):

| Options beyond KLU, reltol 1e-3 and rshunt | CPU (s) | tcq_ns | CLK to SE (ns) |
|---|---|---|---|
| gear, trtol 3 (reference) | 248 | 6.0205 | 0.4561 |
| gear, default trtol | 197 | 6.0142 | 0.4556 |
| trapezoidal, trtol 3 | 186 | 6.0198 | 0.4564 |
| trapezoidal, default trtol | 155 | 6.0001 | 0.4623 |

Only the trapezoidal rule with trtol 3 holds every figure within 1 ps, so it is kept. With it the patterns bench read back with 0 errors at tt, ss_cold, ff_hot and sf_cold, in about 24 CPU-minutes a corner; an earlier trapezoidal run without trtol 3 and the shunts had stopped on vanishing steps at tt, ss_cold and ff_hot. The standby, energy and reset benches keep gear: the standby bench's current windows, which must agree within 1%, drifted by 2.6% and 13% under the trapezoidal rule (standby at tt, one run).

## What is built and what is not

These parts are built:

- the leaf cells as xschem schematics (bitcell, both replica cells, sense slice, sense timer, write driver, predecoder gate and row driver)
- the sense slice drawn in Magic Tcl, checked by KLayout's DRC, by its own check of the space beside wide metal and by netgen's LVS, and extracted into every bench that holds it
- the array, replica column, row decoder, column and macro as SPICE
- the control logic in SystemVerilog, synthesised by Yosys to kit standard cells, placed and routed by the stock ORFS flow and written out as a SPICE subcircuit from the routed netlist, with its Icarus testbench and reset test
- a testbench for every transistor row of the specification, the setup and hold bench, the bench that holds a read high for the longest stated time, the crossings of the supply and temperature ranges, and the measurement scripts with their pytest tests
- the error-budget model in Python, its bench against the extracted column and its fitted parameters
- the datasheet generator (`make datasheet`)
- six planted faults: a replica-cell keeper gate on the wrong net (caught by the standby row), a write driver whose second inverter takes WD (caught by the setup and hold row), a data-cell read stack drawn at twice the replica cells' length (4.4 um) (caught by the read-margin row, and moving the model's read-current fit), WD flip-flops without their reset (caught by the reset test), an input-pair finger wired to the other input in the layout (caught by LVS) and the input capacitors' bottom plates drawn 0.21 um apart (caught by the wide-metal space check, in tests/test_layout.py)

These parts are not finished, and each is listed in `signoff/pending`: the read energy row misses, the whole CI takes more than 200 CPU-minutes, and at ss, 0.9 V, 27 C, below the supply range, a write cycle after a read carries a sense-enable pulse.

## Sense timer

One sense timer (xschem/ishmarg_sense_timer.sch) drives the 16 slices. It takes CLK from the macro's pin, the read flag RDF and PRE_N from the control logic, and the completion line DONE from the slices.

| Line | Driven | In a read |
|---|---|---|
| TAP, TAPB | across the 16 slices | isolate the input nodes on the falling edge, and reconnect them once SE is low |
| SE | across the 16 slices | rises on the falling edge with TAPB, falls once every slice has resolved or when CLK rises |
| PREG | across the 16 slices | follows PRE_N, held off in a read's low phase until SE is high |
| DONE | by the slices, pulled up weakly in the timer | held low by every slice whose StrongARM outputs are still equal |

A state bit is set when DONE rises and cleared while CLK is high, and SE is CLK low, RDF and not the bit, so SE fires exactly once in a read. Each slice's tail is gated by its own TAPB as well as by SE, so isolation comes before firing in every slice without a round trip to the far end of the lines. In write and idle cycles SE stays low, TAP stays closed and PREG follows PRE_N. The pull-up of DONE conducts only while SE is high and the bit is clear, so it draws no current in standby.

The timer's own bench (benches/sense_timer.sp, `signoff sim signoff/ishmarg.toml sense_timer`) loads each line with 96 um of wire and estimated gates of 16 slices, and gives CLK to SE of 0.349 ns at ss_cold, one SE pulse in a read, after an idle cycle and in a read that never resolves, none in write and idle cycles, and 0.74 pJ a read for the timer and its lines at tt (one run at each corner, about 4 CPU-seconds each). In the macro the lines' wire comes from the slices' extracted layout.

## Layout

The sense slice is the one drawn block. `make layout` runs layout/ishmarg_sa_slice.tcl in Magic with the kit's device generators and writes build/layout/ishmarg_sa_slice.gds and the snapshot below (turned a quarter, so the slice reads left to right). The slice is 6.0 um wide, the column pitch, and 49.78 um tall, 298.68 um2 (`signoff run signoff/ishmarg_sa_slice.toml`). TAP, TAPB, SE, PREG, DONE and VREF each cross the whole width on Metal3, and VDD and VSS cross on every Metal1 rail and on shield tracks, so sixteen abutted slices form the sense timer's lines. RBL enters at the top edge and Q leaves at the bottom edge on Metal4. Supply tracks and VSS risers shield VREF from TAP and TAPB, and RBL and VREF from the input nodes. The input pair is sixteen fingers in a common-centroid order with a dummy at each end, the two 4.5 by 3 um MIM input capacitors are stacked over the input stage, and the matched nets are mirrored about the slice's axis. Every port is labelled on metal in the top cell.

![Drawn sense slice](doc/ishmarg_sa_slice.png)

DRC is KLayout's IHP deck, LVS is netgen against the xschem netlist, and extraction keeps capacitance only. The kit's deck, as the sign-off runs it, reports a narrow line closer than 0.24 um to a line wider than 0.39 um over a run of more than 1 um (rule Mn.e of Metal(n)), but not two wide lines that close. `make layout` therefore also runs layout/wide_space.drc, which checks that rule on Metal1 to Metal5 with the values from the kit's deck and stops the build on any pair it finds. The input capacitors' Metal5 bottom plates, and the Metal5 islands that bring their top plates down, keep that 0.24 um from each other. The configuration signoff/ishmarg_sa_slice.toml judges DRC, LVS and extraction and holds the offset row on the extracted slice; signoff/ishmarg.toml names the same layout, so every macro and column bench simulates the extracted slice.

The macro's area is estimated from the drawn slice, the cell pitch and the control logic's cell area, since only the slice is drawn: 16 slices (4,779 um2), the array at 6.0 by 2.6 um a cell (3,994 um2), the replica column of eight cells a row (1,997 um2) and the control logic's standard cells (1,611 um2, synthesised), about 12,380 um2 before the sense timer, the row decoder, the write drivers and wiring between blocks.

## Error-budget model

The model (ishmarg/model.py) predicts the read margin of the worst-leakage column from the figures of its blocks, and the failure probability of one read and of a whole-macro read, against supply. A node that starts a read at VDD with capacitance C(V) and carries a current I(V) falls by the solution of C(V) dV/dt = -I(V) over the evaluation window T.

| Node in a read | Current |
|---|---|
| RBL, reading a 0 | the selected cell's read current and 14 unselected cells holding 0 |
| RBL, reading a 1 | the selected cell with its stack off and 15 unselected cells holding 0 |
| VREF | 7 refcell0 and 1 refcell1 of the selected replica row and 105 unselected refcell0 |

The difference at sense time is the smaller of VREF less the read-1 RBL and the read-0 RBL less VREF. It is written as half the read-0 swing, less half the read-1 drop (the leakage), less the reference error (the distance of VREF from the midpoint of the two levels). The margin then pays the larger trip point of the nominal slice at VREF's level and six times the root sum of squares of the 5 mV offset bound and the noise, exactly as the read-margin bench does. The noise is an estimate from .noise of a static copy of the slice. The failure probability of one read is the Gaussian tail of the difference less the systematic offset over that sigma, and a whole-macro read fails if any of its 256 bits does.

The parameters come from block benches at the same corner, run by the command bench `model`:

| Deck | Circuit | Parameter |
|---|---|---|
| benches/model_cells.sp | a data cell and both replica cells in every state, RBL swept 0 to 1.4 V at each supply from 0.9 to 1.4 V | read current (alpha-power law with a tanh knee) and leakage (subthreshold with drain lowering), fitted over the whole sweep |
| benches/model_caps.sp | the idle column in the high phase of a read, a constant current drawn from RBL and from VREF | C(V) of RBL and VREF from the slope, every 50 mV down to 0.8 V below the supply, and the delay of the slice's input nodes behind each |
| benches/model_window.sp | control, decoder, rows 0 and 1, the sense timer and 16 slices, one of them on a bitline of 16 cells | T, the charge that a read takes from precharge release to isolation over its steady current, and the restore deficit after a read of 0 |
| benches/read_margin.sp | the worst-leakage column with the extracted slice | the isolation kick of a read of 1 and of 0, from the input nodes' difference as TAP falls through half the supply (the fall that ends the read's high phase, which SE can lead) to that at SE |
| benches/sa_offset.sp, benches/sa_noise.sp | the nominal slice | systematic offset, and noise with the sampled kT/C |

T, C(V) and the input lag are fitted at 0.9 V, at 1.32 V and at the point's own supply, each supply in a run folder of its own (supply_0.90V and so on), and are interpolated linearly in supply between them. The margin and sweep commands refuse a supply outside the fitted range. Each input node trails its node through the open pass gates, so the model takes the delay times each node's slope at the end of the window off the difference. The isolation kick comes from the column at the point's own supply and is held in mV at every other supply, which the margin command says.

The model starts every read from RBL, VREF and the input nodes at the supply. The window bench checks that premise at each fitted supply on its second slice, whose RBL a cell holding 0 pulls down in the read at 30 ns. The restore deficit is the larger distance of that RBL or of the slice's input node below the supply at the next rising edge. It is interpolated like the other fits, and wherever it exceeds 2 mV the model refuses the supply (the margin, sweep and budget commands and the bench all fail with the deficit and the supply). The bound is the read-history row's own: the sampled difference of a read of 1 after a 0 may differ from that after a 1 by at most 2 mV, and a node that starts a read that far down can take all of it. The deficit at the rising edge is an upper bound, because precharge goes on until it is released after the edge. VREF is not measured on its own. It falls less than RBL in a read of 0 and each slice restores its share of VREF (about 65 fF) with a precharge device of the same size as the one on its RBL (about 70 fF), so RBL's side is the larger. Linear interpolation overstates a deficit that falls steeply with supply, so the model refuses some supplies that would pass if they were fitted.

The same bench prints model_margin_mv, column_margin_mv and margin_error_pct for row model_agreement at the five corners, and for rows model_agreement_ss_hot and model_agreement_ff_cold at the two crossings. Beside them it prints the column's own split of the binding read (column_node_dv_mv on RBL and VREF at isolation, column_lag_mv, column_kick_mv) and the model's node difference and lag, so what the model still misses shows on the nodes. The word line's coupling into RBL at the start of a read is not carried.

| Point | Model margin (mV) | Column margin (mV) | Error (%) |
|---|---|---|---|
| tt | 114.82 | 110.11 | 4.28 |
| ss_cold | 77.20 | 74.72 | 3.32 |
| ff_hot | 130.11 | 120.58 | 7.90 |
| sf_cold | 99.12 | 94.40 | 5.01 |
| fs_hot | 60.59 | 56.67 | 6.93 |
| ss, 1.08 V, 105 C | 34.78 | 32.07 | 8.47 |
| ff, 1.32 V, -40 C | 253.22 | 243.01 | 4.20 |

These come from `make -j 4 model` at commit f4330ac on the lean slice with the stronger timer drivers, one run a point (35.5 CPU-minutes for the seven). `make model` runs the bench at the five corners and at the two crossings, each point a target of its own (model-tt, model-ss_hot and so on), and gathers the fits into ishmarg/model_parameters.toml, which says what made it. The restore deficit after a read of 0 is at most 1.62 mV at every point's own supply (ss_cold) and at 1.32 V. At 0.9 V it is 100.38 mV at ss, -40 C, 24.17 mV at ss, 105 C, 12.07 mV at sf_cold, 7.22 mV at tt and 1.00 mV or less at ff and fs, so the model refuses every supply below 1.08 V at ss, -40 C, 1.065 V at ss, 105 C, 1.05 V at sf and 1.105 V at tt, where the interpolated deficit is above 2 mV (checked on a 5 mV grid). From that file:

```
python -m ishmarg.model margin --vdd 1.08 --corner ss --temp 105
make budget
```

print each term of the budget at one point, and the table at every fitted point. A process or temperature that was not fitted, or a supply outside 0.9 to 1.32 V, is an error, not an extrapolation. The planted fault tests/faults/bitcell_read_stack_long.patch draws the data cell's read stack at 2 um while the replica cells keep 1 um. It moves the model's read-current fit and takes the read margin at tt to -6.8 mV (read_margin at tt on the patched netlists).

## Control logic in Icarus

The control logic is also simulated event by event in Icarus Verilog with the kit's Verilog models of its cells, both as RTL and as the synthesised netlist that `make ctrl` writes. The transistor benches simulate the routed netlist, which holds the same cells with the flow's clock tree and buffers added. The kit's models have zero delays, so these testbenches check the function of the cycle and of the reset. The races between the latch gate, the enables and the address are left to the transistor benches (ctrl_race and timing).

The testbench (benches/logic/ishmarg_ctrl_tb.sv) starts in reset and runs 600 cycles of reads, writes and idle cycles drawn from a fixed seed. Every input is valid only from 1.0 ns before to 0.3 ns after the rising edge and takes random values outside that window. A reference of the cycle in the testbench gives the value of every output at four points of each cycle: before the rising edge, just after it, in the high phase and just after the falling edge. Each output that differs from it at a point is one failure (RA and WD count once, however many bits are wrong), and an X or Z never matches.

The reset test (benches/logic/ishmarg_ctrl_reset_tb.sv) powers up with RST_N and CLK low while accesses are requested, and releases RST_N after three cycles. It then asserts RST_N at each point below in a read, a write and an idle cycle, releases it 7 ns after the edge (in the low phase), and runs four more cycles, a write and a read first. The figure counts the outputs that were X, Z or wrong, in reset and after the release.

| RST_N falls | Time |
|---|---|
| with CLK low, before the edge | 0.55 ns before the rising edge |
| just after the rising edge | 0.05 ns after it |
| in the high phase | 2.45 ns after the rising edge |
| just after the falling edge | 0.05 ns after it |

| Output | In reset |
|---|---|
| WLE_RD, WLE_WR, PRE_N | low |
| RDF, WD | cleared at once |
| RA | not reset, so it follows A while CLK is low and holds the address latched at the edge while CLK is high |

Run both on the RTL and on the synthesised netlist with:

```
make logic
```

It builds the netlist and runs `signoff sim signoff/ishmarg.toml logic`, whose command `python3 -m ishmarg.logic` prints `failures = N` for row logic_bench and `unknown_outputs = N` for row logic_reset, each the sum over the RTL and the netlist. A testbench that does not compile, stops before its end marker or prints no figure makes the command exit non-zero without figures. The logs are in build/sim/logic/spec/logic/tt/.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Self-checking logic bench failures | 0 | 0 (0 on the RTL, 0 on the netlist) | `signoff sim` of commit 69752a9, 1.7 CPU-seconds |
| Unknown logic outputs after reset | 0 | 0 (0 on the RTL, 0 on the netlist) | the same run |

The planted fault tests/faults/wd_reset_missing.patch takes the asynchronous reset off the WD flip-flops. Synthesis then ties their RESET_B high, WD powers up unknown and keeps its word through RST_N, and the reset test counts 138 outputs (69 on each design). The whole sign-off run has not been repeated with these benches.
## Control logic place and route

The control logic is placed and routed by the stock OpenROAD flow (ORFS) of the ihp-sg13g2 platform, from the netlist of the project's own synthesis through detailed routing. The routed netlist, less its fill cells, is written by the same generator to build/ctrl/ishmarg_ctrl_routed.spice (`make ctrl-routed`, part of `make build`), and every transistor bench simulates it. You need OpenROAD and ORFS under `FLOW_HOME` (default `/opt/orfs/flow`). The flow never writes there.

Run it with `make flow`, which works in build/flow, or give the script a folder of your own (`flow/run.sh FOLDER`). It takes about 40 s and 50 CPU-seconds. It prints three figures, which the `flow` bench of signoff/ishmarg.toml judges:

| Figure | What it is |
|---|---|
| setup_slack_ns | worst setup slack over the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners |
| hold_slack_ns | worst hold slack over the same corners |
| violations | detailed routing's DRC violations plus the nets that check_antennas finds |

Each corner is timed in its own OpenROAD session on the routed database, with parasitics extracted by the platform's OpenRCX rules (nominal RC) and a 5% derate, early and late. The constraints are in flow/ishmarg_ctrl.sdc. CLK has a 10 ns period, and each output carries the load of the blocks that it drives. The inputs pass latches that are open while CLK is low, so the datasheet's setup of 1.0 ns and hold of 0.3 ns are input delays of 9.0 ns (max) and 0.3 ns (min) from the rising edge. A latch that borrows time is judged at its closing edge, by the borrow that it had left. A flow step that fails, or a report that is missing or cannot be read, makes the script exit non-zero.

The `flow` bench gives a worst setup slack of 0.056 ns, on the write clock gate at the slow corner, a worst hold slack of 0.043 ns and no violation (`make flow` on the latched read flag, about 50 CPU-seconds). The read flag RDF comes from the kit's latch with clear (sg13g2_dlhrq_1), open while CLK is high. An earlier rising-edge flip-flop on RDF missed setup by 0.141 ns at the slow corner, because the clock tree below the latch gate closes the request latch about 0.5 ns after the edge that clocked the flip-flop, and with that routed netlist no read sensed at ss_cold. RDF is used only from the falling edge on, so it may settle during the high phase.

The flow is set up as follows:

- ORFS synthesises with its own Yosys script, and OpenROAD cannot link the netlist that it writes from this RTL (the string value of the `dont_touch` attribute stops it), so the flow starts from build/ctrl/ishmarg_ctrl.v.
- The four kept cells and the nets WLE_RD, WLE_WR, PRE_N and CLK are dont_touch. Clock trees are built only below the latch gate and the write clock gate, because the tree builder would move the kept cells' CLK pins.
- The latch gate is timed from CLK alone, since its output falls as soon as CLK rises. OpenSTA breaks the loops through the enables and the latches by cutting real data arcs, so the timing sessions take the gate's enable inputs off their nets first.
- Slow and fast corners, hold margin, clock tree, tracks, routing layer adjustment, fill cells and timing repair after the tree follow the ihp-sg13g2 notes of `signoff help closing`.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | 100 MHz, 50% duty, the rising edge starts an access and the falling edge senses |
| CE | in | access enable, active high, sampled at the rising edge |
| WE | in | 1 writes D to row A, 0 reads row A |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| Q[15:0] | out | read data, held until the next read |
| RST_N | in | asynchronous reset of the control logic, active low |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Using it

You need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice 45, xschem, Magic, netgen, KLayout, Yosys with its slang front end, and Python 3 with numpy, scipy and pytest. The project also needs `signoff`, the sign-off tool that judges every figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off.

Run the tests (the Python tests and the whole sign-off run of both configurations, `signoff/ishmarg.toml` for the macro and `signoff/ishmarg_sa_slice.toml` for the drawn slice):

```
make test
```

The specification's commands run as written. `CORNER` takes a process (tt, ss, ff, sf or fs) and runs it at the `VDD` and `TEMP` given, or at the supply and temperature of that process's own corner where they are left out.

| Command | What it does |
|---|---|
| `make read-pattern CORNER=ss VDD=1.08 TEMP=-40` | checkerboard and inverse on the whole macro (about 25 minutes of one core); it prints where its log grows |
| `make sa-offset SEED=7` | the offset of the one mismatch draw of the slice that the seed chooses |
| `make layout` | draws the slice into build/layout/ and writes doc/ishmarg_sa_slice.png |
| `make pex-read CORNER=ff TEMP=105` | read margin on the extracted slice at one point |
| `make -j 2 model` | the model bench at every corner and the two crossings, two at a time, gathered into ishmarg/model_parameters.toml (about 41 CPU-minutes) |
| `make budget` | the budget table at every fitted point, from the committed parameters |
| `python -m ishmarg.model margin --vdd 1.08 --corner ss --temp 105` | each term of the budget, the margin and the failure probability at one point |
| `make datasheet DATASHEET_RUN="whole .ci/run of commit abc1234"` | runs standby at ff_hot and fs_hot and one read at ss_cold into build/datasheet/, then writes doc/datasheet.md and its plots from the sign-off runs in build/signoff/ and the model's parameters (outside CI; doc/datasheet.md is made from the whole .ci/run of commit 3a2d162) |

Other targets run one bench at one point in the same way (`make march`, `make access`, `make standby`, `make energy`, `make read-margin`, `make hold-snm`, `make reset-write`, `make ctrl-race`, `make timing`). `make crossings` runs the read-margin and timing benches at the four supply and temperature crossings of every process and at 0.9 V, slow, 27 C, and writes doc/crossings.md; it is not part of CI.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, netlisted into build/xschem/ at build time |
| spice/ | SPICE assemblies: row, array, replica column, row decoder, column, macro |
| layout/ | Magic Tcl script that draws the sense slice, and its snapshot script |
| rtl/, synth/ | control logic and its synthesis to kit standard cells |
| flow/ | ORFS configuration, constraints and the script that places, routes and times the control logic |
| benches/ | ngspice benches, and bench stimulus in benches/stim/ (written by `ishmarg.stimulus`) |
| ishmarg/ | Python measurement scripts |
| tests/ | pytest tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | design review table, design failures, crossings and the slice's layout snapshot |
