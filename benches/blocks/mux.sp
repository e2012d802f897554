mux -- on-resistance, leakage and capacitance of mux4_tg with its pad cells
* XF and XS are held at 0.9 V by sources through ~50 Ohm kit resistors, where the
* conveyor's loop holds them in the macro. These stand-ins are confined to this block
* bench.
.param off_level = 0
.param vmid = 0.9

* supply
VDD vdd 0 {vdd}
VSS vss 0 0

* XF and XS stand-ins and their probes
VXH xs0 0 dc {vmid} ac 1
XRXH xs0 xh sky130_fd_pr__res_generic_po w=2 l=2
VPX xh xf 0
VSH ss0 0 dc {vmid}
XRSH ss0 sh sky130_fd_pr__res_generic_po w=2 l=2
VPS sh xsm 0

* Y through 1 kOhm
VY ys 0 {vmid}
XRY ys vref sky130_fd_pr__res_generic_po w=2 l=40.3

* pad 0 through 10 kOhm: 0.9 V, +0.1 V, -0.1 V, 0.9 V
VP0 p0s 0 PWL(0 {vmid} 0.4u {vmid} 0.402u {vmid+0.1} 1.6u {vmid+0.1} 1.602u {vmid-0.1}
+ 2.8u {vmid-0.1} 2.802u {vmid} 4.2u {vmid})
XRP0 p0s p0r vss sky130_fd_pr__res_high_po w=1.41 l=42.5
VPP p0r pad0 0
XESD0 pad0 f0e s0e vdd vss pad_esd
VPM f0e f0 0
VPM0 s0e s0 0

* off pads at off_level*VDD through 10 kOhm
VOFF poff 0 dc {off_level*vdd} ac 0
XRP1 poff q1 vss sky130_fd_pr__res_high_po w=1.41 l=42.5
XRP2 poff q2 vss sky130_fd_pr__res_high_po w=1.41 l=42.5
XRP3 poff q3 vss sky130_fd_pr__res_high_po w=1.41 l=42.5
VQ1 q1 pad1 0
VQ2 q2 pad2 0
VQ3 q3 pad3 0
XESD1 pad1 f1 s1 vdd vss pad_esd
XESD2 pad2 f2 s2 vdd vss pad_esd
XESD3 pad3 f3 s3 vdd vss pad_esd

* enables through 100 Ohm, 2 ns edges; pad 0's pair breaks for 100 ns with L closed
VE0 e0s 0 PWL(0 {vdd} 100n {vdd} 102n 0 200n 0 202n {vdd})
VEL els 0 PWL(0 0 100n 0 102n {vdd} 200n {vdd} 202n 0)
VE1 e1s 0 0
VE2 e2s 0 0
VE3 e3s 0 0
XRE0 e0s en0 sky130_fd_pr__res_generic_po w=2 l=4
XREL els enl sky130_fd_pr__res_generic_po w=2 l=4
XRE1 e1s en1 sky130_fd_pr__res_generic_po w=2 l=4
XRE2 e2s en2 sky130_fd_pr__res_generic_po w=2 l=4
XRE3 e3s en3 sky130_fd_pr__res_generic_po w=2 l=4

XDUT f0 f1 f2 f3 s0 s1 s2 s3 xf xsm en0 en1 en2 en3 en0 en1 en2 en3 enl vref vdd vss
+ mux4_tg

.control
set num_threads=1
save v(pad0) v(f0) v(s0) v(xf) v(xsm) i(vpp) i(vpm) i(vpm0) i(vpx) i(vps) i(vy) i(vq1)
+ i(vq2) i(vq3) v(xdut.xf1.n) v(xdut.xs1.n)
tran 1n 4.2u
let dv = v(f0) - v(xf)
let dve = v(pad0) - v(f0)
let dvn1 = v(xdut.xf1.n) - v(xf)
let dvs1 = v(xdut.xs1.n) - v(xsm)

* presets, so that a failed meas is caught
let d1 = -1e30
let d2 = -1e30
let e1 = -1e30
let e2 = -1e30
let i1 = -1e30
let i2 = -1e30
let p1 = -1e30
let p2 = -1e30
let s1 = -1e30
let s2 = -1e30
let ipx = -1e30
let ips = -1e30
let ipm = -1e30
let ipm0 = -1e30
let ipp = -1e30
let iq1 = -1e30
let iq2 = -1e30
let iq3 = -1e30
let iy = -1e30
let dn1 = -1e30
let ds1 = -1e30

* +10 uA, -10 uA, then rest with pad 0's pair closed
meas tran d1 avg dv from=1.3u to=1.55u
meas tran e1 avg dve from=1.3u to=1.55u
meas tran i1 avg i(vpm) from=1.3u to=1.55u
meas tran p1 avg v(pad0) from=1.3u to=1.55u
meas tran s1 avg i(vpm0) from=1.3u to=1.55u
meas tran d2 avg dv from=2.5u to=2.75u
meas tran e2 avg dve from=2.5u to=2.75u
meas tran i2 avg i(vpm) from=2.5u to=2.75u
meas tran p2 avg v(pad0) from=2.5u to=2.75u
meas tran s2 avg i(vpm0) from=2.5u to=2.75u
meas tran ipx avg i(vpx) from=3.8u to=4.15u
meas tran ips avg i(vps) from=3.8u to=4.15u
meas tran ipm avg i(vpm) from=3.8u to=4.15u
meas tran ipm0 avg i(vpm0) from=3.8u to=4.15u
meas tran ipp avg i(vpp) from=3.8u to=4.15u
meas tran iq1 avg i(vq1) from=3.8u to=4.15u
meas tran iq2 avg i(vq2) from=3.8u to=4.15u
meas tran iq3 avg i(vq3) from=3.8u to=4.15u
meas tran iy avg i(vy) from=3.8u to=4.15u
meas tran dn1 avg dvn1 from=3.8u to=4.15u
meas tran ds1 avg dvs1 from=3.8u to=4.15u
if d1 < -1e29 or d2 < -1e29 or e1 < -1e29 or e2 < -1e29 or i1 < -1e29 or i2 < -1e29
  echo ERROR: a measurement failed
  quit 1
end
if p1 < -1e29 or p2 < -1e29 or s1 < -1e29 or s2 < -1e29 or ips < -1e29 or ipm0 < -1e29 or ds1 < -1e29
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
* r_sense_ohm: RS and the sense switch, from the sense tap's current at the two pad
* voltages with XS held
let ron_ohm = (d1 - d2)/(i1 - i2)
let r_esd_ohm = (e1 - e2)/(i1 - i2)
let r_sense_ohm = (p1 - p2)/(s1 - s2)
if ron_ohm < 1 or ron_ohm > 1e5 or r_esd_ohm < 100 or r_esd_ohm > 1e5
  echo ERROR: a resistance out of any sensible range
  print ron_ohm r_esd_ohm
  quit 1
end
if r_sense_ohm < 2e4 or r_sense_ohm > 2e5
  echo ERROR: the sense path of channel 0 does not conduct as RS
  print r_sense_ohm
  quit 1
end
* leakage into XF and into XS from the three off channels (the sources take in what the
* channels deliver), less what pad 0's own taps carry
let ileak_signed_na = (-ipx - ipm)*1e9
let ileak_na = abs(ileak_signed_na)
let ileak_xs_signed_na = (-ips - ipm0)*1e9
let ileak_xs_na = abs(ileak_xs_signed_na)
let esd_leak_na = abs(ipp - ipm - ipm0)*1e9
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
let vs1_x_uv = ds1*1e6
print i1_ua i2_ua iref_na vn1_x_uv vs1_x_uv
print ron_ohm
print r_esd_ohm
print r_sense_ohm
print ileak_na
print ileak_signed_na
print ileak_xs_na
print ileak_xs_signed_na
print esd_leak_na
print ioff_pad_na

* capacitance on XF, and on an off pad's pin, at 1 MHz
ac lin 1 1meg 1meg
let yx = i(vpx)/v(xf)
let cx = imag(yx)/(2*pi*1e6)
let cx_ff = cx*1e15
let gx_us = real(yx)*1e6
print gx_us
if cx_ff < 0 or cx_ff > 1e5
  echo ERROR: capacitance on XF out of range
  quit 1
end
print cx_ff
reset
alter @vxh[acmag] = 0
alter @voff[acmag] = 1
ac lin 1 1meg 1meg
let ypin = i(vq1)/v(pad1)
let cpin_ff = imag(ypin)/(2*pi*1e6)*1e15
if cpin_ff < 0 or cpin_ff > 1e5
  echo ERROR: capacitance on the off pad out of range
  quit 1
end
print cpin_ff
quit 0
.endc
.end
