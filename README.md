# ishmarg

ishmarg is a 16-word by 16-bit synchronous single-port SRAM macro for the always-on domain of a power-management chip, on the IHP SG13G2 1.2 V MOS devices. Each word is one row of sixteen 10T read-decoupled cells. A read lets the selected row discharge sixteen single-ended read bitlines (RBL) while CLK is high, and a replica column discharges the reference VREF at half that rate. On the falling edge each column's sense slice isolates RBL and VREF on two sampling capacitors, fires a StrongARM latch and drives Q, which holds until the next read. Each slice then precharges its RBL and its share of VREF.

```
  CLK CE WE A[3:0] RST_N                D[15:0]
   |   |  |   |                            |
 +-v---v--v---v----------------------------v-+
 | ishmarg_ctrl (kit standard cells)          |
 +--+------------+-----------------+----------+
    | RA, WLE_RD, WLE_WR           | PRE_N, CLKS, RDF      | WD[15:0]
 +--v----------+  RWL[15:0] +------v---------------+  +----v-----------+
 | row decoder |----------->| 16 x 16 10T array    |  | write drivers  |
 | + WL drivers|  WWL[15:0] | RBL, WBL, WBLB / col |<-| WBL, WBLB / col|
 +-------------+----------->+--+----------------+--+  +----------------+
                               | RBL[15:0]      | replica column -> VREF
                            +--v----------------v--+
                            | 16 sense slices:      |
                            | precharge, sampling   |
                            | gates, StrongARM, Q   |
                            +----------+------------+
                                       Q[15:0]
```

The macro has no feedback amplifier and no self-biased block, so it has no stability or start-up row.

## Results

The sense slice is simulated from its extracted layout in every bench that holds it (capacitance only); the other leaf cells come from their xschem schematics, and the control logic is synthesised to kit standard cells and simulated at transistor level. The figures are those of the whole `.ci/run` on a clean clone of commit f64efe3 with an empty HOME, where each row ran at the corners that it names, unless the Run column names another run. In that CI run the patterns bench at tt, ss_cold and sf_cold hit the bench's 40-minute limit and the march run was stopped, so those rows name their own runs with the longer limits of the next commit. A figure that misses its limit is listed in `signoff/pending`.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Checkerboard and inverse, 256 bits | 0 errors at every corner | 0 errors at each of the five corners | patterns at ff_hot and fs_hot in that CI run; at tt, ss_cold and sf_cold in `signoff sim` runs of commit 6ca8d10 (about 41 CPU-minutes each) |
| Marching ones, 256 bits | 0 errors at tt | 0 errors | march, tt, in a `signoff sim` run of commit 6ca8d10 (about 46 CPU-minutes) |
| Offset sigma, untrimmed, extracted slice | at most 5 mV at tt | 2.90 mV | sa_offset, tt, 40 samples, in both configurations |
| Read margin, worst-leakage column | at least 30 mV at every corner | tt 132.7, ss_cold 78.4, ff_hot 158.6, sf_cold 107.1, fs_hot 70.8 mV | read_margin at each corner, whole .ci/run of 536c151 (kept PRE_N buffer) |
| Access, CLK to Q | at most 6 ns at ss_cold | 6.522 ns, missed | access, ss_cold, whole .ci/run of 536c151 |
| Hold SNM, mean less six sigma, 1.08 V, 105 C | at least 100 mV at each process | tt 367.2, ss_cold 392.0, ff_hot 339.9, sf_cold 377.2, fs_hot 346.7 mV | hold_snm at each corner, 40 samples |
| Standby current of the whole macro | at most 300 nA at tt | 122.8 nA | standby, tt |
| Read energy per access, 100 MHz | at most 4 pJ at tt | 18.02 pJ, missed (write 5.01 pJ) | energy, tt, whole .ci/run of 536c151 |
| Stretch: offset sigma | at most 3 mV | 2.90 mV | sa_offset, tt, 40 samples |
| Stretch: read margin at 0.9 V, 27 C | above 0 mV at ss | no figure: the column bench stops there | read_margin, ss_cold at 0.9 V and 27 C |

The read margin is the smaller bitline-to-reference difference on the slice's sampled input nodes as SE rises, in the last two reads of 1, 0, 1, 0 with the 15 unselected cells holding the data that leaks most, less the larger trip point of the nominal slice searched up and down at that VREF level (3.4 to 8.5 mV on the extracted slice), less six times the root sum of squares of the 5 mV typical offset bound and the noise. The offset row is met, so the 5 mV bound is the larger term. The noise is an estimate from a .noise analysis of a static copy of the slice at the start of evaluation, since ngspice has no periodic noise analysis: 0.24 to 0.41 mV over the corners.

The project's own rows come from the design review and the crossings, in the same CI run.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Other 15 words after a write cut by RST_N | 0 errors | 0 errors | reset_write, tt |
| Word-line enables low before the first latched address bit moves | at least 0 ns | 0.954 ns at tt, 0.649 ns at ff_hot | ctrl_race at each corner |
| Peak of a write word line never selected | at most 100 mV | 0.32 mV at tt, 0.37 mV at ff_hot | ctrl_race at each corner |
| Bits read back wrong, every input valid only from 1.0 ns before to 0.3 ns after the rising edge | 0 | 0 at each of the five corners | timing at each corner |
| Read margin at ss, 1.08 V, 105 C | at least 30 mV | 34.93 mV | read_margin, whole .ci/run of 536c151 |
| Read margin at ff, 1.32 V, -40 C | at least 30 mV | 293.55 mV | read_margin, whole .ci/run of 536c151 |
| Reads of a 1 and a 0 with CLK held high 12 ns | 0 errors at ff, 105 C and -40 C | 0 errors at both | long_high, whole .ci/run of 536c151 (at 14 ns a 0 reads as 1 at ff, 1.32 V, -40 C) |
| Model read margin against the extracted column | at most 15% at every corner | tt 5.29, ss_cold 4.75, ff_hot 8.65, sf_cold 4.15, fs_hot 13.63% | model, whole .ci/run of 536c151 |
| Logic bench failures, unknown outputs after reset | 0 | 0 and 0 | logic, whole .ci/run of 536c151 |
| Worst setup and hold slack, slow and fast, 5% derate; routing violations | at least 0 ns; 0 | setup -0.141 ns (missed), hold 0.036 ns, 0 violations | flow, whole .ci/run of 536c151 |
| SE pulses in each measured read | exactly 1 | 1 at every corner | read_margin at each corner |
| Sense window end before the next rising edge | at least 2 ns | 2.57 ns at ss_cold, 3.42 ns at tt | read_margin at each corner |
| Sense window end at ss, 0.9 V, 27 C | at least 2 ns | no figure: the column bench stops there | read_margin |
| Sense window end with RBL equal to VREF | at least 0 ns | 2.60 ns at ss_cold | read_margin at each corner |
| RBL, VREF and input nodes above VDD during evaluation | at most 30 mV | 9.2 to 11.0 mV | read_margin at each corner |

The crossings of the supply and temperature ranges are in doc/crossings.md (`make crossings`, outside CI). The read margin is lowest at ss, 1.08 V, 105 C, where it misses, and at 0.9 V the extracted slice stops reading.

### Run cost

The whole `.ci/run` of commit f64efe3 took 50.7 minutes on 8 cores and 336 CPU-minutes, with three patterns runs cut at 40 minutes and the march run stopped, so a complete run takes more. The macro benches cost about 40 CPU-minutes for patterns at each corner and more than 45 for march, read_margin about 2 minutes a point, timing 2.5 minutes a corner, access 3.5, energy 5, standby 3, reset_write 10, sa_offset about 10 s a sample. The extracted slice and the tighter step control made a macro cycle about 1.6 times as costly as on the first slice's schematic, so CI no longer fits a 2-core machine; signoff/pending lists it.

Macro transients use KLU. On the access bench at tt, KLU and the default solver gave the same figures to five digits, in 270 s and 329 s of CPU, on the first slice.

## What is built and what is not

These parts are built:

- the leaf cells as xschem schematics (bitcell, both replica cells, sense slice, write driver, predecoder gate and row driver)
- the sense slice drawn in Magic Tcl, checked by KLayout's DRC and netgen's LVS, and extracted into every bench that holds it
- the array, replica column, row decoder, column and macro as SPICE
- the control logic in SystemVerilog, synthesised by Yosys to kit standard cells and written out as a SPICE subcircuit, with its Icarus testbench and reset test, and placed and routed by the stock ORFS flow
- a testbench for every transistor row of the specification, the setup and hold bench, the bench that holds a read high for the longest stated time, the crossings of the supply and temperature ranges, and the measurement scripts with their pytest tests
- the error-budget model in Python, its bench against the extracted column and its fitted parameters
- the datasheet generator (`make datasheet`)
- five planted faults: a replica-cell keeper gate on the wrong net (caught by the standby row), a write driver whose second inverter takes WD (caught by the setup and hold row), a data-cell read stack drawn at 2 um (caught by the read-margin row, and moving the model's read-current fit), WD flip-flops without their reset (caught by the reset test) and an input-pair finger wired to the other input in the layout (caught by LVS)

These parts are not finished, and each is listed in `signoff/pending`: doc/datasheet.md has not been made from a whole sign-off run, the macro benches simulate the synthesised rather than the routed control netlist (the routed one misses setup on the read flag), and the whole CI needs more than 200 CPU-minutes.

## Layout

The sense slice is the one drawn block. `make layout` runs layout/ishmarg_sa_slice.tcl in Magic with the kit's device generators and writes build/layout/ishmarg_sa_slice.gds and the snapshot below (turned a quarter, so the slice reads left to right). The slice is 6.0 um wide, the column pitch, and 117.3 um tall, 703.65 um2 (`signoff run signoff/ishmarg_sa_slice.toml`). The input pair is eight fingers in the order AABBBBAA with a dummy finger at each end, and the two input capacitors (4.5 um by 12 um MIM) are stacked over the input stage. The precharge devices, both pass gates, the latch and its reset devices are mirrored about the slice's axis, and SE, SEB and SED run on both sides of it, so that the matched nets see the same neighbours. Every port is labelled on metal in the top cell.

![Drawn sense slice](doc/ishmarg_sa_slice.png)

DRC is KLayout's IHP deck, LVS is netgen against the xschem netlist, and extraction keeps capacitance only. The configuration signoff/ishmarg_sa_slice.toml judges DRC, LVS and extraction and holds the offset row on the extracted slice; signoff/ishmarg.toml names the same layout, so every macro and column bench simulates the extracted slice.

The macro's area is estimated from the drawn slice, the cell pitch and the control logic's cell area, since only the slice is drawn: 16 slices (11,258 um2), the array at 6.0 by 2.6 um a cell (3,994 um2), the replica column of eight cells a row (1,997 um2) and the control logic's standard cells (1,642 um2), about 18,900 um2 before the row decoder, the write drivers and wiring between blocks.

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
| benches/model_caps.sp | the idle column in the high phase of a read, a constant current drawn from RBL and from VREF | C(V) of RBL and VREF from the slope, every 50 mV down to 0.8 V below the supply |
| benches/model_window.sp | control, decoder, rows 0 and 1 and one slice | T, the charge that a read takes from precharge release to isolation over its steady current |
| benches/sa_offset.sp, benches/sa_noise.sp | the nominal slice | systematic offset and noise |

The same bench then runs the read-margin column (benches/read_margin.sp, extracted slice) and prints model_margin_mv, column_margin_mv and margin_error_pct for row model_agreement. C and T are taken at the corner's own supply and held there when the model predicts against supply. The model does not carry the word line's coupling into RBL (about 8 mV up at the start of a read), the lag of the input nodes behind a falling VREF through the pass gates, or the kick that isolation gives each input node, so it reads high by 4 to 14 mV of difference.

| Corner | Model margin (mV) | Column margin (mV) | Error (%) |
|---|---|---|---|
| tt | 139.74 | 132.72 | 5.29 |
| ss_cold | 82.17 | 78.40 | 4.81 |
| ff_hot | 172.31 | 158.60 | 8.65 |
| sf_cold | 111.50 | 107.06 | 4.15 |
| fs_hot | 80.46 | 70.81 | 13.63 |

These come from `signoff sim signoff/ishmarg.toml model` at each corner on commit 8be67a7 with the kept PRE_N buffer, 180 to 256 s of CPU a corner (the column takes about 130 s of it). `make model` runs the bench at the five corners and at ss, 1.08 V, 105 C and ff, 1.32 V, -40 C, and gathers the fits into ishmarg/model_parameters.toml, which says what made it. From that file:

```
python -m ishmarg.model margin --vdd 1.08 --corner ss --temp 105
make budget
```

print each term of the budget at one point, and the table at every fitted point. A process or temperature that was not fitted, or a supply outside 0.9 to 1.4 V, is an error, not an extrapolation. The planted fault tests/faults/bitcell_read_stack_long.patch draws the data cell's read stack at 2 um while the replica cells keep 1 um. It moves the model's read-current fit and takes the read margin at tt to -6.8 mV (read_margin at tt on the patched netlists).

## Control logic in Icarus

The control logic is also simulated event by event in Icarus Verilog with the kit's Verilog models of its cells, both as RTL and as the netlist that `make ctrl` writes, which is the one the macro simulates. The kit's models have zero delays, so these testbenches check the function of the cycle and of the reset. The races between the latch gate, the enables and the address are left to the transistor benches (ctrl_race and timing).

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
| CLKS | follows CLK |
| RA | not reset, so it follows A while CLK is low and holds the address latched at the edge while CLK is high |

Run both on the RTL and on the netlist with:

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

The control logic is placed and routed by the stock OpenROAD flow (ORFS) of the ihp-sg13g2 platform, from the netlist of the project's own synthesis through detailed routing. The routed netlist, less its fill cells, is written by the same generator to build/ctrl/ishmarg_ctrl_routed.spice (`make ctrl-routed`). The macro benches still simulate the synthesised netlist build/ctrl/ishmarg_ctrl.spice, because with the routed one no read senses at ss_cold (below), and signoff/pending lists it. You need OpenROAD and ORFS under `FLOW_HOME` (default `/opt/orfs/flow`). The flow never writes there.

Run it with `make flow`, which works in build/flow, or give the script a folder of your own (`flow/run.sh FOLDER`). It takes about 40 s and 50 CPU-seconds. It prints three figures, which the `flow` bench of signoff/ishmarg.toml judges:

| Figure | What it is |
|---|---|
| setup_slack_ns | worst setup slack over the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners |
| hold_slack_ns | worst hold slack over the same corners |
| violations | detailed routing's DRC violations plus the nets that check_antennas finds |

Each corner is timed in its own OpenROAD session on the routed database, with parasitics extracted by the platform's OpenRCX rules (nominal RC) and a 5% derate, early and late. The constraints are in flow/ishmarg_ctrl.sdc. CLK has a 10 ns period, and each output carries the load of the blocks that it drives. The inputs pass latches that are open while CLK is low, so the datasheet's setup of 1.0 ns and hold of 0.3 ns are input delays of 9.0 ns (max) and 0.3 ns (min) from the rising edge. A latch that borrows time is judged at its closing edge, by the borrow that it had left. A flow step that fails, or a report that is missing or cannot be read, makes the script exit non-zero.

The `flow` bench gave a worst setup slack of -0.141 ns, which misses, a worst hold slack of 0.036 ns and no violation (`signoff sim` of the flow bench with the kept PRE_N buffer, 44 CPU-seconds). The setup miss is the path from CE through the request latch to RDF's flip-flop at the slow corner. That flip-flop is clocked by the edge that closes the latch, and the port buffers and a placement buffer add about 0.25 ns to the path. The flow's own timing repair does not see this path, because OpenSTA breaks the loop there. On the routed netlist the timing bench gives 0 errors at tt, but at ss_cold RDF never rises, so no read senses and the bench gives no figure. A run with `DONT_BUFFER_PORTS=1` met setup (0.058 ns) and missed hold (-0.059 ns) at the slow corner, and its netlist gave 0 errors at ss_cold.

The flow is set up as follows:

- ORFS synthesises with its own Yosys script, and OpenROAD cannot link the netlist that it writes from this RTL (the string value of the `dont_touch` attribute stops it), so the flow starts from build/ctrl/ishmarg_ctrl.v.
- The four kept cells and the nets WLE_RD, WLE_WR, CLKS and CLK are dont_touch. Clock trees are built only below the latch gate and the write clock gate, because the tree builder would move the kept cells' CLK pins.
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
| `make model` | the model bench at every corner and two crossings, gathered into ishmarg/model_parameters.toml (about 25 CPU-minutes) |
| `make budget` | the budget table at every fitted point, from the committed parameters |
| `python -m ishmarg.model margin --vdd 1.08 --corner ss --temp 105` | each term of the budget, the margin and the failure probability at one point |
| `make datasheet DATASHEET_RUN="whole .ci/run of commit abc1234"` | runs standby at ff_hot and fs_hot and one read at ss_cold into build/datasheet/, then writes doc/datasheet.md and its plots from the sign-off runs in build/signoff/ and the model's parameters (outside CI; not yet made from a sign-off run) |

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
