transres: transresistance, gate headroom and saturation margins
.param ibr=3u

vdd vdd 0 {vdd}
ibr x_ibr 0 {ibr}
xr vdd 0 z vr x_ibr transres

* z fed as by the cccdta: copies with 1 Mohm
iz 0 z dc 0 ac 1
rz z vr 1meg

* the level shifters' gates load vr and z
cz z 0 60f
cvr vr 0 60f

.control
op
let vg_headroom_mv = 1e3*(v(vdd) - v(xr.vg))
let vr_v = v(vr)
print vg_headroom_mv vr_v

set nlist = ( xr.xmmc xr.xmmb xr.xmm1 xr.xmm2 xr.xmrep )
set plist = ( xr.xmpr xr.xmpb1 xr.xmpb2 xr.xmpb3 )
let sat_margin_mv = 1e4
foreach dev $nlist
  let margin = 1e3*(abs(@m.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
  if margin < sat_margin_mv
    let sat_margin_mv = margin
  end
end
foreach dev $plist
  let margin = 1e3*(abs(@m.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
  if margin < sat_margin_mv
    let sat_margin_mv = margin
  end
end
print sat_margin_mv

ac lin 1 100k 100k
let rk_kohm = 1e-3/(1/vm(z) - 1e-6)
print rk_kohm
.endc
.end
