rail_pull -- overload and rail-pull recovery of pin_conveyor's analog part
* Pad 0 is selected and its source set for -20 uA. The source then drives +40 uA at 1-3 us
* and -40 uA at 3-5 us, and PAD0 is pulled to VDD through 1 kOhm at 5-7 us and to VSS at
* 7-9 us by kit transistors, as a pin driver would. Figure: err_pct, the largest
* |I(Z) + I(PAD)| in % of 40 uA over 10-11 us, 1 us after the last release.
.param cpad = 2e-12
.param off_level = 0
.option method=gear reltol=1e-4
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
vs0 s0 0 0.9
vp0 s0 s0b 0
rs0 s0b PAD0 10k
cp0 PAD0 0 {cpad}
* pulls: 1 kOhm from PAD0 to a kit switch at each rail, gates with 2 ns edges
vgu gus 0 PWL(0 {vdd} 5u {vdd} 5.002u 0 7u 0 7.002u {vdd})
rgu gus gu 100
xmpu pu gu VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
rpu pu PAD0 1k
vgd gds 0 PWL(0 0 7u 0 7.002u {vdd} 9u {vdd} 9.002u 0)
rgd gds gd 100
xmpd pd0 gd VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
rpd0 pd0 PAD0 1k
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

.save v(s0) i(vp0) i(vmp) i(vzp) v(pad0) v(xs) v(z)
.control
set num_threads=1
* reset before each analysis, as in the transfer bench
alter vs0 dc = 1.13
op
reset
alter vs0 dc = 0.67
op
let rtot = (op1.v(s0) - op2.v(s0)) / (op1.i(vp0) - op2.i(vp0))
let v0 = op1.v(s0) - op1.i(vp0) * rtot
if (rtot < 5e3) or (rtot > 30e3)
  echo rail_pull: FAIL: source-to-Y resistance $&rtot Ohm is not that of a conveying channel
  quit 1
end
* source: -20 uA, +40 uA at 1-3 us, -40 uA at 3-5 us, then -20 uA, 2 ns edges
let vlow = v0 - 20u * rtot
let vp40 = v0 + 40u * rtot
let vm40 = v0 - 40u * rtot
reset
alter @vs0[pwl] = [ 0 $&vlow 1u $&vlow 1.002u $&vp40 3u $&vp40 3.002u $&vm40 5u $&vm40 5.002u $&vlow 11u $&vlow ]
tran 2n 11u
let err = abs(i(vmp) - i(vzp) + i(vp0))
let emax = -1
let ipover = 1
let imover = 1
let ipend = 1
meas tran emax max err from=10u to=11u
meas tran ipover avg i(vp0) from=2.5u to=2.9u
meas tran imover avg i(vp0) from=4.5u to=4.9u
meas tran ipend avg i(vp0) from=10.8u to=11u
if emax = -1 | ipover = 1 | imover = 1 | ipend = 1
  echo rail_pull: FAIL: a measurement failed
  quit 1
end
* the overloads must reach the pad, and a channel that does not convey would read no
* error; the pad itself is still returning to Y early in the window
if ipover < 30u | imover > -30u
  echo rail_pull: FAIL: I(PAD) $&ipover A and $&imover A in the overloads do not pass +-30 uA
  quit 1
end
if abs(ipend + 20u) > 0.4u
  echo rail_pull: FAIL: I(PAD) $&ipend A at the end is not within 2% of -20 uA
  quit 1
end
let err_pct = 100 * emax / 40u
echo err_pct = $&err_pct
quit 0
.endc
.end
