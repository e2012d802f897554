offset -- Z offset current of pin_conveyor: I(Z) + I(PAD) at zero input, pad 0 selected
* The source is set from the line through two operating points near +-20 uA, for zero and
* then for +-20 uA, which show that the channel conveys.
.param cpad = 2e-12
.param off_level = 0
.option reltol=1e-6 abstol=1e-13 vntol=1e-8
.include $ROOT/spice/pin_conveyor.spice

vdd VDD 0 {vdd}
vss VSS 0 0
vy ysrc 0 0.9
ry ysrc Y 1k
vm msrc 0 {vdd/2}
rm msrc mid1 100
vmp mid1 VMID 0
vzp Z zc 0
czadc zc 0 1p
* pad 0, the selected one
vs0 s0 0 0.9
vp0 s0 s0b 0
rs0 s0b PAD0 10k
cp0 PAD0 0 {cpad}
* off pads
vs1 s1 0 {off_level*vdd}
rs1 s1 PAD1 10k
cp1 PAD1 0 2p
vs2 s2 0 {off_level*vdd}
rs2 s2 PAD2 10k
cp2 PAD2 0 2p
vs3 s3 0 {off_level*vdd}
rs3 s3 PAD3 10k
cp3 PAD3 0 2p
* enables: pad 0's pair closed, L open
venf0 enf0s 0 {vdd}
renf0 enf0s ENF0 100
vens0 ens0s 0 {vdd}
rens0 ens0s ENS0 100
venf1 enf1s 0 0
renf1 enf1s ENF1 100
vens1 ens1s 0 0
rens1 ens1s ENS1 100
venf2 enf2s 0 0
renf2 enf2s ENF2 100
vens2 ens2s 0 0
rens2 ens2s ENS2 100
venf3 enf3s 0 0
renf3 enf3s ENF3 100
vens3 ens3s 0 0
rens3 ens3s ENS3 100
venl enls 0 0
renl enls ENL 100
vena enas 0 {vdd}
rena enas ENA 100

xdut PAD0 PAD1 PAD2 PAD3 Y VMID Z ENF0 ENF1 ENF2 ENF3 ENS0 ENS1 ENS2 ENS3 ENL ENA XS XS VC VC
+ VDD VSS pin_conveyor_analog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* reset before each analysis: where Newton fails, ngspice falls back to a transient
* operating point, and the next analysis, unless the circuit is reset first, carries a
* capacitor current in the kit's diodes; reset undoes alter
alter vs0 dc = 1.13
op
reset
alter vs0 dc = 0.67
op
let rtot = (op1.v(s0) - op2.v(s0)) / (op1.i(vp0) - op2.i(vp0))
let v0 = op1.v(s0) - op1.i(vp0) * rtot
if (rtot < 5e3) or (rtot > 30e3)
  echo offset: FAIL: source-to-Y resistance $&rtot Ohm is not that of a conveying channel
  quit 1
end
let vlo = v0 - 20e-6 * rtot
let vhi = v0 + 20.5e-6 * rtot
let vst = 20e-6 * rtot
* three points: -20, 0, +20 uA
reset
dc vs0 $&vlo $&vhi $&vst
let ip = i(vp0)
let izz = i(vmp) - i(vzp)
if length(ip) <> 3
  echo offset: FAIL: the sweep gave $&length(ip) points, not 3
  quit 1
end
* reorder to 0, +20, -20 uA, as the measurement script reads them
let iset = vector(3)
let ipad = vector(3)
let iz = vector(3)
let iset[0] = 0
let iset[1] = 20e-6
let iset[2] = -20e-6
let ipad[0] = ip[1]
let ipad[1] = ip[2]
let ipad[2] = ip[0]
let iz[0] = izz[1]
let iz[1] = izz[2]
let iz[2] = izz[0]
wrdata offset.dat iset ipad iz
print iz ipad
quit 0
.endc
.end
