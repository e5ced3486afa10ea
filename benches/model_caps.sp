ishmarg model, RBL and VREF capacitance in evaluation
.include $ROOT/spice/ishmarg_refcol.spice
.include $ROOT/spice/ishmarg_column.spice

* probe currents and the time they flow
.param rbl_probe=3.5u
.param vref_probe=50u
.param probe_start=14n
.param probe_stop=48n
.csparam rbl_probe = {rbl_probe}
.csparam vref_probe = {vref_probe}
.csparam probe_start = {probe_start}
.csparam probe_stop = {probe_stop}

* column as in the high phase of a read: pass gates on, SE low, every word line low
* Precharge runs with CLK low for the first 12 ns and then stops as a read
* starts, so that RBL and VREF float. The slices' 0.6 um precharge devices take
* longer than a low phase to charge the column from 0 V: after 4 ns VREF was
* still 27 mV down at ss_cold.
vdd VDD 0 PWL(0 0 1n {vdd})
vlow LOW 0 0
vpre PRE_N 0 PWL(0 0 12n 0 12.1n {vdd})
vclk CLK 0 PWL(0 0 12n 0 12.1n {vdd})
vrdf RDF 0 PWL(0 0 12n 0 12.1n {vdd})
xcol LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW PRE_N CLK RDF Q VDD 0 ishmarg_column
cq Q 0 20f

* cells hold the worst-leakage pattern of the read-margin bench
.ic v(xcol.xc0.q)={vdd} v(xcol.xc0.qb)=0
.ic v(xcol.xc1.q)=0 v(xcol.xc1.qb)={vdd}
.ic v(xcol.xc2.q)=0 v(xcol.xc2.qb)={vdd}
.ic v(xcol.xc3.q)=0 v(xcol.xc3.qb)={vdd}
.ic v(xcol.xc4.q)=0 v(xcol.xc4.qb)={vdd}
.ic v(xcol.xc5.q)=0 v(xcol.xc5.qb)={vdd}
.ic v(xcol.xc6.q)=0 v(xcol.xc6.qb)={vdd}
.ic v(xcol.xc7.q)=0 v(xcol.xc7.qb)={vdd}
.ic v(xcol.xc8.q)=0 v(xcol.xc8.qb)={vdd}
.ic v(xcol.xc9.q)=0 v(xcol.xc9.qb)={vdd}
.ic v(xcol.xc10.q)=0 v(xcol.xc10.qb)={vdd}
.ic v(xcol.xc11.q)=0 v(xcol.xc11.qb)={vdd}
.ic v(xcol.xc12.q)=0 v(xcol.xc12.qb)={vdd}
.ic v(xcol.xc13.q)=0 v(xcol.xc13.qb)={vdd}
.ic v(xcol.xc14.q)=0 v(xcol.xc14.qb)={vdd}
.ic v(xcol.xc15.q)=0 v(xcol.xc15.qb)={vdd}

* constant currents out of RBL and VREF
* The slope of each node gives its capacitance at every level it passes,
* once the cells' own leakage at that level is added to the probe current.
* The slice's input nodes trail RBL and VREF through the open pass gates, and
* their distance over the slope is the lag that the model carries.
irbl xcol.rbl 0 PWL(0 0 {probe_start} 0 {probe_start+0.1n} {rbl_probe})
ivref xcol.vref 0 PWL(0 0 {probe_start} 0 {probe_start+0.1n} {vref_probe})

.save v(vdd) v(xcol.rbl) v(xcol.vref) v(xcol.xsa.inp) v(xcol.xsa.inn)
.tran 0.2n {probe_stop} uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata caps.txt v(vdd) v(xcol.rbl) v(xcol.vref) v(xcol.xsa.inp) v(xcol.xsa.inn)
.endc
.end
