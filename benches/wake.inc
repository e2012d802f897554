* iset is held from t = 0. rpath is the source-to-Y resistance that the source is set
* for: the fixture's 10 kOhm when the pad itself is held at Y.
* The clock is run at both ends of its +-10% tolerance about 10 MHz: first the slow end,
* where Z is valid latest, then the fast end, where READY comes earliest after Z.
.param iset = 20u
.param rpath = 10k
.param tclk = 110n
.param tclk_fast = 90n
.param tpd = 1u
.csparam tfast = {tclk_fast}
* Gear, and reltol 1e-4: at the default 1e-3 Gear's steps of ~0.4 ns across a CLK edge
* flip the kit flops' master latches, and the sequencer's counter counts on both edges.
.option method=gear reltol=1e-4 klu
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

* pad 0, the selected one, I(PAD) read at the pin
vs0 s0 0 {0.9 + iset*rpath}
rs0 s0 n0 10k
cp0 n0 0 2p
vp0 n0 PAD0 0
* off pads at 0 V
vs1 s1 0 0
rs1 s1 PAD1 10k
cp1 PAD1 0 2p
vs2 s2 0 0
rs2 s2 PAD2 10k
cp2 PAD2 0 2p
vs3 s3 0 0
rs3 s3 PAD3 10k
cp3 PAD3 0 2p

* logic inputs through 100 Ohm, 2 ns edges: PD high until tpd, SEL = 0
* CLK rises at 25 ns + k*tclk: at either end of the tolerance PD falls (at 1 us) in a low
* phase, 15 ns before the next rising edge, never on one (no race at the clock gate)
vclk clks 0 PULSE(0 {vdd} 25n 2n 2n {tclk/2 - 2n} {tclk})
rclk clks CLK 100
vpd pds 0 PWL(0 {vdd} {tpd} {vdd} {tpd + 2n} 0)
rpd pds PD 100
vsel0 sel0s 0 0
rsel0 sel0s SEL0 100
vsel1 sel1s 0 0
rsel1 sel1s SEL1 100
cready READY 0 5f

xdut PAD0 PAD1 PAD2 PAD3 Y VMID Z CLK PD SEL0 SEL1 READY VDD VSS pin_conveyor

.save i(vp0) i(vmp) i(vzp) v(READY) v(VDD)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* slow end: PD falls at 1 us, recorded to 9 us, so that the last fifth is a settled tail
tran 1n 9u 0 5n
let iz = i(vmp) - i(vzp)
let ipad = i(vp0)
let ready = v(ready)
wrdata wake.dat iz ipad ready

* fast end
alterparam tclk = $&tfast
reset
tran 1n 9u 0 5n
let iz = i(vmp) - i(vzp)
let ipad = i(vp0)
let ready = v(ready)
wrdata wake_fast.dat iz ipad ready
rusage time
quit 0
.endc
