ishmarg model, read-buffer currents against RBL voltage and supply

* grid, read back by the model
.param rbl_step=0.01
.param rbl_stop=1.4
.param supply_start=0.9
.param supply_stop=1.4
.param supply_step=0.02
.csparam rbl_step = {rbl_step}
.csparam rbl_stop = {rbl_stop}
.csparam supply_start = {supply_start}
.csparam supply_stop = {supply_stop}
.csparam supply_step = {supply_step}

* supply swept, every RBL on one swept source through its own ammeter
vsupply VDD 0 {vdd}
vrbl RBL 0 0

* data cell storing 0, word line on and off
* WWL is held high with the write bitlines at the stored state, so the cell
* cannot flip at any point of the sweep.
xread0 VDD VDD 0 VDD RBL_READ0 VDD 0 ishmarg_bitcell
vread0 RBL RBL_READ0 0
xleak0 VDD 0 0 VDD RBL_LEAK0 VDD 0 ishmarg_bitcell
vleak0 RBL RBL_LEAK0 0

* data cell storing 1, word line on and off
xread1 VDD VDD VDD 0 RBL_READ1 VDD 0 ishmarg_bitcell
vread1 RBL RBL_READ1 0
xleak1 VDD 0 VDD 0 RBL_LEAK1 VDD 0 ishmarg_bitcell
vleak1 RBL RBL_LEAK1 0

* replica cells, word line on and off
xref0on VDD RBL_REF0ON VDD 0 ishmarg_refcell0
vref0on RBL RBL_REF0ON 0
xref0off 0 RBL_REF0OFF VDD 0 ishmarg_refcell0
vref0off RBL RBL_REF0OFF 0
xref1on VDD RBL_REF1ON VDD 0 ishmarg_refcell1
vref1on RBL RBL_REF1ON 0
xref1off 0 RBL_REF1OFF VDD 0 ishmarg_refcell1
vref1off RBL RBL_REF1OFF 0

.dc vrbl 0 {rbl_stop} {rbl_step} vsupply {supply_start} {supply_stop} {supply_step}

.control
run
set wr_singlescale
set wr_vecnames
wrdata cells.txt i(vread0) i(vleak0) i(vread1) i(vleak1) i(vref0on) i(vref0off) i(vref1on) i(vref1off)
let points = length(v(rbl))
echo "points = $&points"
.endc
.end
