noise -- output noise of pin_conveyor's I(Z) at zero input, from .noise on the analog view
* Fixture as in the transfer bench, pad 0 selected at zero input. The bench's resistors
* carry noisy=0 because they stand for the sensor and the chip's Y and VMID drivers.
* The noise of V(Z) - V(VMID) is referred to I(Z) by the transimpedance from iprz, a
* probe that is 0 A in DC and silent in .noise (benches/measure/noise.py).
.param cpad = 2e-12
.param off_level = 0
.option reltol=1e-6 abstol=1e-13 vntol=1e-8
* KLU breaks .noise
.option sparse
.include $ROOT/spice/pin_conveyor.spice

vdd VDD 0 {vdd}
vss VSS 0 0
vy ysrc 0 0.9
ry ysrc Y 1k noisy=0
vm msrc 0 {vdd/2}
rm msrc mid1 100 noisy=0
vmp mid1 VMID 0
vzp Z zc 0
czadc zc 0 1p
iprz 0 Z dc 0 ac 0
* pad 0, the selected one
vs0 s0 0 dc 0.9 ac 0
vp0 s0 s0b 0
rs0 s0b PAD0 10k noisy=0
cp0 PAD0 0 {cpad}
* off pads
vs1 s1 0 {off_level*vdd}
rs1 s1 PAD1 10k noisy=0
cp1 PAD1 0 2p
vs2 s2 0 {off_level*vdd}
rs2 s2 PAD2 10k noisy=0
cp2 PAD2 0 2p
vs3 s3 0 {off_level*vdd}
rs3 s3 PAD3 10k noisy=0
cp3 PAD3 0 2p
* enables
ven0 en0s 0 {vdd}
ren0 en0s EN0 100 noisy=0
ven1 en1s 0 0
ren1 en1s EN1 100 noisy=0
ven2 en2s 0 0
ren2 en2s EN2 100 noisy=0
ven3 en3s 0 0
ren3 en3s EN3 100 noisy=0
vena enas 0 {vdd}
rena enas ENA 100 noisy=0
renl ENL 0 100 noisy=0

xdut PAD0 PAD1 PAD2 PAD3 Y VMID Z EN0 EN1 EN2 EN3 EN0 EN1 EN2 EN3 ENL ENA X X VC VC VDD VSS pin_conveyor_analog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* source line, as in the transfer bench
alter vs0 dc = 1.13
op
reset
alter vs0 dc = 0.67
op
let rtot = (op1.v(s0) - op2.v(s0)) / (op1.i(vp0) - op2.i(vp0))
let v0 = op1.v(s0) - op1.i(vp0) * rtot
if (rtot < 5e3) or (rtot > 30e3)
  echo noise: FAIL: source-to-Y resistance $&rtot Ohm is not that of a conveying channel
  quit 1
end

* current transfer, driven from the pad source
reset
alter vs0 dc = $&op2.v0
alter @vs0[acmag] = 1
alter @iprz[acmag] = 0
ac dec 20 100 10meg
let h = (i(vmp) - i(vzp)) / i(vp0)
let hv = v(z) - v(vmid)
set acsig = $curplot

* Z transimpedance, driven from the probe
alter @vs0[acmag] = 0
alter @iprz[acmag] = 1
ac dec 20 100 10meg
let zt = v(z) - v(vmid)
set acz = $curplot

* noise of V(Z) - V(VMID); onoise/inoise must match the AC gain from vs0, so that both
* analyses share one operating point
alter @vs0[acmag] = 1
alter @iprz[acmag] = 0
noise v(z,vmid) vs0 dec 20 100 10meg 1
* the spectra are in the plot before the integrated noise
setplot previous
let vn = onoise_spectrum
let gn = onoise_spectrum / inoise_spectrum
* thermal noise of the Z load and of pad 0's sense resistor RS, checked by noise.py.
* RF is left out because the X loop cancels its noise.
let vn_zl = sqrt(onoise_r.xdut.xzl.xr1.rbody_thermal^2 + onoise_r.xdut.xzl.xr1.rhead_thermal^2)
let pn_rs1 = onoise_r.xdut.xpad0.xrs1.rbody_thermal^2 + onoise_r.xdut.xpad0.xrs1.rhead_thermal^2
let pn_rs2 = onoise_r.xdut.xpad0.xrs2.rbody_thermal^2 + onoise_r.xdut.xpad0.xrs2.rhead_thermal^2
let pn_rs3 = onoise_r.xdut.xpad0.xrs3.rbody_thermal^2 + onoise_r.xdut.xpad0.xrs3.rhead_thermal^2
let vn_rs = sqrt(pn_rs1 + pn_rs2 + pn_rs3)
let h_re = real({$acsig}.h)
let h_im = imag({$acsig}.h)
let hv_re = real({$acsig}.hv)
let hv_im = imag({$acsig}.hv)
let zt_re = real({$acz}.zt)
let zt_im = imag({$acz}.zt)
wrdata noise.dat vn gn vn_zl vn_rs h_re h_im hv_re hv_im zt_re zt_im
print op2.rtot
quit 0
.endc
.end
