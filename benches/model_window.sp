ishmarg model, evaluation window of a read
.include $ROOT/build/ctrl/ishmarg_ctrl.spice
.include $ROOT/spice/ishmarg_refcol.spice
.include $ROOT/spice/ishmarg_rowdec.spice
.include $ROOT/benches/stim/read_margin.inc

.option klu reltol=1e-3

* supply, control and decoder
vdd VDD 0 PWL(0 0 2n {vdd})
xctrl CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 RST_N
+ RA0 RA1 RA2 RA3 WLE_RD WLE_WR PRE_N CLKS RDF WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 VDD 0 ishmarg_ctrl
xdec RA0 RA1 RA2 RA3 WLE_RD WLE_WR RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD 0 ishmarg_rowdec

* rows 0 and 1 loaded as in the column: a data cell, a replica row and the other 15 cells' gates and wire
* The cells draw from bitlines held a little below the supply, so that the charge that each read
* takes gives the window that it integrates over.
.param held_drop=0.1
vrblm RBLM 0 {vdd-held_drop}
vvrefm VREFM 0 {vdd-held_drop}
xcell0 WWL0 RWL0 WBL WBLB RBLM VDD 0 ishmarg_bitcell
xref0 RWL0 VREFM VDD 0 ishmarg_refrow
crwl0 RWL0 0 44f
cwwl0 WWL0 0 39f
xcell1 WWL1 RWL1 WBL WBLB RBLM VDD 0 ishmarg_bitcell
xref1 RWL1 VREFM VDD 0 ishmarg_refrow
crwl1 RWL1 0 44f
cwwl1 WWL1 0 39f
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0 v(xcell1.q)=0 v(xcell1.qb)={vdd}
vwbl WBL 0 0
vwblb WBLB 0 0

* one slice for the precharge and isolation edges
* The other 15 slices load its control nets with about 9 fF each (7 to 8 fF of
* extracted wire and two gates), and the column's wire adds 19.2 fF.
xsa RBL VREF PRE_N CLKS RDF Q VDD 0 ishmarg_sa_slice
crbl RBL 0 140f
cvref VREF 0 2p
cq Q 0 20f
cclks CLKS 0 155f
cpre PRE_N 0 155f
crdf RDF 0 155f

* the other rows' word-line loads
crwl2 RWL2 0 44f
crwl3 RWL3 0 44f
crwl4 RWL4 0 44f
crwl5 RWL5 0 44f
crwl6 RWL6 0 44f
crwl7 RWL7 0 44f
crwl8 RWL8 0 44f
crwl9 RWL9 0 44f
crwl10 RWL10 0 44f
crwl11 RWL11 0 44f
crwl12 RWL12 0 44f
crwl13 RWL13 0 44f
crwl14 RWL14 0 44f
crwl15 RWL15 0 44f

.save v(vdd) v(clk) v(rwl0) v(rwl1) v(xsa.tap) v(xsa.preg) i(vrblm) i(vvrefm)
.tran 0.05n 58n uic

.control
run
let half = vecmax(v(vdd))/2

* Edges of the reads of a 1 (row 0) and a 0 (row 1)
meas tran clk1 when v(clk)=$&half rise=1 td=39n
meas tran clk0 when v(clk)=$&half rise=1 td=49n
meas tran release1 when v(xsa.preg)=$&half rise=1 td=40n
meas tran release0 when v(xsa.preg)=$&half rise=1 td=50n
meas tran fall1 when v(rwl0)=$&half fall=1 td=40n
meas tran fall0 when v(rwl1)=$&half fall=1 td=50n
meas tran isolate1 when v(xsa.tap)=$&half fall=1 td=45n
meas tran isolate0 when v(xsa.tap)=$&half fall=1 td=55n
if clk1 gt 41e-9 or clk0 gt 51e-9 or release1 gt fall1 or release0 gt fall0 or isolate1 gt 48e-9 or isolate0 gt 58e-9 or fall1 gt isolate1 or fall0 gt isolate0
  echo "error: clock, word-line or isolation edges outside the reads at 40 ns and 50 ns"
  quit 1
end

* Charge each read takes from precharge release to isolation, over the steady current before the falling edge
meas tran charge1 integ i(vvrefm) from=$&release1 to=$&isolate1
meas tran charge0 integ i(vrblm) from=$&release0 to=$&isolate0
meas tran steady1 avg i(vvrefm) from=44.4n to=44.9n
meas tran steady0 avg i(vrblm) from=54.4n to=54.9n
let window1 = charge1/steady1
let window0 = charge0/steady0
let isolation_after_fall1 = isolate1 - fall1
let release_after_clk1 = release1 - clk1
echo "window1 = $&window1"
echo "window0 = $&window0"
echo "isolation_after_fall1 = $&isolation_after_fall1"
echo "release_after_clk1 = $&release_after_clk1"
.endc
.end
