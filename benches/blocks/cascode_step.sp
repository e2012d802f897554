cascode_step -- settling of the regulated cascodes on pad current steps
* The offset bench's fixture, the source line set for zero input, then steps of about
* +20, -20 and 0 uA at 1, 3 and 5 us (0.232 V in series with the source, 10 ns edges).
* Figures: ring_mv, the largest peak-to-peak of P, N, VCP or VCN over the last 0.5 us
* before each next step (a loop that does not settle shows here), and p_step_mv,
* n_step_mv, the largest excursion of P and N from that settled level in the 0.5 us after
* each step. Internal nets of ccii are probed, so the bench needs the schematic:
*   signoff sim benches/blocks/blocks.toml cascode_step --corner ss --schematic
.param cpad = 2e-12
.param off_level = 0
.option method=gear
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
vs0 s0x 0 0.9
vstep s0 s0x pwl(0 0 1u 0 1.01u 0.232 3u 0.232 3.01u -0.232 5u -0.232 5.01u 0)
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
renl ENL 0 100

xdut PAD0 PAD1 PAD2 PAD3 Y VMID Z EN0 EN1 EN2 EN3 EN0 EN1 EN2 EN3 ENL ENA X X VC VC VDD VSS pin_conveyor_analog

.save v(s0) i(vp0) v(xdut.xcc.p) v(xdut.xcc.n) v(xdut.xcc.vcp) v(xdut.xcc.vcn)
.control
set num_threads=1
alter vs0 dc = 1.13
op
alter vs0 dc = 0.67
op
let rtot = (op1.v(s0) - op2.v(s0)) / (op1.i(vp0) - op2.i(vp0))
let v0 = op1.v(s0) - op1.i(vp0) * rtot
alter vs0 dc = $&v0
tran 2n 7u
let ring = 0
let pstep = 0
let nstep = 0
foreach t0 1u 3u 5u
  let a = $t0 + 1.5u
  let b = $t0 + 2u
  let e = $t0 + 0.5u
  foreach node v(xdut.xcc.p) v(xdut.xcc.n) v(xdut.xcc.vcp) v(xdut.xcc.vcn)
    meas tran pp pp $node from=$&a to=$&b
    if pp > ring
      let ring = pp
    end
  end
  meas tran pend avg v(xdut.xcc.p) from=$&a to=$&b
  meas tran pmax max v(xdut.xcc.p) from=$t0 to=$&e
  meas tran pmin min v(xdut.xcc.p) from=$t0 to=$&e
  let dev = max(abs(pmax - pend), abs(pmin - pend))
  if dev > pstep
    let pstep = dev
  end
  meas tran nend avg v(xdut.xcc.n) from=$&a to=$&b
  meas tran nmax max v(xdut.xcc.n) from=$t0 to=$&e
  meas tran nmin min v(xdut.xcc.n) from=$t0 to=$&e
  let dev = max(abs(nmax - nend), abs(nmin - nend))
  if dev > nstep
    let nstep = dev
  end
end
let ring_mv = 1e3 * ring
let p_step_mv = 1e3 * pstep
let n_step_mv = 1e3 * nstep
echo ring_mv = $&ring_mv
echo p_step_mv = $&p_step_mv
echo n_step_mv = $&n_step_mv
quit 0
.endc
.end
