zbudget -- Z offset budget under mismatch, device group by device group
* The offset bench's fixture at zero input. For each group of matched units the deck
* shifts the threshold of one unit by 1 mV, prints the change of I(Z) + I(PAD) as
* NAME_na_mv, and prints NAME_sigma_na = |NAME_na_mv| * sigma(Vt of a unit) * sqrt(units),
* the group's share of the Z offset's sigma (the kit's mismatch coefficients: nfet_01v8
* 3.356, nfet_01v8_lvt 5.456, pfet_01v8 5.856, pfet_01v8_lvt 10.89 mV um). Shifting a
* threshold needs the schematic's device names:
*   signoff sim benches/blocks/blocks.toml zbudget --corner tt --schematic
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
vs0 s0 0 0.9
vp0 s0 s0b 0
rs0 s0b PAD0 10k
cp0 PAD0 0 {cpad}
vs1 s1 0 {off_level*vdd}
rs1 s1 PAD1 10k
cp1 PAD1 0 2p
vs2 s2 0 {off_level*vdd}
rs2 s2 PAD2 10k
cp2 PAD2 0 2p
vs3 s3 0 {off_level*vdd}
rs3 s3 PAD3 10k
cp3 PAD3 0 2p
ven0 en0s 0 {vdd}
ren0 en0s EN0 100
ven1 en1s 0 0
ren1 en1s EN1 100
ven2 en2s 0 0
ren2 en2s EN2 100
ven3 en3s 0 0
ren3 en3s EN3 100
vena enas 0 {vdd}
rena enas ENA 100

xdut PAD0 PAD1 PAD2 PAD3 Y VMID Z EN0 EN1 EN2 EN3 ENA X X VC VC VDD VSS pin_conveyor_analog

.control
set num_threads=1

* zero input
alter vs0 dc = 1.13
op
alter vs0 dc = 0.67
op
let rtot = (op1.v(s0) - op2.v(s0)) / (op1.i(vp0) - op2.i(vp0))
let v0 = op1.v(s0) - op1.i(vp0) * rtot
alter vs0 dc = $&v0
op
let iz0 = i(vmp) - i(vzp) + i(vp0)
set iz0 = "$&iz0"

let const.tot = 0

* mu: 12 unit(s), sigma(Vt) 0.3445 mV
let d = @m.xdut.xcc.xmu1.msky130_fd_pr__pfet_01v8[delvto]
set d = "$&d"
alter @m.xdut.xcc.xmu1.msky130_fd_pr__pfet_01v8[delvto] = $d + 1e-3
op
let s = (i(vmp) - i(vzp) + i(vp0) - $iz0) * 1e9
alter @m.xdut.xcc.xmu1.msky130_fd_pr__pfet_01v8[delvto] = $d
let sg = abs(s) * 0.3445 * sqrt(12)
let const.tot = const.tot + sg^2
echo mu_na_mv = $&s
echo mu_sigma_na = $&sg

* mur: 12 unit(s), sigma(Vt) 0.3445 mV
let d = @m.xdut.xcc.xmur1.msky130_fd_pr__pfet_01v8[delvto]
set d = "$&d"
alter @m.xdut.xcc.xmur1.msky130_fd_pr__pfet_01v8[delvto] = $d + 1e-3
op
let s = (i(vmp) - i(vzp) + i(vp0) - $iz0) * 1e9
alter @m.xdut.xcc.xmur1.msky130_fd_pr__pfet_01v8[delvto] = $d
let sg = abs(s) * 0.3445 * sqrt(12)
let const.tot = const.tot + sg^2
echo mur_na_mv = $&s
echo mur_sigma_na = $&sg

* ml: 12 unit(s), sigma(Vt) 0.2397 mV
let d = @m.xdut.xcc.xml1.msky130_fd_pr__nfet_01v8[delvto]
set d = "$&d"
alter @m.xdut.xcc.xml1.msky130_fd_pr__nfet_01v8[delvto] = $d + 1e-3
op
let s = (i(vmp) - i(vzp) + i(vp0) - $iz0) * 1e9
alter @m.xdut.xcc.xml1.msky130_fd_pr__nfet_01v8[delvto] = $d
let sg = abs(s) * 0.2397 * sqrt(12)
let const.tot = const.tot + sg^2
echo ml_na_mv = $&s
echo ml_sigma_na = $&sg

* mlr: 12 unit(s), sigma(Vt) 0.2397 mV
let d = @m.xdut.xcc.xmlr1.msky130_fd_pr__nfet_01v8[delvto]
set d = "$&d"
alter @m.xdut.xcc.xmlr1.msky130_fd_pr__nfet_01v8[delvto] = $d + 1e-3
op
let s = (i(vmp) - i(vzp) + i(vp0) - $iz0) * 1e9
alter @m.xdut.xcc.xmlr1.msky130_fd_pr__nfet_01v8[delvto] = $d
let sg = abs(s) * 0.2397 * sqrt(12)
let const.tot = const.tot + sg^2
echo mlr_na_mv = $&s
echo mlr_sigma_na = $&sg

* mnb: 2 unit(s), sigma(Vt) 0.839 mV
let d = @m.xdut.xcc.xmnb1.msky130_fd_pr__nfet_01v8[delvto]
set d = "$&d"
alter @m.xdut.xcc.xmnb1.msky130_fd_pr__nfet_01v8[delvto] = $d + 1e-3
op
let s = (i(vmp) - i(vzp) + i(vp0) - $iz0) * 1e9
alter @m.xdut.xcc.xmnb1.msky130_fd_pr__nfet_01v8[delvto] = $d
let sg = abs(s) * 0.839 * sqrt(2)
let const.tot = const.tot + sg^2
echo mnb_na_mv = $&s
echo mnb_sigma_na = $&sg

* mnbr: 2 unit(s), sigma(Vt) 0.839 mV
let d = @m.xdut.xcc.xmnbr1.msky130_fd_pr__nfet_01v8[delvto]
set d = "$&d"
alter @m.xdut.xcc.xmnbr1.msky130_fd_pr__nfet_01v8[delvto] = $d + 1e-3
op
let s = (i(vmp) - i(vzp) + i(vp0) - $iz0) * 1e9
alter @m.xdut.xcc.xmnbr1.msky130_fd_pr__nfet_01v8[delvto] = $d
let sg = abs(s) * 0.839 * sqrt(2)
let const.tot = const.tot + sg^2
echo mnbr_na_mv = $&s
echo mnbr_sigma_na = $&sg

* mb: 1 unit(s), sigma(Vt) 2.7225 mV
let d = @m.xdut.xcc.xmb.msky130_fd_pr__pfet_01v8_lvt[delvto]
set d = "$&d"
alter @m.xdut.xcc.xmb.msky130_fd_pr__pfet_01v8_lvt[delvto] = $d + 1e-3
op
let s = (i(vmp) - i(vzp) + i(vp0) - $iz0) * 1e9
alter @m.xdut.xcc.xmb.msky130_fd_pr__pfet_01v8_lvt[delvto] = $d
let sg = abs(s) * 2.7225 * sqrt(1)
let const.tot = const.tot + sg^2
echo mb_na_mv = $&s
echo mb_sigma_na = $&sg

* mbr: 1 unit(s), sigma(Vt) 2.7225 mV
let d = @m.xdut.xcc.xmbr.msky130_fd_pr__pfet_01v8_lvt[delvto]
set d = "$&d"
alter @m.xdut.xcc.xmbr.msky130_fd_pr__pfet_01v8_lvt[delvto] = $d + 1e-3
op
let s = (i(vmp) - i(vzp) + i(vp0) - $iz0) * 1e9
alter @m.xdut.xcc.xmbr.msky130_fd_pr__pfet_01v8_lvt[delvto] = $d
let sg = abs(s) * 2.7225 * sqrt(1)
let const.tot = const.tot + sg^2
echo mbr_na_mv = $&s
echo mbr_sigma_na = $&sg

* mpu: 1 unit(s), sigma(Vt) 1.464 mV
let d = @m.xdut.xcc.xmpu.msky130_fd_pr__pfet_01v8[delvto]
set d = "$&d"
alter @m.xdut.xcc.xmpu.msky130_fd_pr__pfet_01v8[delvto] = $d + 1e-3
op
let s = (i(vmp) - i(vzp) + i(vp0) - $iz0) * 1e9
alter @m.xdut.xcc.xmpu.msky130_fd_pr__pfet_01v8[delvto] = $d
let sg = abs(s) * 1.464 * sqrt(1)
let const.tot = const.tot + sg^2
echo mpu_na_mv = $&s
echo mpu_sigma_na = $&sg

* mpur: 1 unit(s), sigma(Vt) 1.464 mV
let d = @m.xdut.xcc.xmpur.msky130_fd_pr__pfet_01v8[delvto]
set d = "$&d"
alter @m.xdut.xcc.xmpur.msky130_fd_pr__pfet_01v8[delvto] = $d + 1e-3
op
let s = (i(vmp) - i(vzp) + i(vp0) - $iz0) * 1e9
alter @m.xdut.xcc.xmpur.msky130_fd_pr__pfet_01v8[delvto] = $d
let sg = abs(s) * 1.464 * sqrt(1)
let const.tot = const.tot + sg^2
echo mpur_na_mv = $&s
echo mpur_sigma_na = $&sg

* mpb: 2 unit(s), sigma(Vt) 1.0352 mV
let d = @m.xdut.xcc.xmpb1.msky130_fd_pr__pfet_01v8[delvto]
set d = "$&d"
alter @m.xdut.xcc.xmpb1.msky130_fd_pr__pfet_01v8[delvto] = $d + 1e-3
op
let s = (i(vmp) - i(vzp) + i(vp0) - $iz0) * 1e9
alter @m.xdut.xcc.xmpb1.msky130_fd_pr__pfet_01v8[delvto] = $d
let sg = abs(s) * 1.0352 * sqrt(2)
let const.tot = const.tot + sg^2
echo mpb_na_mv = $&s
echo mpb_sigma_na = $&sg

* mpbr: 2 unit(s), sigma(Vt) 1.0352 mV
let d = @m.xdut.xcc.xmpbr1.msky130_fd_pr__pfet_01v8[delvto]
set d = "$&d"
alter @m.xdut.xcc.xmpbr1.msky130_fd_pr__pfet_01v8[delvto] = $d + 1e-3
op
let s = (i(vmp) - i(vzp) + i(vp0) - $iz0) * 1e9
alter @m.xdut.xcc.xmpbr1.msky130_fd_pr__pfet_01v8[delvto] = $d
let sg = abs(s) * 1.0352 * sqrt(2)
let const.tot = const.tot + sg^2
echo mpbr_na_mv = $&s
echo mpbr_sigma_na = $&sg

* mnd: 1 unit(s), sigma(Vt) 0.839 mV
let d = @m.xdut.xcc.xmnd.msky130_fd_pr__nfet_01v8[delvto]
set d = "$&d"
alter @m.xdut.xcc.xmnd.msky130_fd_pr__nfet_01v8[delvto] = $d + 1e-3
op
let s = (i(vmp) - i(vzp) + i(vp0) - $iz0) * 1e9
alter @m.xdut.xcc.xmnd.msky130_fd_pr__nfet_01v8[delvto] = $d
let sg = abs(s) * 0.839 * sqrt(1)
let const.tot = const.tot + sg^2
echo mnd_na_mv = $&s
echo mnd_sigma_na = $&sg

* mndr: 1 unit(s), sigma(Vt) 0.839 mV
let d = @m.xdut.xcc.xmndr.msky130_fd_pr__nfet_01v8[delvto]
set d = "$&d"
alter @m.xdut.xcc.xmndr.msky130_fd_pr__nfet_01v8[delvto] = $d + 1e-3
op
let s = (i(vmp) - i(vzp) + i(vp0) - $iz0) * 1e9
alter @m.xdut.xcc.xmndr.msky130_fd_pr__nfet_01v8[delvto] = $d
let sg = abs(s) * 0.839 * sqrt(1)
let const.tot = const.tot + sg^2
echo mndr_na_mv = $&s
echo mndr_sigma_na = $&sg

* mx: 1 unit(s), sigma(Vt) 1.364 mV
let d = @m.xdut.xcc.xmx.msky130_fd_pr__nfet_01v8_lvt[delvto]
set d = "$&d"
alter @m.xdut.xcc.xmx.msky130_fd_pr__nfet_01v8_lvt[delvto] = $d + 1e-3
op
let s = (i(vmp) - i(vzp) + i(vp0) - $iz0) * 1e9
alter @m.xdut.xcc.xmx.msky130_fd_pr__nfet_01v8_lvt[delvto] = $d
let sg = abs(s) * 1.364 * sqrt(1)
let const.tot = const.tot + sg^2
echo mx_na_mv = $&s
echo mx_sigma_na = $&sg

* mxr: 1 unit(s), sigma(Vt) 1.364 mV
let d = @m.xdut.xcc.xmxr.msky130_fd_pr__nfet_01v8_lvt[delvto]
set d = "$&d"
alter @m.xdut.xcc.xmxr.msky130_fd_pr__nfet_01v8_lvt[delvto] = $d + 1e-3
op
let s = (i(vmp) - i(vzp) + i(vp0) - $iz0) * 1e9
alter @m.xdut.xcc.xmxr.msky130_fd_pr__nfet_01v8_lvt[delvto] = $d
let sg = abs(s) * 1.364 * sqrt(1)
let const.tot = const.tot + sg^2
echo mxr_na_mv = $&s
echo mxr_sigma_na = $&sg

* mzp: 16 unit(s), sigma(Vt) 4.8702 mV
let d = @m.xdut.xcc.xmzp1.msky130_fd_pr__pfet_01v8_lvt[delvto]
set d = "$&d"
alter @m.xdut.xcc.xmzp1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $d + 1e-3
op
let s = (i(vmp) - i(vzp) + i(vp0) - $iz0) * 1e9
alter @m.xdut.xcc.xmzp1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $d
let sg = abs(s) * 4.8702 * sqrt(16)
let const.tot = const.tot + sg^2
echo mzp_na_mv = $&s
echo mzp_sigma_na = $&sg

* mzn: 16 unit(s), sigma(Vt) 5.456 mV
let d = @m.xdut.xcc.xmzn1.msky130_fd_pr__nfet_01v8_lvt[delvto]
set d = "$&d"
alter @m.xdut.xcc.xmzn1.msky130_fd_pr__nfet_01v8_lvt[delvto] = $d + 1e-3
op
let s = (i(vmp) - i(vzp) + i(vp0) - $iz0) * 1e9
alter @m.xdut.xcc.xmzn1.msky130_fd_pr__nfet_01v8_lvt[delvto] = $d
let sg = abs(s) * 5.456 * sqrt(16)
let const.tot = const.tot + sg^2
echo mzn_na_mv = $&s
echo mzn_sigma_na = $&sg

* m1: 2 unit(s), sigma(Vt) 2.44 mV
let d = @m.xdut.xcc.xm1a.msky130_fd_pr__nfet_01v8_lvt[delvto]
set d = "$&d"
alter @m.xdut.xcc.xm1a.msky130_fd_pr__nfet_01v8_lvt[delvto] = $d + 1e-3
op
let s = (i(vmp) - i(vzp) + i(vp0) - $iz0) * 1e9
alter @m.xdut.xcc.xm1a.msky130_fd_pr__nfet_01v8_lvt[delvto] = $d
let sg = abs(s) * 2.44 * sqrt(2)
let const.tot = const.tot + sg^2
echo m1_na_mv = $&s
echo m1_sigma_na = $&sg

* m7: 1 unit(s), sigma(Vt) 3.7947 mV
let d = @m.xdut.xcc.xm7.msky130_fd_pr__nfet_03v3_nvt[delvto]
set d = "$&d"
alter @m.xdut.xcc.xm7.msky130_fd_pr__nfet_03v3_nvt[delvto] = $d + 1e-3
op
let s = (i(vmp) - i(vzp) + i(vp0) - $iz0) * 1e9
alter @m.xdut.xcc.xm7.msky130_fd_pr__nfet_03v3_nvt[delvto] = $d
let sg = abs(s) * 3.7947 * sqrt(1)
let const.tot = const.tot + sg^2
echo m7_na_mv = $&s
echo m7_sigma_na = $&sg

* rl: 12 units, sigma(R) 0.156 % (body and head)
let r = @r.xdut.xcc.xrl1.rbody[resistance]
set r = "$&r"
alter @r.xdut.xcc.xrl1.rbody[resistance] = $r * 1.01
op
let s = (i(vmp) - i(vzp) + i(vp0) - $iz0) * 1e9
alter @r.xdut.xcc.xrl1.rbody[resistance] = $r
let sg = abs(s) * 0.156 * sqrt(12)
let const.tot = const.tot + sg^2
echo rl_na_pct = $&s
echo rl_sigma_na = $&sg

* rlr: 12 units, sigma(R) 0.156 % (body and head)
let r = @r.xdut.xcc.xrlr1.rbody[resistance]
set r = "$&r"
alter @r.xdut.xcc.xrlr1.rbody[resistance] = $r * 1.01
op
let s = (i(vmp) - i(vzp) + i(vp0) - $iz0) * 1e9
alter @r.xdut.xcc.xrlr1.rbody[resistance] = $r
let sg = abs(s) * 0.156 * sqrt(12)
let const.tot = const.tot + sg^2
echo rlr_na_pct = $&s
echo rlr_sigma_na = $&sg
let tot = sqrt(const.tot)
echo total_sigma_na = $&tot
quit 0
.endc
.end
