ishmarg bitcell hold static noise margin

.option method=gear reltol=1e-4

* supply and one cell in hold
vdd VDD 0 {vdd}
vwl wl_source 0 0
rwwl wl_source WWL 200
rrwl wl_source RWL 200
vbl bl_source 0 {vdd}
rwbl bl_source WBL 200
rwblb bl_source WBLB 200
rrbl bl_source RBL 200
xcell WWL RWL WBL WBLB RBL VDD 0 ishmarg_bitcell

* Force the storage nodes from outside the cell, one sweep at a time. The swept
* node's resistor is 1 ohm and the other's 1e15 ohm (open); the curves take the
* node voltages, not the source's, so the small drop across 1 ohm does no harm.
vforceq force_q 0 0
rforceq force_q xcell.q 1
vforceqb force_qb 0 0
rforceqb force_qb xcell.qb 1e15

.save v(vdd) v(xcell.q) v(xcell.qb)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* read the supply for the sweep ends
op
let supply = v(vdd)
set sweep_stop = "$&supply"

* sweep Q, QB follows the inverter driven by Q
dc vforceq 0 $sweep_stop 2m
wrdata forced_q.txt v(xcell.q) v(xcell.qb)

* Swap the forcing resistors with alter, not reset, so that the second sweep
* keeps this sample's mismatch draw.
alter rforceq 1e15
alter rforceqb 1

* sweep QB, Q follows the inverter driven by QB
dc vforceqb 0 $sweep_stop 2m
wrdata forced_qb.txt v(xcell.q) v(xcell.qb)
.endc
.end
