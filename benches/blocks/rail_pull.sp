rail_pull -- recovery of the conveyor after the pad is pulled to each rail
* The offset bench's fixture with the main bench's pulls: the source set for -20 uA, PAD0
* pulled to VDD through 1 kOhm at 1-3 us and to VSS at 3-5 us, then released.
* Figures: err_pct_1u, err_pct_1u4, err_pct_2u, err_pct_4u, |I(Z) + I(PAD)| in % of 40 uA
* averaged over 0.5 us windows that begin 1, 1.4 (the main bench's first window), 2 and
* 4 us after the release, and vcp_min_v, the lowest VCP during the pulls.
* Internal nets of ccii are probed, so the bench needs the schematic:
*   signoff sim benches/blocks/blocks.toml rail_pull --corner tt --schematic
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
.model swrail sw vt=0.5 vh=0.1 ron=1 roff=1e12
vcu cu 0 PWL(0 0 1u 0 1.002u 1 3u 1 3.002u 0)
vcd cd 0 PWL(0 0 3u 0 3.002u 1 5u 1 5.002u 0)
su PAD0 pu cu 0 swrail
rpu pu VDD 1k
sd PAD0 pd0 cd 0 swrail
rpd0 pd0 VSS 1k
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

.save v(s0) i(vp0) i(vmp) i(vzp) v(xdut.xcc.p) v(xdut.xcc.vcp) v(x) v(z)
.control
set num_threads=1
* reset before each analysis, as in the offset bench (failures, note 35)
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
let vlow = v0 - 20u * rtot
reset
alter vs0 dc = $&vlow
tran 2n 10u
let err = abs(i(vmp) - i(vzp) + i(vp0))
let e1 = -1
let e14 = -1
let e2 = -1
let e4 = -1
let vmin = 10
let ipend = 1
meas tran e1 avg err from=6u to=6.5u
meas tran e14 avg err from=6.4u to=6.9u
meas tran e2 avg err from=7u to=7.5u
meas tran e4 avg err from=9u to=9.5u
meas tran vmin min v(xdut.xcc.vcp) from=1u to=5u
meas tran ipend avg i(vp0) from=9u to=9.5u
if e1 = -1 | e14 = -1 | e2 = -1 | e4 = -1 | vmin = 10 | ipend = 1
  echo rail_pull: FAIL: a measurement failed
  quit 1
end
* a channel that does not convey would read no error
if abs(ipend + 20u) > 0.4u
  echo rail_pull: FAIL: I(PAD) $&ipend A at the end is not within 2% of -20 uA
  quit 1
end
let err_pct_1u = 100 * e1 / 40u
let err_pct_1u4 = 100 * e14 / 40u
let err_pct_2u = 100 * e2 / 40u
let err_pct_4u = 100 * e4 / 40u
let vcp_min_v = vmin
echo err_pct_1u = $&err_pct_1u
echo err_pct_1u4 = $&err_pct_1u4
echo err_pct_2u = $&err_pct_2u
echo err_pct_4u = $&err_pct_4u
echo vcp_min_v = $&vcp_min_v
quit 0
.endc
.end
