step -- settling of pin_conveyor's Z current after a full-scale step of either sign
* Pad 0 is held at Y by the sense path, so its source at 0.9 V -+ 0.2 V through 10 kOhm
* gives -+20 uA without a calibration. I(PAD) steps from -20 to +20 uA at 2 us and back at
* 4 us, with 2 ns edges.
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

* pad 0, the selected one
vs0 s0 0 PWL(0 0.7 2u 0.7 2.002u 1.1 4u 1.1 4.002u 0.7)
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
ven0 en0s 0 {vdd}
renf0 en0s ENF0 100
rens0 en0s ENS0 100
renf1 ENF1 0 100
rens1 ENS1 0 100
renf2 ENF2 0 100
rens2 ENS2 0 100
renf3 ENF3 0 100
rens3 ENS3 0 100
renl ENL 0 100
vena enas 0 {vdd}
rena enas ENA 100

xdut PAD0 PAD1 PAD2 PAD3 Y VMID Z ENF0 ENF1 ENF2 ENF3 ENS0 ENS1 ENS2 ENS3 ENL ENA XS XS VC VC
+ VDD VSS pin_conveyor_analog

.save i(vp0) i(vmp) i(vzp)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 6u 0 5n
let iz = i(vmp) - i(vzp)
let ipad = i(vp0)
wrdata step.dat iz ipad
quit 0
.endc
.end
