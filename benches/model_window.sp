ishmarg model, evaluation window of a read
.include $ROOT/build/ctrl/ishmarg_ctrl_routed.spice
.include $ROOT/spice/ishmarg_refcol.spice
.include $ROOT/spice/ishmarg_rowdec.spice
.include $ROOT/benches/stim/read_margin.inc

.option klu reltol=1e-3

* supply, control and decoder
vdd VDD 0 PWL(0 0 2n {vdd})
xctrl CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 RST_N
+ RA0 RA1 RA2 RA3 WLE_RD WLE_WR PRE_N RDF WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 VDD 0 ishmarg_ctrl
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

* sense timer and 16 slices for the precharge and isolation edges
* The measured slice sits on the held bitlines' own load; the other 15 load the
* timer's lines and VREF as in the column, 14 of them on idle bitlines.
xtimer CLK RDF PRE_N DONE TAP TAPB SE PREG VDD 0 ishmarg_sense_timer
xsa RBL VREF TAP TAPB SE PREG DONE Q VDD 0 ishmarg_sa_slice
crbl RBL 0 140f
cvref VREF 0 2p
cq Q 0 20f
xsa1 RBLX VREF TAP TAPB SE PREG DONE QX1 VDD 0 ishmarg_sa_slice
xsa2 RBLX VREF TAP TAPB SE PREG DONE QX2 VDD 0 ishmarg_sa_slice
xsa3 RBLX VREF TAP TAPB SE PREG DONE QX3 VDD 0 ishmarg_sa_slice
xsa4 RBLX VREF TAP TAPB SE PREG DONE QX4 VDD 0 ishmarg_sa_slice
xsa5 RBLX VREF TAP TAPB SE PREG DONE QX5 VDD 0 ishmarg_sa_slice
xsa6 RBLX VREF TAP TAPB SE PREG DONE QX6 VDD 0 ishmarg_sa_slice
xsa7 RBLX VREF TAP TAPB SE PREG DONE QX7 VDD 0 ishmarg_sa_slice
xsa8 RBLX VREF TAP TAPB SE PREG DONE QX8 VDD 0 ishmarg_sa_slice
xsa9 RBLX VREF TAP TAPB SE PREG DONE QX9 VDD 0 ishmarg_sa_slice
xsa10 RBLX VREF TAP TAPB SE PREG DONE QX10 VDD 0 ishmarg_sa_slice
xsa11 RBLX VREF TAP TAPB SE PREG DONE QX11 VDD 0 ishmarg_sa_slice
xsa12 RBLX VREF TAP TAPB SE PREG DONE QX12 VDD 0 ishmarg_sa_slice
xsa13 RBLX VREF TAP TAPB SE PREG DONE QX13 VDD 0 ishmarg_sa_slice
xsa14 RBLX VREF TAP TAPB SE PREG DONE QX14 VDD 0 ishmarg_sa_slice
crblx RBLX 0 174.7f

* history slice on a bitline of 16 cells, with its wire and WBL coupling
* Row 1's cell holds 0 and discharges RBLH in the read at 30 ns. How far RBLH
* and the slice's input node stand below the supply at the next rising edge is
* the restore deficit that the model refuses above its bound.
xsh RBLH VREF TAP TAPB SE PREG DONE QH VDD 0 ishmarg_sa_slice
crblh RBLH 0 12.48f
xhist1 WWL1 RWL1 WBL WBLB RBLH VDD 0 ishmarg_bitcell
xhist0 0 0 WBL WBLB RBLH VDD 0 ishmarg_bitcell
xhist2 0 0 WBL WBLB RBLH VDD 0 ishmarg_bitcell
xhist3 0 0 WBL WBLB RBLH VDD 0 ishmarg_bitcell
xhist4 0 0 WBL WBLB RBLH VDD 0 ishmarg_bitcell
xhist5 0 0 WBL WBLB RBLH VDD 0 ishmarg_bitcell
xhist6 0 0 WBL WBLB RBLH VDD 0 ishmarg_bitcell
xhist7 0 0 WBL WBLB RBLH VDD 0 ishmarg_bitcell
xhist8 0 0 WBL WBLB RBLH VDD 0 ishmarg_bitcell
xhist9 0 0 WBL WBLB RBLH VDD 0 ishmarg_bitcell
xhist10 0 0 WBL WBLB RBLH VDD 0 ishmarg_bitcell
xhist11 0 0 WBL WBLB RBLH VDD 0 ishmarg_bitcell
xhist12 0 0 WBL WBLB RBLH VDD 0 ishmarg_bitcell
xhist13 0 0 WBL WBLB RBLH VDD 0 ishmarg_bitcell
xhist14 0 0 WBL WBLB RBLH VDD 0 ishmarg_bitcell
xhist15 0 0 WBL WBLB RBLH VDD 0 ishmarg_bitcell
.ic v(xhist1.q)=0 v(xhist1.qb)={vdd}
.ic v(xhist0.q)=0 v(xhist0.qb)={vdd} v(xhist2.q)=0 v(xhist2.qb)={vdd} v(xhist3.q)=0 v(xhist3.qb)={vdd}
.ic v(xhist4.q)=0 v(xhist4.qb)={vdd} v(xhist5.q)=0 v(xhist5.qb)={vdd} v(xhist6.q)=0 v(xhist6.qb)={vdd}
.ic v(xhist7.q)=0 v(xhist7.qb)={vdd} v(xhist8.q)=0 v(xhist8.qb)={vdd} v(xhist9.q)=0 v(xhist9.qb)={vdd}
.ic v(xhist10.q)=0 v(xhist10.qb)={vdd} v(xhist11.q)=0 v(xhist11.qb)={vdd} v(xhist12.q)=0 v(xhist12.qb)={vdd}
.ic v(xhist13.q)=0 v(xhist13.qb)={vdd} v(xhist14.q)=0 v(xhist14.qb)={vdd} v(xhist15.q)=0 v(xhist15.qb)={vdd}
cpre PRE_N 0 21f
crdf RDF 0 21f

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

.save v(vdd) v(clk) v(rwl1) v(tap) v(preg) i(vrblm) i(vvrefm) v(rblh) v(xsh.inp)
.tran 0.05n 40.3n uic

.control
run
let half = vecmax(v(vdd))/2

* Next rising edge, taken before the measure named clk hides the vector
meas tran next_edge when v(clk)=$&half rise=1 td=39n

* Edges of the read of row 1 at 30 ns, the second read after CE rises
* Row 1 holds 0, so its cell draws from RBLM while replica row 1 draws from VREFM.
meas tran clk when v(clk)=$&half rise=1 td=29n
meas tran release when v(preg)=$&half rise=1 td=30n
meas tran fall when v(rwl1)=$&half fall=1 td=30n
meas tran isolate when v(tap)=$&half fall=1 td=35n
* The timer takes CLK from the pin, so isolation can come before the word line falls.
if clk gt 31e-9 or release gt fall or isolate gt 38e-9 or isolate lt 35e-9
  echo "error: clock, word-line or isolation edges outside the read at 30 ns"
  quit 1
end

* Charge each node gives from precharge release to isolation, over its steady current before the falling edge
meas tran charge1 integ i(vvrefm) from=$&release to=$&isolate
meas tran charge0 integ i(vrblm) from=$&release to=$&isolate
meas tran steady1 avg i(vvrefm) from=34.4n to=34.9n
meas tran steady0 avg i(vrblm) from=34.4n to=34.9n
let window1 = charge1/steady1
let window0 = charge0/steady0
let release_after_clk1 = release - clk
echo "window1 = $&window1"
echo "window0 = $&window0"
echo "release_after_clk1 = $&release_after_clk1"

* Distance below the supply of RBLH and its input node at the next rising edge
meas tran bottom min v(rblh) from=30n to=38n
if next_edge gt 40.3e-9 or next_edge lt 39.9e-9
  echo "error: no rising edge after the read at 30 ns"
  quit 1
end
meas tran supply_edge find v(vdd) at=$&next_edge
meas tran rbl_edge find v(rblh) at=$&next_edge
meas tran input_edge find v(xsh.inp) at=$&next_edge
let restore_swing = supply_edge - bottom
let restore_rbl = supply_edge - rbl_edge
let restore_input = supply_edge - input_edge
echo "restore_swing = $&restore_swing"
echo "restore_rbl = $&restore_rbl"
echo "restore_input = $&restore_input"
.endc
.end
