biastree bench: output ratios over the IB1 range, compliance and power-down leakage

vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
vload vload 0 {vdd}

* host bias outputs: pmos cascode sources
vhc hc 0 {vdd-1.4}
iref1 h1g 0 6u
xh1d h1g h1g vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xh1o h1s h1g vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xh1c h1 hc h1s vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vm1 h1 ib1 0
iref2 h2g 0 10u
xh2d h2g h2g vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xh2o h2s h2g vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xh2c h2 hc h2s vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vm2 h2 ib2 0

* enables from the power-down control, low from 2 us to 14 us
vena enas 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 14u 0 14.001u {vdd})
venb enbs 0 pwl(0 0 2u 0 2.001u {vdd} 14u {vdd} 14.001u 0)
rena enas ena 1k
renb enbs enb 1k

xdut vdut 0 ib1 ib2 ena enb ibp1 ibp2 ibq1 ibq2 ibr1 ibr2 itl1 itl2 iref ibn biastree

* receiving diodes: pfet for the sinks, nfet for the sources
vmp1 lp1 ibp1 0
vmp2 lp2 ibp2 0
vmq1 lq1 ibq1 0
vmq2 lq2 ibq2 0
vmr1 lr1 ibr1 0
vmr2 lr2 ibr2 0
vmn ln ibn 0
xlp1 lp1 lp1 vload vload sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlp2 lp2 lp2 vload vload sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlq1 lq1 lq1 vload vload sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlq2 lq2 lq2 vload vload sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlr1 lr1 lr1 vload vload sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlr2 lr2 lr2 vload vload sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xln ln ln vload vload sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vmt1 itl1 lt1 0
vmt2 itl2 lt2 0
vmref iref lref 0
xlt1 lt1 lt1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlt2 lt2 lt2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlref lref lref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save i(vdut) i(vload) i(vm1) i(vm2) i(vmp1) i(vmp2) i(vmq1) i(vmq2) i(vmr1) i(vmr2) i(vmn) i(vmt1) i(vmt2) i(vmref)
.save v(ibp1) v(ib1) v(ib2) v(vdut) v(xdut.vcn) v(xdut.pa) v(xdut.vcp) v(lp1) v(lt1) v(lref)

.control
let ib1_set = vector(3)
let ib1_set[0] = 2u
let ib1_set[1] = 6u
let ib1_set[2] = 16u
let ibp1_ratio = vector(3)
let ibp2_ratio = vector(3)
let match = vector(3)
let comp = vector(4)
let j = 0

* ratios over the IB1 range
while j < 3
  alter iref1 = ib1_set[j]
  op
  let i1 = i(vm1)
  let i2 = i(vm2)
  let ibp1_ratio[j] = i(vmp1)/(0.5*i1)
  let ibp2_ratio[j] = i(vmp2)/(0.5*i1)
  let match[j] = i(vmp1)/i(vmp2)
  let j = j + 1
end

let ibq1_ratio = i(vmq1)/(0.3*i2)
let ibq2_ratio = i(vmq2)/(0.3*i2)
let ibr1_ratio = i(vmr1)/(0.3*i2)
let ibr2_ratio = i(vmr2)/(0.3*i2)
let ibn_ratio = i(vmn)/(0.5*i1)
let itl1_ratio = i(vmt1)/(0.36*i2)
let itl2_ratio = i(vmt2)/(0.36*i2)
let iref_ratio = i(vmref)/(1.0*i2)
let ib1_pin_v = v(ib1)
let ib2_pin_v = v(ib2)
let ib2_headroom_mv = 1000*(v(vdut) - 0.35 - v(ib2))
let vcn_v = v(xdut.vcn)
let pa_v = v(xdut.pa)
let vcp_v = v(xdut.vcp)
let ibp1_v = v(lp1)
let itl1_v = v(lt1)
let iref_v = v(lref)

* saturation margins at IB1 = 16 uA
let worst = 10
let margin = abs(@m.xdut.xmc1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmc1.msky130_fd_pr__nfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmc1
end
let margin = abs(@m.xdut.xmi1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmi1a.msky130_fd_pr__nfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmi1a
end
let margin = abs(@m.xdut.xmi1b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmi1b.msky130_fd_pr__nfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmi1b
end
let margin = abs(@m.xdut.xmp1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmp1.msky130_fd_pr__nfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmp1
end
let margin = abs(@m.xdut.xmp2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmp2.msky130_fd_pr__nfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmp2
end
let margin = abs(@m.xdut.xmcp1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmcp1.msky130_fd_pr__nfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmcp1
end
let margin = abs(@m.xdut.xmcp2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmcp2.msky130_fd_pr__nfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmcp2
end
let margin = abs(@m.xdut.xmc2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmc2.msky130_fd_pr__nfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmc2
end
let margin = abs(@m.xdut.xmi2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmi2a.msky130_fd_pr__nfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmi2a
end
let margin = abs(@m.xdut.xmnq1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnq1a.msky130_fd_pr__nfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmnq1a
end
let margin = abs(@m.xdut.xmcq1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmcq1.msky130_fd_pr__nfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmcq1
end
let margin = abs(@m.xdut.xmnq2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnq2a.msky130_fd_pr__nfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmnq2a
end
let margin = abs(@m.xdut.xmcq2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmcq2.msky130_fd_pr__nfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmcq2
end
let margin = abs(@m.xdut.xmnr1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnr1a.msky130_fd_pr__nfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmnr1a
end
let margin = abs(@m.xdut.xmcr1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmcr1.msky130_fd_pr__nfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmcr1
end
let margin = abs(@m.xdut.xmnr2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnr2a.msky130_fd_pr__nfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmnr2a
end
let margin = abs(@m.xdut.xmcr2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmcr2.msky130_fd_pr__nfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmcr2
end
let margin = abs(@m.xdut.xmp3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmp3.msky130_fd_pr__nfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmp3
end
let margin = abs(@m.xdut.xmcp3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmcp3.msky130_fd_pr__nfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmcp3
end
let margin = abs(@m.xdut.xmnaa.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnaa.msky130_fd_pr__nfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmnaa
end
let margin = abs(@m.xdut.xmca.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmca.msky130_fd_pr__nfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmca
end
let margin = abs(@m.xdut.xmnb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnb.msky130_fd_pr__nfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmnb
end
let margin = abs(@m.xdut.xmnca.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnca.msky130_fd_pr__nfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmnca
end
let margin = abs(@m.xdut.xmcc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmcc.msky130_fd_pr__nfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmcc
end
let margin = abs(@m.xdut.xmpac.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpac.msky130_fd_pr__pfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmpac
end
let margin = abs(@m.xdut.xmpt10.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpt10.msky130_fd_pr__pfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmpt10
end
let margin = abs(@m.xdut.xmpt1c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpt1c.msky130_fd_pr__pfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmpt1c
end
let margin = abs(@m.xdut.xmpt20.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpt20.msky130_fd_pr__pfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmpt20
end
let margin = abs(@m.xdut.xmpt2c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpt2c.msky130_fd_pr__pfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmpt2c
end
let margin = abs(@m.xdut.xmpr0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpr0.msky130_fd_pr__pfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmpr0
end
let margin = abs(@m.xdut.xmprk.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmprk.msky130_fd_pr__pfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmprk
end
let margin = abs(@m.xdut.xmpv.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpv.msky130_fd_pr__pfet_01v8[vdsat])
if margin < worst
  let worst = margin
  set worst_dev = xmpv
end
let sat_margin_mv = 1000*worst
echo "worst saturated device: $worst_dev"

let ibp1_ratio_lo = ibp1_ratio[0]
let ibp1_ratio_mid = ibp1_ratio[1]
let ibp1_ratio_hi = ibp1_ratio[2]
let ibp2_ratio_lo = ibp2_ratio[0]
let ibp2_ratio_mid = ibp2_ratio[1]
let ibp2_ratio_hi = ibp2_ratio[2]
let ibp_match_lo = match[0]
let ibp_match_mid = match[1]
let ibp_match_hi = match[2]
echo "ibp1_ratio_lo = $&ibp1_ratio_lo"
echo "ibp1_ratio_mid = $&ibp1_ratio_mid"
echo "ibp1_ratio_hi = $&ibp1_ratio_hi"
echo "ibp2_ratio_lo = $&ibp2_ratio_lo"
echo "ibp2_ratio_mid = $&ibp2_ratio_mid"
echo "ibp2_ratio_hi = $&ibp2_ratio_hi"
echo "ibp_match_lo = $&ibp_match_lo"
echo "ibp_match_mid = $&ibp_match_mid"
echo "ibp_match_hi = $&ibp_match_hi"
echo "ibq1_ratio = $&ibq1_ratio"
echo "ibq2_ratio = $&ibq2_ratio"
echo "ibr1_ratio = $&ibr1_ratio"
echo "ibr2_ratio = $&ibr2_ratio"
echo "ibn_ratio = $&ibn_ratio"
echo "itl1_ratio = $&itl1_ratio"
echo "itl2_ratio = $&itl2_ratio"
echo "iref_ratio = $&iref_ratio"
echo "ib1_pin_v = $&ib1_pin_v"
echo "ib2_pin_v = $&ib2_pin_v"
echo "ib2_headroom_mv = $&ib2_headroom_mv"
echo "vcn_v = $&vcn_v"
echo "pa_v = $&pa_v"
echo "vcp_v = $&vcp_v"
echo "ibp1_node_v = $&ibp1_v"
echo "itl1_node_v = $&itl1_v"
echo "iref_node_v = $&iref_v"
echo "sat_margin_mv = $&sat_margin_mv"

* compliance of IBP1 at 16 uA, output forced to 0.4 V and 1.1 V
alter vmp1 = v(lp1) - 0.4
op
let comp[0] = i(vmp1)
let comp[1] = v(ibp1)
alter vmp1 = v(lp1) - 1.1
op
let comp[2] = i(vmp1)
let comp[3] = v(ibp1)
let ibp1_compliance_pct = 100*(comp[2]/comp[0] - 1)
let ibp1_lo_v = comp[1]
let ibp1_hi_v = comp[3]
echo "ibp1_compliance_pct = $&ibp1_compliance_pct"
echo "ibp1_low_v = $&ibp1_lo_v"
echo "ibp1_high_v = $&ibp1_hi_v"
alter vmp1 = 0

* power-down leakage from a transient
alter iref1 = 6u
tran 10n 24u
meas tran idut avg i(vdut) from=10u to=14u
meas tran iload avg i(vload) from=10u to=14u
meas tran ipin1 avg i(vm1) from=10u to=14u
meas tran ipin2 avg i(vm2) from=10u to=14u
let pd_leak_na = 1e9*(-idut - iload + ipin1 + ipin2)
let ipin_na = 1e9*(ipin1 + ipin2)

* wake-up from power-down
meas tran ion1 avg i(vm1) from=22u to=24u
meas tran ion2 avg i(vm2) from=22u to=24u
meas tran iwp1 avg i(vmp1) from=22u to=24u
meas tran iwt1 avg i(vmt1) from=22u to=24u
let wake_ibp1_ratio = iwp1/(0.5*ion1)
let wake_itl1_ratio = iwt1/(0.36*ion2)
let itl1_settled = 0.99*iwt1
meas tran tw1 when i(vmt1)=itl1_settled rise=1 from=14u
let wake_itl1_us = 1e6*(tw1 - 14u)
let ibp1_settled = 0.99*iwp1
meas tran tw2 when i(vmp1)=ibp1_settled rise=1 from=14u
let wake_ibp1_us = 1e6*(tw2 - 14u)
echo "wake_ibp1_ratio = $&wake_ibp1_ratio"
echo "wake_itl1_ratio = $&wake_itl1_ratio"
echo "wake_ibp1_us = $&wake_ibp1_us"
echo "wake_itl1_us = $&wake_itl1_us"

echo "pd_leak_na = $&pd_leak_na"
echo "pd_pin_na = $&ipin_na"
.endc
.end
