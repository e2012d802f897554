mux -- on-resistance, leakage and capacitance of mux4_tg with its pad cells
* X is held at 0.9 V by a source through a ~50 Ohm kit resistor, where the conveyor's
* loop holds it in the macro. This stand-in is confined to this block bench.
.param off_level = 0
.param vmid = 0.9

* supply
VDD vdd 0 {vdd}
VSS vss 0 0

* X stand-in and its probe
VXH xs 0 dc {vmid} ac 1
XRXH xs xh sky130_fd_pr__res_generic_po w=2 l=2
VPX xh x 0

* Y through 1 kOhm
VY ys 0 {vmid}
XRY ys vref sky130_fd_pr__res_generic_po w=2 l=40.3

* pad 0 through 10 kOhm: 0.9 V, +0.1 V, -0.1 V, 0.9 V
VP0 p0s 0 PWL(0 {vmid} 0.4u {vmid} 0.402u {vmid+0.1} 1.6u {vmid+0.1} 1.602u {vmid-0.1}
+ 2.8u {vmid-0.1} 2.802u {vmid} 4.2u {vmid})
XRP0 p0s p0r vss sky130_fd_pr__res_high_po w=1.41 l=42.5
VPP p0r pad0 0
XESD0 pad0 p0e vdd vss pad_esd
VPM p0e p0 0

* off pads at off_level*VDD through 10 kOhm
VOFF poff 0 {off_level*vdd}
XRP1 poff q1 vss sky130_fd_pr__res_high_po w=1.41 l=42.5
XRP2 poff q2 vss sky130_fd_pr__res_high_po w=1.41 l=42.5
XRP3 poff q3 vss sky130_fd_pr__res_high_po w=1.41 l=42.5
VQ1 q1 pad1 0
VQ2 q2 pad2 0
VQ3 q3 pad3 0
XESD1 pad1 p1 vdd vss pad_esd
XESD2 pad2 p2 vdd vss pad_esd
XESD3 pad3 p3 vdd vss pad_esd

* enables through 100 Ohm, 2 ns edges; EN0 breaks for 100 ns
VE0 e0s 0 PWL(0 {vdd} 100n {vdd} 102n 0 200n 0 202n {vdd})
VE1 e1s 0 0
VE2 e2s 0 0
VE3 e3s 0 0
XRE0 e0s en0 sky130_fd_pr__res_generic_po w=2 l=4
XRE1 e1s en1 sky130_fd_pr__res_generic_po w=2 l=4
XRE2 e2s en2 sky130_fd_pr__res_generic_po w=2 l=4
XRE3 e3s en3 sky130_fd_pr__res_generic_po w=2 l=4

XDUT p0 p1 p2 p3 x en0 en1 en2 en3 vref vdd vss mux4_tg

.control
set num_threads=1
save v(pad0) v(p0) v(x) i(vpp) i(vpm) i(vpx) i(vy) i(vq1) i(vq2) i(vq3) v(xdut.xc1.n)
tran 1n 4.2u
let dv = v(p0) - v(x)
let dve = v(pad0) - v(p0)
let dvn1 = v(xdut.xc1.n) - v(x)

* presets, so that a failed meas is caught
let d1 = -1e30
let d2 = -1e30
let e1 = -1e30
let e2 = -1e30
let i1 = -1e30
let i2 = -1e30
let ipx = -1e30
let ipm = -1e30
let ipp = -1e30
let iq1 = -1e30
let iq2 = -1e30
let iq3 = -1e30
let iy = -1e30
let dn1 = -1e30

* +10 uA, -10 uA, then rest with channel 0 on
meas tran d1 avg dv from=1.3u to=1.55u
meas tran e1 avg dve from=1.3u to=1.55u
meas tran i1 avg i(vpm) from=1.3u to=1.55u
meas tran d2 avg dv from=2.5u to=2.75u
meas tran e2 avg dve from=2.5u to=2.75u
meas tran i2 avg i(vpm) from=2.5u to=2.75u
meas tran ipx avg i(vpx) from=3.8u to=4.15u
meas tran ipm avg i(vpm) from=3.8u to=4.15u
meas tran ipp avg i(vpp) from=3.8u to=4.15u
meas tran iq1 avg i(vq1) from=3.8u to=4.15u
meas tran iq2 avg i(vq2) from=3.8u to=4.15u
meas tran iq3 avg i(vq3) from=3.8u to=4.15u
meas tran iy avg i(vy) from=3.8u to=4.15u
meas tran dn1 avg dvn1 from=3.8u to=4.15u
if d1 < -1e29 or d2 < -1e29 or e1 < -1e29 or e2 < -1e29 or i1 < -1e29 or i2 < -1e29
  echo ERROR: a measurement failed
  quit 1
end
if ipx < -1e29 or ipm < -1e29 or ipp < -1e29 or iq1 < -1e29 or iq2 < -1e29 or iq3 < -1e29 or iy < -1e29 or dn1 < -1e29
  echo ERROR: a measurement failed
  quit 1
end
if i1 < 5e-6 or i1 > 15e-6 or i2 > -5e-6 or i2 < -15e-6
  echo ERROR: channel 0 does not carry the test current
  print i1 i2
  quit 1
end

* figures
let ron_ohm = (d1 - d2)/(i1 - i2)
let r_esd_ohm = (e1 - e2)/(i1 - i2)
if ron_ohm < 1 or ron_ohm > 1e5 or r_esd_ohm < 100 or r_esd_ohm > 1e5
  echo ERROR: a resistance out of any sensible range
  print ron_ohm r_esd_ohm
  quit 1
end
let ileak_signed_na = (-ipx - ipm)*1e9
let ileak_na = abs(ileak_signed_na)
let esd_leak_na = abs(ipp - ipm)*1e9
let ioff_pad_na = abs(iq1)*1e9
if abs(iq2)*1e9 > ioff_pad_na
  let ioff_pad_na = abs(iq2)*1e9
end
if abs(iq3)*1e9 > ioff_pad_na
  let ioff_pad_na = abs(iq3)*1e9
end
let i1_ua = i1*1e6
let i2_ua = i2*1e6
let iref_na = -iy*1e9
let vn1_x_uv = dn1*1e6
print i1_ua i2_ua iref_na vn1_x_uv
print ron_ohm
print r_esd_ohm
print ileak_na
print ileak_signed_na
print esd_leak_na
print ioff_pad_na

* capacitance on X at 1 MHz
ac lin 1 1meg 1meg
let yx = i(vpx)/v(x)
let cx = imag(yx)/(2*pi*1e6)
let cx_ff = cx*1e15
let gx_us = real(yx)*1e6
print gx_us
if cx_ff < 0 or cx_ff > 1e5
  echo ERROR: capacitance on X out of range
  quit 1
end
print cx_ff
quit 0
.endc
.end
