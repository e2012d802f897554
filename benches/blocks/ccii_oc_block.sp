ccii_oc block bench: own supply current, and the DC gain from VB to VC
.param vdd = 1.8 vcm = 0.9
.csparam vc_lo = {vdd - 1.0}
.csparam vc_hi = {vdd - 0.8}
.include $ROOT/spice/bias.spice
.option method=gear

* supply, ENA and the bias block that feeds IBOC
VDD vdd 0 {vdd}
Vdb vdd vddb 0
VEN ens 0 PWL(0 {vdd} 0.5u {vdd} 0.502u 0 1.5u 0 1.502u {vdd})
XREN ens ena sky130_fd_pr__res_generic_po w=2 l=4
XWENA ena 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xbias IBCC IBOC ena vdd 0 bias
XMN0 IBCC IBCC 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XWIBOC IBOC 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1

* VA and VB through 1 kOhm; VDIF sets VB - VA
VAS vas 0 {vcm}
VDIF vbs vas 0
XRA vas VA 0 sky130_fd_pr__res_high_po w=1.41 l=5
XRB vbs VB 0 sky130_fd_pr__res_high_po w=1.41 l=5
XWVA VA 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1
XWVB VB 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1

xdut VA VB VC IBOC ena vddb 0 ccii_oc

* VC drives the gates of the conveyor's input mirror M3/M4
XWVC VC 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1
XM3 vd VC vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM4 vd VC vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XRD vd vds 0 sky130_fd_pr__res_high_po w=1.41 l=5
VD vds 0 {vcm}

.save i(Vdb) v(VC)

.control
set num_threads=1
tran 5n 6u 0 20n
let m_on = -1
let m_off = -1
meas tran m_off avg i(Vdb) from=1u to=1.5u
meas tran m_on avg i(Vdb) from=5u to=6u
if m_on = -1 | m_off = -1
  echo ERROR: a measurement failed
  quit 1
end
let idd_ua = m_on*1e6
let idd_off_na = m_off*1e9
print idd_ua idd_off_na

* The gain is the least over the points with VC from VDD - 1 V to VDD - 0.8 V, where the
* conveyor holds VC at every corner (VDD - 0.96 V at ss, 0.89 V at tt, 0.86 V at ff).
dc VDIF -0.03 0.03 0.0002
let gain = -deriv(v(VC))
let inside = (v(VC) ge vc_lo) and (v(VC) le vc_hi)
let points = mean(inside) * length(inside)
let gain_in = gain * inside + 1e9 * (1 - inside)
let gain_min = vecmin(gain_in)
let vc_high = v(VC)[0]
let vc_low = v(VC)[length(v(VC)) - 1]
print vc_high vc_low points
* a dead or railed amplifier neither swings VC nor gains
if vc_high - vc_low < 0.3 | points < 3 | gain_min < 1
  echo ERROR: VC does not follow VA - VB over its range
  quit 1
end
let gain_db = 20*log10(gain_min)
print gain_db
quit 0
.endc
.end
