* Stand-in array with the macro's instance names, for the preset test

* cell nodes held by capacitors only
.subckt standin_cell
cq q 0 1p
cqb qb 0 1p
.ends standin_cell

.subckt standin_row
xc0 standin_cell
xc1 standin_cell
xc2 standin_cell
xc3 standin_cell
xc4 standin_cell
xc5 standin_cell
xc6 standin_cell
xc7 standin_cell
xc8 standin_cell
xc9 standin_cell
xc10 standin_cell
xc11 standin_cell
xc12 standin_cell
xc13 standin_cell
xc14 standin_cell
xc15 standin_cell
.ends standin_row

.subckt standin_array
xr0 standin_row
xr1 standin_row
xr2 standin_row
xr3 standin_row
xr4 standin_row
xr5 standin_row
xr6 standin_row
xr7 standin_row
xr8 standin_row
xr9 standin_row
xr10 standin_row
xr11 standin_row
xr12 standin_row
xr13 standin_row
xr14 standin_row
xr15 standin_row
.ends standin_array

.subckt standin_macro
xarr standin_array
.ends standin_macro
