core -- the conveyor core for the model's fit: I(Z) and V(X) against I(X), and I(Z)/I(X)
* ccii, ccii_oc and bias as in pin_conveyor_analog, loops closed and X as one node.
* I(X) = i(vxp) flows into X, I(Z) = i(vzp) into Z. Z is held at VMID, so the fit
* sees the short-circuit current gain of the conveyor.
.option reltol=1e-6 abstol=1e-13 vntol=1e-8

vdd VDD 0 {vdd}
vss VSS 0 0
vena enas 0 {vdd}
rena enas ENA 100

* Y from 0.9 V through 1 kOhm
vy ysrc 0 0.9
ry ysrc Y 1k

* X from a source through 10 kOhm
vsx sx 0 dc 0.9 ac 1
rsx sx xin 10k
vxp xin X 0

* Z held at VMID
vm msrc 0 {vdd/2}
rm msrc zm 100
vzp zm Z 0

xcc Y X X Z VA VB VC IBCC ENA VDD VSS ccii
xoc VA VB VC IBOC ENA VDD VSS ccii_oc
xbias IBCC IBOC ENA VDD VSS bias

* X-loop zero on VA and VB, as in pin_conveyor_analog
xrzb VB zb VSS sky130_fd_pr__res_high_po w=1.41 l=130
xczb zb VSS sky130_fd_pr__cap_mim_m3_1 w=55 l=55 mult=1
xrza VA za VSS sky130_fd_pr__res_high_po w=1.41 l=130
xcza za VSS sky130_fd_pr__cap_mim_m3_1 w=55 l=55 mult=1

* wire loads of the macro
xw_xs X VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_xf X VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_z Z VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_y Y VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_va VA VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1
xw_vb VB VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1
xw_vc VC VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1
xw_ibcc IBCC VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1
xw_iboc IBOC VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* source-to-X line from two points near +-20 uA
* reset before each analysis, so that a transient operating point left by a failed
* Newton run carries no capacitor current into the next one
alter vsx dc = 1.1
op
reset
alter vsx dc = 0.7
op
let rtot = (op1.v(sx) - op2.v(sx)) / (op1.i(vxp) - op2.i(vxp))
let v0 = op1.v(sx) - op1.i(vxp) * rtot
if (rtot < 5e3) or (rtot > 30e3)
  echo core: FAIL: source-to-Y resistance $&rtot Ohm: X does not follow Y
  quit 1
end
let vlo = v0 - 20e-6 * rtot
let vhi = v0 + 20.5e-6 * rtot
let vst = 1e-6 * rtot

* DC sweep, 1 uA steps
reset
dc vsx $&vlo $&vhi $&vst
let iset = (v(sx) - op2.v0) / op2.rtot
let ix = i(vxp)
let iz = i(vzp)
let vx = v(x)
let vy = v(y)
wrdata core_dc.dat iset ix iz vx vy

* AC at zero input
reset
alter vsx dc = $&op2.v0
ac dec 20 1e3 1e9
let ix_re = real(i(vxp))
let ix_im = imag(i(vxp))
let iz_re = real(i(vzp))
let iz_im = imag(i(vzp))
wrdata core_ac.dat ix_re ix_im iz_re iz_im
quit 0
.endc
.end
