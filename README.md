# ishmarg

ishmarg is a 16-word by 16-bit synchronous single-port SRAM macro for the always-on domain of a power-management chip, on the IHP SG13G2 1.2 V MOS devices. Each word is one row of sixteen 10T read-decoupled cells. A read precharges sixteen single-ended read bitlines (RBL), lets the selected row discharge them while CLK is high, and compares each with a reference (VREF) made by a replica column. A StrongARM latch in every column fires on the falling clock edge, and an output latch holds Q until the next read.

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
                            | 16 sense slices       |
                            +----------+------------+
                                       Q[15:0]
```

## Status

The macro is not complete yet. The bench stimulus generator and the read-back checker (`ishmarg.stimulus`, `ishmarg.patterns`) have their pytest tests. The leaf schematics of the bitcell, the two replica cells, the write driver and the row decoder, and the SPICE assemblies of the array, replica column, row decoder, column and macro are in place. The sense slice and the synthesised control netlist are not finished, so no macro bench has run and no figure has been measured. Every row of the specification therefore stands in `signoff/pending`, and the table below has no figures yet.

| Row | Limit | Figure | Source |
|---|---|---|---|
| Patterns, every corner | 0 bit errors | not measured | |
| Marching ones, typical | 0 bit errors | not measured | |
| Offset sigma, typical | at most 5 mV | not measured | |
| Read margin, every corner | at least 30 mV | not measured | |
| Access, slow, 1.08 V, -40 C | at most 6 ns | not measured | |
| Hold SNM mean less six sigma | at least 100 mV | not measured | |
| Standby current, typical | at most 300 nA | not measured | |
| Read energy, typical | at most 4 pJ | not measured | |

The macro has no feedback amplifier and no self-biased block, so it has no stability or start-up row.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | 100 MHz, 50% duty; the rising edge starts an access, the falling edge senses |
| CE | in | access enable, active high, sampled at the rising edge |
| WE | in | 1 writes D to row A, 0 reads row A |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| Q[15:0] | out | read data, held until the next read |
| RST_N | in | asynchronous reset of the control logic, active low |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Using it

You need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice 45, xschem, Yosys and Python 3 with numpy. The project also needs `signoff`, the sign-off tool that judges every figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off.

Run the macro's main job, a checkerboard and inverse read-pattern run at the typical corner:

```
make read-pattern CORNER=tt VDD=1.2 TEMP=27
```

Run the tests (the Python tests and the whole sign-off run):

```
make test
```

Other targets run one bench at one point (`make march`, `make access`, `make standby`, `make energy`, `make read-margin`, `make hold-snm`, each with `CORNER`, `VDD` and `TEMP`) and one mismatch draw of the slice (`make sa-offset SEED=7`).

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, netlisted into build/xschem/ at build time |
| spice/ | SPICE assemblies: row, array, replica column, row decoder, column, macro |
| rtl/, synth/ | control logic and its synthesis to kit standard cells |
| benches/ | ngspice benches, and bench stimulus in benches/stim/ |
| ishmarg/ | Python measurement scripts |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design failures |
