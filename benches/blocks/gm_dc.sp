gm_dc: input transconductor transfer, linearity and output resistance
.param vpwr=3.6 fsel=0
.param v1ref={vpwr*11/102}
.csparam vpwr={vpwr}

vdd vdd 0 {vdd}
ib ib 0 2u

* differential input about 0.9 V through 1k per side
vdiff diff 0 0
ep sp 0 vol='0.9+v(diff)/2'
en sn 0 vol='0.9-v(diff)/2'
rsp sp inp 1k
rsn sn inn 1k

* output held at V1REF
vout iout 0 {v1ref}
xdut inp inn iout vdd 0 ib gm_input

* R_E replica, ten units as in the cell, so gm is judged against this corner's 1/R_E
vre re 0 0.25
xre_1 re rr1 0 sky130_fd_pr__res_high_po w=1 l=75.8
xre_2 rr1 rr2 0 sky130_fd_pr__res_high_po w=1 l=75.8
xre_3 rr2 rr3 0 sky130_fd_pr__res_high_po w=1 l=75.8
xre_4 rr3 rr4 0 sky130_fd_pr__res_high_po w=1 l=75.8
xre_5 rr4 rr5 0 sky130_fd_pr__res_high_po w=1 l=75.8
xre_6 rr5 rr6 0 sky130_fd_pr__res_high_po w=1 l=75.8
xre_7 rr6 rr7 0 sky130_fd_pr__res_high_po w=1 l=75.8
xre_8 rr7 rr8 0 sky130_fd_pr__res_high_po w=1 l=75.8
xre_9 rr8 rr9 0 sky130_fd_pr__res_high_po w=1 l=75.8
xre_10 rr9 0 0 sky130_fd_pr__res_high_po w=1 l=75.8

.control
op
let idd_ua = -i(vdd)*1e6
let offset_na = i(vout)*1e9
let re_kohm = -0.25/i(vre)/1e3
print idd_ua offset_na re_kohm

* transfer, least-squares line over +-0.35 V
dc vdiff -0.35 0.35 0.01
let x = v(diff)
let y = i(vout)
let xm = mean(x)
let ym = mean(y)
let slope = mean((x-xm)*(y-ym))/mean((x-xm)*(x-xm))
let gm_us = -slope*1e6
let gm_err_pct = (gm_us/4-1)*100
let fit = ym+slope*(x-xm)
let lin_pct = 100*vecmax(abs(y-fit))/(abs(slope)*0.35)
print gm_us gm_err_pct lin_pct

* full scale, VPWR/8 each way: average gm from zero to each point against 1/R_E
let full = vpwr/8
let step = full/20
let low = -full
dc vdiff $&low $&full $&step
let x = v(diff)
let y = i(vout)
let points = length(x)
if points <> 41
  echo "Error: the full-scale sweep has $&points points, not 41"
end
let y0 = y[20]
let gm_re = -i(vre)[20]/0.25
let nonzero = abs(x) gt vpwr/320
let average = -(y-y0)/(x+(1-nonzero))
let err = 100*(average/gm_re-1)*nonzero
let gm_fs_err_pct = vecmax(err)
let least = vecmin(err)
if abs(least) > abs(gm_fs_err_pct)
  let gm_fs_err_pct = least
end
let fs_v = vpwr/8
print fs_v gm_fs_err_pct

* output resistance at 0.33 V, zero input
alter vdiff dc=0
dc vout 0.32 0.34 0.01
let rout_mohm = -0.02/(i(vout)[2]-i(vout)[0])/1e6
print rout_mohm
.endc
.end
