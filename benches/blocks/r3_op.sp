r3_op -- operating points of pin_conveyor's analog part for design review R3
* Design bench (design review R3, not a sign-off row): the transfer bench's fixture
* (architecture, "Bench fixture"), analog view of the macro with its own bias block, pad 0
* selected; the source is set for I(PAD) = -20, 0 and +20 uA from two points, and at each
* the deck prints the main node voltages and every MOSFET's id, vgs, vds and vdsat
* (`show`, which needs --schematic). Run at ss (-40 C, 1.62 V):
*   signoff sim benches/blocks/blocks.toml r3_op --corner ss --schematic
* and benches/measure/r3.py reduces the log to each device's least |Vds| - Vdsat.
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
* enables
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

.control
set num_threads=1
set width=400
alter vs0 dc = 1.13
op
alter vs0 dc = 0.67
op
let rtot = (op1.v(s0) - op2.v(s0)) / (op1.i(vp0) - op2.i(vp0))
let v0 = op1.v(s0) - op1.i(vp0) * rtot
let vm = v0 - 20e-6 * rtot
let vpp = v0 + 20e-6 * rtot
alter vs0 dc = $&vm
op
echo R3POINT ipad=-20u
print i(vp0) v(x) v(z) v(xdut.va) v(xdut.vb) v(vc) v(xdut.xcc.p) v(xdut.xcc.n) v(xdut.xcc.gn) v(xdut.xcc.gp) v(xdut.xcc.d7)
show m : id vgs vds vdsat
alter vs0 dc = $&op2.v0
op
echo R3POINT ipad=0
print i(vp0) v(x) v(z) v(xdut.va) v(xdut.vb) v(vc) v(xdut.xcc.p) v(xdut.xcc.n) v(xdut.xcc.gn) v(xdut.xcc.gp) v(xdut.xcc.d7)
show m : id vgs vds vdsat
alter vs0 dc = $&op2.vpp
op
echo R3POINT ipad=+20u
print i(vp0) v(x) v(z) v(xdut.va) v(xdut.vb) v(vc) v(xdut.xcc.p) v(xdut.xcc.n) v(xdut.xcc.gn) v(xdut.xcc.gp) v(xdut.xcc.d7)
show m : id vgs vds vdsat
quit 0
.endc
.end
