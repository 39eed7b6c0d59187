pdctl bench: enable logic, capacitor discharge, preset of C1 and C2 and pin drivers

vdd vdd 0 {vdd}
vctl vctl 0 {vdd}

* control inputs through 1 kohm, 1 ns edges
.param tr=1n
vpds pds 0 pwl(0 {vdd} 3u {vdd} {3u+tr} 0 34u 0 {34u+tr} {vdd})
vbes bes 0 pwl(0 0 4u 0 {4u+tr} {vdd})
vruns runs 0 pwl(0 0 24u 0 {24u+tr} {vdd})
vrdys rdys 0 pwl(0 0 28u 0 {28u+tr} {vdd} 31u {vdd} {31u+tr} 0)
vaoks aoks 0 pwl(0 0 28.5u 0 {28.5u+tr} {vdd} 31.5u {vdd} {31.5u+tr} 0)
rpd pds pd 1k
rbe bes be 1k
rrun runs run 1k
rrdy rdys rdyin 1k
raok aoks aokin 1k

xdut vctl 0 pd be run rdyin aokin ena enb hold holdb ready ampok n1 n2 ibn pdctl

* pin loads and the presets in the amplitude loop
cready ready 0 1p
campok ampok 0 1p
cenb enb 0 50f
chold hold 0 50f
choldb holdb 0 50f

* section inputs: 20 pF of mim and the section's sink Ms, fed IB1/2 through a copy of the section's Mpr
xq1 n1 ibp1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xq2 n2 ibp2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xs1 n1 n1 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xs2 n2 n2 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc1a n1 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc1b n1 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc1c n1 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc1d n1 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2a n2 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2b n2 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2c n2 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2d n2 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* bias tree as the ENA, ENB load and the IBN sink, fed by host cascode sources
vbt vbt 0 {vdd}
vhc hc 0 {vdd-1.4}
ih1 h1g 0 6u
xh1d h1g h1g vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xh1o h1s h1g vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xh1c ib1 hc h1s vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
ih2 h2g 0 10u
xh2d h2g h2g vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xh2o h2s h2g vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xh2c ib2 hc h2s vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbias vbt 0 ib1 ib2 ena enb ibp1 ibp2 ibq1 ibq2 ibr1 ibr2 itl1 itl2 iref ibn biastree
xlp1 ibp1 ibp1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xlp2 ibp2 ibp2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xlq1 ibq1 ibq1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlq2 ibq2 ibq2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlr1 ibr1 ibr1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlr2 ibr2 ibr2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlt1 itl1 itl1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlt2 itl2 itl2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save i(vctl) v(vctl) v(ena) v(enb) v(hold) v(holdb) v(ready) v(ampok) v(rdyin) v(aokin) v(n1) v(n2)
.save @m.xdut.xmd2.msky130_fd_pr__nfet_01v8[id]

.control
tran 1n 38u 0 1n

* logic states: PD high, PD low with BIAS_EN low, hold, run, outputs, PD high again
meas tran ena1 find v(ena) at=2u
meas tran enb1 find v(enb) at=2u
meas tran hold1 find v(hold) at=2u
meas tran ena2 find v(ena) at=3.5u
meas tran ena3 find v(ena) at=20u
meas tran enb3 find v(enb) at=20u
meas tran hold3 find v(hold) at=20u
meas tran holdb3 find v(holdb) at=20u
meas tran hold4 find v(hold) at=27u
meas tran holdb4 find v(holdb) at=27u
meas tran ena4 find v(ena) at=27u
meas tran ready4 find v(ready) at=27u
meas tran ampok4 find v(ampok) at=27u
meas tran ready5 find v(ready) at=30u
meas tran ampok5 find v(ampok) at=30u
meas tran ready6 find v(ready) at=33u
meas tran ampok6 find v(ampok) at=33u
meas tran ena7 find v(ena) at=37u
meas tran enb7 find v(enb) at=37u
meas tran hold7 find v(hold) at=37u
let vsup = v(vctl)[0]
let low = 0.1*vsup
let high = 0.9*vsup
let ena_ok = (ena1 lt low) and (ena2 lt low) and (ena3 gt high) and (ena4 gt high) and (ena7 lt low)
let enb_ok = (enb1 gt high) and (enb3 lt low) and (enb7 gt high)
let hold_ok = (hold1 lt low) and (hold3 gt high) and (holdb3 lt low) and (hold4 lt low) and (holdb4 gt high) and (hold7 lt low)
let ready_ok = (ready4 lt low) and (ready5 gt high) and (ready6 lt low)
let amp_ok_ok = (ampok4 lt low) and (ampok5 gt high) and (ampok6 lt low)

* kick: the step N1 - N2 that the release leaves on the capacitors, and the level held in BIAS
meas tran n1_hold avg v(n1) from=22u to=24u
meas tran n2_hold avg v(n2) from=22u to=24u
let kick_mv = 1000*(n1_hold - n2_hold)
let n_quiescent_v = n2_hold
meas tran n1_run avg v(n1) from=27u to=28u
meas tran n2_run avg v(n2) from=27u to=28u
let released_mv = 1000*(n1_run - n2_run)
let n2_settle = n2_hold - 0.01
meas tran tn2 when v(n2)=$&n2_settle rise=1 from=4u
let n_charge_us = 1e6*(tn2 - 4u)

* leakage of the off discharge switch on N2 while running
meas tran id2 avg @m.xdut.xmd2.msky130_fd_pr__nfet_01v8[id] from=27u to=28u
let n2_switch_leak_pa = 1e12*id2

* discharge after ENB rises
let vhalf = 0.5*vsup
meas tran tenb when v(enb)=$&vhalf rise=1 from=34u
meas tran tn1 when v(n1)=0.01 fall=1 from=34u
let t_discharge_ns = 1e9*(tn1 - tenb)

* pin drivers into 1 pF
meas tran tri when v(rdyin)=$&vhalf rise=1 from=28u
meas tran tro when v(ready)=$&vhalf rise=1 from=28u
meas tran tr10 when v(ready)=$&low rise=1 from=28u
meas tran tr90 when v(ready)=$&high rise=1 from=28u
meas tran tfi when v(rdyin)=$&vhalf fall=1 from=31u
meas tran tfo when v(ready)=$&vhalf fall=1 from=31u
meas tran tf90 when v(ready)=$&high fall=1 from=31u
meas tran tf10 when v(ready)=$&low fall=1 from=31u
let ready_rise_delay_ns = 1e9*(tro - tri)
let ready_fall_delay_ns = 1e9*(tfo - tfi)
let ready_rise_ns = 1e9*(tr90 - tr10)
let ready_fall_ns = 1e9*(tf10 - tf90)
meas tran tai when v(aokin)=$&vhalf rise=1 from=28u
meas tran tao when v(ampok)=$&vhalf rise=1 from=28u
meas tran ta10 when v(ampok)=$&low rise=1 from=28u
meas tran ta90 when v(ampok)=$&high rise=1 from=28u
meas tran tbi when v(aokin)=$&vhalf fall=1 from=31u
meas tran tbo when v(ampok)=$&vhalf fall=1 from=31u
meas tran tb90 when v(ampok)=$&high fall=1 from=31u
meas tran tb10 when v(ampok)=$&low fall=1 from=31u
let amp_ok_rise_delay_ns = 1e9*(tao - tai)
let amp_ok_fall_delay_ns = 1e9*(tbo - tbi)
let amp_ok_rise_ns = 1e9*(ta90 - ta10)
let amp_ok_fall_ns = 1e9*(tb10 - tb90)

* supply with PD high, before the first release and at the end
meas tran ipd1 avg i(vctl) from=1u to=3u
meas tran ipd2 avg i(vctl) from=36.5u to=38u
let pd_leak_na = -1e9*ipd2
let pd_leak_start_na = -1e9*ipd1

echo "ena_ok = $&ena_ok"
echo "enb_ok = $&enb_ok"
echo "hold_ok = $&hold_ok"
echo "ready_ok = $&ready_ok"
echo "amp_ok_ok = $&amp_ok_ok"
echo "kick_mv = $&kick_mv"
echo "released_mv = $&released_mv"
echo "n_quiescent_v = $&n_quiescent_v"
echo "n_charge_us = $&n_charge_us"
echo "n2_switch_leak_pa = $&n2_switch_leak_pa"
echo "t_discharge_ns = $&t_discharge_ns"
echo "ready_rise_delay_ns = $&ready_rise_delay_ns"
echo "ready_fall_delay_ns = $&ready_fall_delay_ns"
echo "ready_rise_ns = $&ready_rise_ns"
echo "ready_fall_ns = $&ready_fall_ns"
echo "amp_ok_rise_delay_ns = $&amp_ok_rise_delay_ns"
echo "amp_ok_fall_delay_ns = $&amp_ok_fall_delay_ns"
echo "amp_ok_rise_ns = $&amp_ok_rise_ns"
echo "amp_ok_fall_ns = $&amp_ok_fall_ns"
echo "pd_leak_na = $&pd_leak_na"
echo "pd_leak_start_na = $&pd_leak_start_na"
.endc
.end
