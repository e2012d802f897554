main -- pin_conveyor, the whole macro with its sequencer as kit cells: power-up, READY, steps, SEL change

* Gear, and reltol 1e-4: at the default 1e-3 Gear's steps of ~0.4 ns across a CLK edge
* flip the kit flops' master latches, and the sequencer's counter counts on both edges.
.option method=gear reltol=1e-4 klu
.include $ROOT/spice/pin_conveyor.spice

* rpath is the source-to-Y resistance that the pad levels are set for: the fixture's
* 10 kOhm when the pad itself is held at Y.
.param rpath = 10k
.param tr = 0.5u
.param tp = 0.62u
.param tsel = 10.02u

* supply, and the chip's Y, VMID and CLK that rise with it
vdd VDD 0 PWL(0 0 {tr} {vdd})
vss VSS 0 0
vy ysrc 0 PWL(0 0 {tr} 0.9)
ry ysrc Y 1k
vm msrc 0 PWL(0 0 {tr} {vdd/2})
rm msrc mid1 100
vmp mid1 VMID 0
vzp Z zc 0
czadc zc 0 1p

* logic inputs through 100 Ohm, 2 ns edges
* CLK rises at 50 ns + k*100 ns; PD and SEL0 move mid-way through a low phase.
vclk1 clk1 0 PULSE(0 1 50n 2n 2n 48n 100n)
bclk clks 0 V = v(clk1) * v(VDD)
rclk clks CLK 100
vpd pds 0 PWL(0 0 {tr} {vdd} {tp} {vdd} {tp+2n} 0)
rpd pds PD 100
vsel0 sel0s 0 PWL(0 0 {tsel} 0 {tsel+2n} {vdd})
rsel0 sel0s SEL0 100
vsel1 sel1s 0 0
rsel1 sel1s SEL1 100
cready READY 0 10f

* pads: a source through 10 kOhm, 2 pF on the pad, I(PAD) read at the pin
* pad 0: held at -20 uA through wake-up, then -10, 0, +10, +20 uA for 1 us each
vs0 s0 0 PWL(0 0 {tr} {0.9-20u*rpath}
+ 6u {0.9-20u*rpath} 6.01u {0.9-10u*rpath} 7u {0.9-10u*rpath} 7.01u 0.9
+ 8u 0.9 8.01u {0.9+10u*rpath} 9u {0.9+10u*rpath} 9.01u {0.9+20u*rpath})
rs0 s0 n0 10k
cp0 n0 0 2p
vp0 n0 PAD0 0
* pad 1: its own current, -15 uA once selected
vs1 s1 0 PWL(0 0 {tr} {0.9-15u*rpath})
rs1 s1 n1 10k
cp1 n1 0 2p
vp1 n1 PAD1 0
* off pads
rs2 0 PAD2 10k
cp2 PAD2 0 2p
rs3 0 PAD3 10k
cp3 PAD3 0 2p

xdut PAD0 PAD1 PAD2 PAD3 Y VMID Z CLK PD SEL0 SEL1 READY VDD VSS pin_conveyor

.save v(ready) v(sel0s) v(VDD) i(vp0) i(vp1) i(vmp) i(vzp)
+ v(xdut.vc) v(xdut.ena) v(xdut.enf0) v(xdut.enf1) v(z) v(pad0) v(pad1) v(y)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run
tran 1n 13.5u 0 5n
let half = 0.5 * vecmax(v(vdd))
let m_tready0 = -1
let m_tsel = -1
let m_tready1 = -1
meas tran m_tready0 when v(ready)=$&half rise=1
meas tran m_tsel when v(sel0s)=$&half rise=1
meas tran m_tready1 when v(ready)=$&half rise=1 td=$&m_tsel
if m_tready0 = -1 | m_tsel = -1 | m_tready1 = -1
  echo main: FAIL: READY did not rise after PD's fall, or not again after the SEL change
  quit 1
end
if m_tready1 < m_tsel
  echo main: FAIL: READY rose again before the SEL change
  quit 1
end

* the selected pad's current and switch enable, by SEL0
let s = v(sel0s) / (2 * half)
let ipad = i(vp0) * (1 - s) + i(vp1) * s
let enf = v(xdut.enf0) * (1 - s) + v(xdut.enf1) * s
let iz = i(vmp) - i(vzp)
let ready = v(ready)
wrdata main.dat iz ipad ready enf

* inner nodes for a failing corner's diagnosis (run folder only)
let vc = v(xdut.vc)
let ena = v(xdut.ena)
let vz = v(z)
let vpad0 = v(pad0)
let vpad1 = v(pad1)
wrdata main_nodes.dat vc ena vz vpad0 vpad1
rusage time
quit 0
.endc
.end
