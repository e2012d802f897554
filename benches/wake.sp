wake -- wake-up of pin_conveyor: PD release to a valid Z, the whole macro with its sequencer
* Figures wake.t_wake_us (row wakeup) and wake.t_ready_us come from benches/measure/wake.py
* on the table wake.dat (time iz ipad ready): the last time I(Z) leaves 0.5% of its final
* value, and the first READY rise, both less the PD release at tpd = 1 us.
*
* Fixture (architecture, "Bench fixture"), as in the transfer bench: pad 0 (selected,
* SEL = 0) driven by a voltage source through a 0 V probe and 10 kOhm, with the sensor's
* 2 pF on the pad; the off pads at 0 V through 10 kOhm and 2 pF; Y from 0.9 V through
* 1 kOhm; VMID from vdd/2 through 100 Ohm and the probe vmp; Z into the ADC's 1 pF
* through the probe vzp; CLK (10 MHz), PD, SEL0, SEL1 from 2 ns edges through 100 Ohm;
* READY into 5 fF (a logic input and its wire); VDD from {vdd}, steady.
* Currents are taken into the macro's pins: I(PAD) = i(vp0), I(Z) = i(vmp) - i(vzp).
*
* Sequence: PD high from t = 0 (everything off, the clock held out), CLK running; PD
* falls at tpd = 1 us. The pad source is held at the level that gives I(PAD) = +20 uA
* once the channel conveys; while the mux is open (power-down and the sequencer's bias
* count) the pad just charges its 2 pF to that level, and dumps it into X when EN0
* closes (rtl/seq.sv: ENA at the second clock edge after PD falls, EN0 N_BIAS = 26 clocks
* later, READY N_READY = 20 clocks after that).
*
* Setting the current: I(PAD) = (Vs - V(X)) / Rpath, with Rpath = 10 kOhm + pad cell +
* mux (V(X) is held at Y plus the conveyor's X-Y offset). A first, shorter transient
* with the nominal rpath and vx (PD released at 0.1 us; levels over 3.6-4.1 us, after
* READY, which is checked high there) measures Rpath = (Vs - V(X)) / I(PAD) and V(X) at
* the operating current; the source is then moved to vx + iset*rpath and the real
* transient run (signoff keeps the run's mismatch sample across alterparam and reset).
* V(X) moves with I(PAD) only through the conveyor's X resistance (ohms against 11 kOhm),
* so one step leaves I(PAD) well within the script's 2%.
* Figures: the README's table of results (the CI run of signoff).
.param iset = 20u
.param rpath = 11.3k
.param vx = 0.9
.param tpd = 1u
.option method=gear
* Step control. At the default chgtol (1e-14 C, above the kit cells' node charges of
* ~1 fF x 1.8 V) the clock edges are taken in 0.4 ns steps and the flops miss edges
* (sequencer alone, tt, schematic: ENA at the 8th edge, counter erratic); chgtol = 1e-16
* put the sequencer alone right, state for state against a 0.1 ns maximum step, but in
* the whole macro with a 5 ns maximum step READY still came ~9 clocks early (wake, tt).
* chgtol = 1e-16 with a 1 ns maximum step gives READY at the edge that the RTL counts (wake, tt).
.option chgtol=1e-16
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
* pad 0, the selected one: held at the +20 uA level from t = 0
vs0 s0 0 {vx + iset*rpath}
vp0 s0 s0b 0
rs0 s0b PAD0 10k
cp0 PAD0 0 2p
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
* logic inputs through 100 Ohm, 2 ns edges: CLK 10 MHz, PD high until tpd, SEL = 0
* CLK rises at 25 ns + k*100 ns: PD falls (at a whole us) mid-way through a low phase,
* 23 ns before the next rising edge, never on one (no race at the clock gate)
vclk clks 0 PULSE(0 {vdd} 25n 2n 2n 48n 100n)
rclk clks CLK 100
vpd pds 0 PWL(0 {vdd} {tpd} {vdd} {tpd + 2n} 0)
rpd pds PD 100
vsel0 sel0s 0 0
rsel0 sel0s SEL0 100
vsel1 sel1s 0 0
rsel1 sel1s SEL1 100
cready READY 0 5f

xdut PAD0 PAD1 PAD2 PAD3 Y VMID Z CLK PD SEL0 SEL1 READY VDD VSS pin_conveyor

.save i(vp0) i(vmp) i(vzp) v(READY) v(s0) v(xdut.x) v(VDD)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ---- calibration: PD released at 0.1 us, READY by ~4.9 us, levels over 5.2-5.7 us ----
alterparam tpd = 0.1u
reset
tran 1n 5.7u 0 1n
let c_ip = 0
let c_vx = -1
let c_vs = -1
let c_rdy = -10
let c_vdd = -1
meas tran c_ip avg i(vp0) from=5.2u to=5.7u
meas tran c_vx avg v(xdut.x) from=5.2u to=5.7u
meas tran c_vs avg v(s0) from=5.2u to=5.7u
meas tran c_rdy min v(ready) from=5.2u to=5.7u
meas tran c_vdd avg v(vdd) from=5.2u to=5.7u
if (c_ip < 5e-6) or (c_vx < 0) or (c_vs < 0) or (c_rdy = -10) or (c_vdd < 0)
  echo wake: FAIL: calibration: a measurement failed or I(PAD) is not flowing
  quit 1
end
if c_rdy < 0.5*c_vdd
  echo wake: FAIL: calibration: READY is not high over 5.2-5.7 us
  quit 1
end
let c_rpath = (c_vs - c_vx) / c_ip
if (c_rpath < 5e3) or (c_rpath > 30e3)
  echo wake: FAIL: source-to-X resistance $&c_rpath Ohm is not that of a conveying channel
  quit 1
end
alterparam rpath = $&c_rpath
alterparam vx = $&c_vx
alterparam tpd = 1u
reset
* ---- the wake-up: PD falls at 1 us, record to 9 us (Z valid 2.9-3.5 us after PD at the
* three corners, schematic: the last fifth, 7.2-9 us, is a settled tail of over 3 us) ----
tran 1n 9u 0 1n
let iz = i(vmp) - i(vzp)
let ipad = i(vp0)
let ready = v(ready)
wrdata wake.dat iz ipad ready
let rpath_ohm = tran1.c_rpath
let vx_v = tran1.c_vx
print rpath_ohm vx_v
quit 0
.endc
.end
