ishmarg falling-edge address race, control and decoder
.include $ROOT/build/ctrl/ishmarg_ctrl_routed.spice
.include $ROOT/spice/ishmarg_rowdec.spice

* supply, control and decoder
vdd VDD 0 {vdd}
xctrl CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 RST_N
+ RA0 RA1 RA2 RA3 WLE_RD WLE_WR PRE_N RDF WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 VDD 0 ishmarg_ctrl
xdec RA0 RA1 RA2 RA3 WLE_RD WLE_WR RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD 0 ishmarg_rowdec

* macro loads: a word line carries 16 cells, 8 replica cells on RWL and its
* wire; PRE_N and RDF reach the sense timer over 96 um of wire
crwl0 RWL0 0 60f
crwl1 RWL1 0 60f
crwl2 RWL2 0 60f
crwl3 RWL3 0 60f
crwl4 RWL4 0 60f
crwl5 RWL5 0 60f
crwl6 RWL6 0 60f
crwl7 RWL7 0 60f
crwl8 RWL8 0 60f
crwl9 RWL9 0 60f
crwl10 RWL10 0 60f
crwl11 RWL11 0 60f
crwl12 RWL12 0 60f
crwl13 RWL13 0 60f
crwl14 RWL14 0 60f
crwl15 RWL15 0 60f
cwwl0 WWL0 0 42f
cwwl1 WWL1 0 42f
cwwl2 WWL2 0 42f
cwwl3 WWL3 0 42f
cwwl4 WWL4 0 42f
cwwl5 WWL5 0 42f
cwwl6 WWL6 0 42f
cwwl7 WWL7 0 42f
cwwl8 WWL8 0 42f
cwwl9 WWL9 0 42f
cwwl10 WWL10 0 42f
cwwl11 WWL11 0 42f
cwwl12 WWL12 0 42f
cwwl13 WWL13 0 42f
cwwl14 WWL14 0 42f
cwwl15 WWL15 0 42f
cpre PRE_N 0 21f
crdf RDF 0 21f

* clock and inputs through 200 ohm, inputs changing 0.3 ns after each rise
* Cycles: write row 5, read row 9, write row 12, read row 3, idle.
vclk clk_source 0 pulse(0 {vdd} 10n 100p 100p 4.9n 10n)
rclk clk_source CLK 200
vce ce_source 0 pwl(0 0 2n 0 2.1n {vdd} 40.3n {vdd} 40.4n 0)
rce ce_source CE 200
vwe we_source 0 pwl(0 {vdd} 20.3n {vdd} 20.4n 0 30.3n 0 30.4n {vdd} 40.3n {vdd} 40.4n 0)
rwe we_source WE 200
* A: 5 = 0101, 9 = 1001, 12 = 1100, 3 = 0011
va0 a0_source 0 pwl(0 {vdd} 30.3n {vdd} 30.4n 0 40.3n 0 40.4n {vdd})
ra0 a0_source A0 200
va1 a1_source 0 pwl(0 0 40.3n 0 40.4n {vdd})
ra1 a1_source A1 200
va2 a2_source 0 pwl(0 {vdd} 20.3n {vdd} 20.4n 0 30.3n 0 30.4n {vdd} 40.3n {vdd} 40.4n 0)
ra2 a2_source A2 200
va3 a3_source 0 pwl(0 0 20.3n 0 20.4n {vdd} 40.3n {vdd} 40.4n 0)
ra3 a3_source A3 200
vrst rst_source 0 pwl(0 0 3n 0 3.1n {vdd})
rrst rst_source RST_N 200

* write data toggles with the address
vd d_source 0 pwl(0 0 20.3n 0 20.4n {vdd} 30.3n {vdd} 30.4n 0 40.3n 0 40.4n {vdd})
rd0 d_source D0 200
rd1 d_source D1 200
rd2 d_source D2 200
rd3 d_source D3 200
rd4 d_source D4 200
rd5 d_source D5 200
rd6 d_source D6 200
rd7 d_source D7 200
rd8 d_source D8 200
rd9 d_source D9 200
rd10 d_source D10 200
rd11 d_source D11 200
rd12 d_source D12 200
rd13 d_source D13 200
rd14 d_source D14 200
rd15 d_source D15 200
cwd0 WD0 0 5f
cwd15 WD15 0 5f

.save v(vdd) v(clk) v(wle_rd) v(wle_wr) v(ra0) v(ra1) v(ra2) v(ra3)
+ v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl13) v(wwl14) v(wwl15)
+ v(rwl5) v(rwl12)
* KLU and a 100 ps print step cut the CPU time against the default solver at 20 ps
* from 124 to 63 s at tt and from 562 to 73 s at ss_cold, and moved
* enable_to_address_ns by at most 0.7 ps and glitch_mv by at most 0.001 mV.
.option klu
.tran 100p 60n

.control
run
let half = vecmax(v(vdd))/2
let failures = 0

* Enable fall against the first address change, at the three falling edges
* that end an access with a new address behind it: write 5 to read 9,
* read 9 to write 12, write 12 to idle at 3
meas tran enable2 when v(wle_wr)=$&half fall=1 td=25n
meas tran enable3 when v(wle_rd)=$&half fall=1 td=35n
meas tran enable4 when v(wle_wr)=$&half fall=1 td=45n
meas tran address2 when v(ra2)=$&half fall=1 td=25n
meas tran address3 when v(ra0)=$&half fall=1 td=35n
meas tran address4 when v(ra2)=$&half fall=1 td=45n
let first2 = address2
meas tran other2 when v(ra3)=$&half rise=1 td=25n
if other2 lt first2
  let first2 = other2
end
let first3 = address3
meas tran other3 when v(ra2)=$&half rise=1 td=35n
if other3 lt first3
  let first3 = other3
end
let first4 = address4
foreach bit 0 1 3
  meas tran other4 when v(ra$bit)=$&half cross=1 td=45n
  if other4 lt first4
    let first4 = other4
  end
end
let shortest = first2 - enable2
if first3 - enable3 lt shortest
  let shortest = first3 - enable3
end
if first4 - enable4 lt shortest
  let shortest = first4 - enable4
end
if enable2 gt 27e-9 or enable3 gt 37e-9 or enable4 gt 47e-9
  echo "error: an enable did not fall within 2 ns of its falling edge"
  let failures = failures + 1
end
if first2 gt 30e-9 or first3 gt 40e-9 or first4 gt 50e-9
  echo "error: an address bit did not move in its low phase"
  let failures = failures + 1
end

* Largest excursion of a write word line that is never selected
let glitch = 0
foreach row 0 1 2 3 4 6 7 8 9 10 11 13 14 15
  let peak = vecmax(v(wwl$row))
  if peak gt glitch
    let glitch = peak
  end
end

if failures gt 0
  quit 1
end
let enable_to_address_ns = 1e9*shortest
let glitch_mv = 1e3*glitch
echo "enable_to_address_ns = $&enable_to_address_ns"
echo "glitch_mv = $&glitch_mv"
.endc
.end
