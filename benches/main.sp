main -- pin_conveyor, the whole macro with its sequencer as kit cells: power-up, READY, overload, steps, SEL change
* Figures main.err_pct and main.t_ready_us (rows function_tt, function) are found by
* benches/measure/main.py from the table main.dat (time iz ipad ready) over the settled
* windows that signoff passes it (see the bench's post command).
*
* Fixture (architecture, "Bench fixture"): each pad driven by a voltage source through a
* 0 V probe and 10 kOhm, 2 pF on the pad; Y from 0.9 V through 1 kOhm; VMID from vdd/2
* through 100 Ohm and the probe vmp; Z into the ADC's 1 pF through the probe vzp; CLK
* (10 MHz), PD, SEL0, SEL1 with 2 ns edges through 100 Ohm; READY into 10 fF of chip
* logic. Y, VMID and CLK come from the chip, so they rise with VDD; the pads' sources do
* not (the sensor has its own supply). I(PAD) = i(vp0) (pad 0) or i(vp1) (pad 1) for the
* selected pad; I(Z) = i(vmp) - i(vzp).
*
* Timeline (us):
*   0-10      VDD ramps 0 -> {vdd}; PD tracks VDD (held high until VDD is full), CLK
*             runs with its high level tracking VDD, SEL = 0
*   11        PD falls; READY rises about 4.75 us later (2 + 26 + 20 clocks)
*   16-17     I(PAD0) = +40 uA (overload, after READY); 17-19: -40 uA
*   19-21     PAD0 pulled to VDD through 1 kOhm; 21-23: to VSS through 1 kOhm
*   23-33     I(PAD0) = -20, -10, 0, +10, +20 uA, 2 us each
*   33        SEL0 rises (pad 1 at -15 uA): READY falls at once, rises ~2.45 us later
*   36.6      end
* Windows: the last 0.8 us of each step less 0.1 us before the next edge (the first one
* from 24.4 us), and 35.8-36.5 on pad 1; they sit > 1 us after the last disturbance, the same at every corner (the
* sequence is counted in clocks, so READY does not move with the corner).
*
* Figures: the README's table of results (the CI run of signoff). At every corner the worst
* window is the +20 uA one (the channel's gain error), and the -20 uA window, 1.4 us after
* the pull to VSS, is the least settled (seen at ff, schematic, an earlier cut: V(X) 894.8 mV
* at 24.0 us, 899.7 mV at 24.5 us), so it starts at 24.4 us.

* Calibration: I(PAD) = (Vs - V0)/Rtot, Rtot = 10 kOhm + pad cell + mux + Rx, V0 = V(X)
* at zero current. A first, short transient runs the same timeline counted from PD's fall
* (tp) with a 1 us ramp and PD falling at 1.5 us (tr, tp), the levels of tp+5..tp+8 us at
* +-20 uA (ia, ib), the rail pulls moved out of the run (tsw) and the SEL change at
* tp+8 us (tsel), to 12.9 us. Rtot and V0 come from the two pad-0 levels, pad 1's Rtot
* from its one level with pad 0's V0 (both pads reach the same X node). alterparam +
* reset, then the full transient with those values and the 10 us ramp (signoff keeps the
* run's mismatch sample).

* Gear, and reltol 1e-4: at the default 1e-3 Gear's steps of ~0.4 ns across a CLK edge
* flip the kit flops' master latches, and the sequencer's counter counts on both edges
* (seen: the sequencer alone, tt, schematic; Gear at tmax 0.05 ns or reltol 1e-4 counts
* right). The trapezoidal rule rings on the bias's off-state nodes.
.option method=gear reltol=1e-4
.include $ROOT/spice/pin_conveyor.spice

* ---- calibration and timeline parameters (the calibration run's; the control block
* replaces them for the full run) ----
.param rtot = 11.3k      ; source to X, Ohm: 10 kOhm + pad cell ~1 kOhm + mux ~0.3 kOhm
.param v0 = 0.9          ; source voltage at zero pad current (V(X) ~ V(Y))
.param rtot1 = 11.3k     ; the same for pad 1
.param ia = 20u          ; pad-0 current tp+5..tp+6 us: +20 uA to calibrate, +40 uA overload
.param ib = -20u         ; pad-0 current tp+6..tp+8 us: -20 uA to calibrate, -40 uA overload
.param tr = 1u           ; end of the VDD ramp: 1 us while calibrating, 10 us
.param tp = 1.5u         ; PD falls: 1.5 us while calibrating, 11 us
.param tsw = 1           ; start of the rail pulls: beyond the end while calibrating, tp+8 us
.param tsel = 9.5u       ; SEL0 rises: tp+8 us while calibrating, tp+22 us = 33 us
.param i1 = -15u         ; pad 1's current, distinct from pad 0's last step

* ---- supply, and the chip's Y, VMID and CLK that rise with it ----
vdd VDD 0 PWL(0 0 {tr} {vdd})
vss VSS 0 0
vy ysrc 0 PWL(0 0 {tr} 0.9)
ry ysrc Y 1k
vm msrc 0 PWL(0 0 {tr} {vdd/2})
rm msrc mid1 100
vmp mid1 VMID 0
vzp Z zc 0
czadc zc 0 1p
* CLK: 10 MHz unit pulse scaled by the supply (bench source, outside the macro)
vclk1 clk1 0 PULSE(0 1 50n 2n 2n 48n 100n)
bclk clks 0 V = v(clk1) * v(VDD)
rclk clks CLK 100
* PD: with VDD to tr, held to tp, then low
vpd pds 0 PWL(0 0 {tr} {vdd} {tp} {vdd} {tp+2n} 0)
rpd pds PD 100
vsel0 sel0s 0 PWL(0 0 {tsel} 0 {tsel+2n} {vdd})
rsel0 sel0s SEL0 100
vsel1 sel1s 0 0
rsel1 sel1s SEL1 100
cready READY 0 10f

* ---- pad 0: the overloads and the steps ----
* times from PD's fall tp (11 us in the full run: 16, 17, 19, 23, 25, 27, 29, 31 us)
vs0 s0 0 PWL(0 {v0} {tp+5u} {v0} {tp+5.002u} {v0+ia*rtot} {tp+6u} {v0+ia*rtot}
+ {tp+6.002u} {v0+ib*rtot} {tp+8u} {v0+ib*rtot} {tp+8.002u} {v0} {tp+12u} {v0}
+ {tp+12.002u} {v0-20u*rtot} {tp+14u} {v0-20u*rtot} {tp+14.002u} {v0-10u*rtot}
+ {tp+16u} {v0-10u*rtot} {tp+16.002u} {v0} {tp+18u} {v0} {tp+18.002u} {v0+10u*rtot}
+ {tp+20u} {v0+10u*rtot} {tp+20.002u} {v0+20u*rtot})
vp0 s0 s0b 0
rs0 s0b PAD0 10k
cp0 PAD0 0 2p
* rail pulls on PAD0: switch + 1 kOhm to each rail, off resistance 1e12
.model swrail sw vt=0.5 vh=0.1 ron=1 roff=1e12
vcu cu 0 PWL(0 0 {tsw} 0 {tsw+2n} 1 {tsw+2u} 1 {tsw+2u+2n} 0)
vcd cd 0 PWL(0 0 {tsw+2u} 0 {tsw+2u+2n} 1 {tsw+4u} 1 {tsw+4u+2n} 0)
su PAD0 pu cu 0 swrail
rpu pu VDD 1k
sd PAD0 pd0 cd 0 swrail
rpd0 pd0 VSS 1k
* ---- pad 1: its own current, selected at tsel ----
vs1 s1 0 {v0+i1*rtot1}
vp1 s1 s1b 0
rs1 s1b PAD1 10k
cp1 PAD1 0 2p
* ---- off pads at 0 V ----
rs2 0 PAD2 10k
cp2 PAD2 0 2p
rs3 0 PAD3 10k
cp3 PAD3 0 2p

xdut PAD0 PAD1 PAD2 PAD3 Y VMID Z CLK PD SEL0 SEL1 READY VDD VSS pin_conveyor

.save v(ready) v(s0) v(s1) v(sel0s) v(VDD) i(vp0) i(vp1) i(vmp) i(vzp)
+ v(xdut.x) v(xdut.vc) v(xdut.ena) v(xdut.en0) v(xdut.en1) v(z) v(pad0) v(pad1) v(y)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---- 1: calibration: 1 us ramp, PD falls at 1.5 us, +-20 uA, SEL change at 9.5 us ----
tran 1n 12.9u 0 5n
let half = 0.5 * vecmax(v(vdd))
let c_ia = 1
let c_ib = 1
let c_va = -1
let c_vb = -1
let c_i1 = 1
let c_tr = -1
let c_tr1 = -1
meas tran c_tr when v(ready)=$&half rise=1
meas tran c_ia avg i(vp0) from=6.7u to=7.4u
meas tran c_va avg v(s0) from=6.7u to=7.4u
meas tran c_ib avg i(vp0) from=8.7u to=9.4u
meas tran c_vb avg v(s0) from=8.7u to=9.4u
meas tran c_tr1 when v(ready)=$&half rise=1 td=9.5u
meas tran c_i1 avg i(vp1) from=12.2u to=12.8u
if c_ia = 1 | c_ib = 1 | c_va = -1 | c_vb = -1 | c_i1 = 1 | c_tr = -1 | c_tr1 = -1
  echo main: FAIL: a calibration measurement failed (READY or a pad level missing)
  quit 1
end
if c_tr > 6.7u | c_tr1 > 12.2u
  echo main: FAIL: READY rose too late for the calibration windows
  quit 1
end
let rt0 = (c_va - c_vb) / (c_ia - c_ib)
let v0c = c_va - c_ia * rt0
let rt1 = (v(s1)[0] - v0c) / c_i1
if (rt0 < 5e3) | (rt0 > 30e3) | (rt1 < 5e3) | (rt1 > 30e3)
  echo main: FAIL: a source-to-X resistance is not that of a conveying channel
  print rt0 rt1
  quit 1
end
alterparam rtot = $&rt0
alterparam v0 = $&v0c
alterparam rtot1 = $&rt1
alterparam ia = 40u
alterparam ib = -40u
alterparam tr = 10u
alterparam tp = 11u
alterparam tsw = 19u
alterparam tsel = 33u
reset

* ---- 2: the full run ----
tran 1n 36.6u 0 5n
let half = 0.5 * vecmax(v(vdd))
let m_tready0 = -1
let m_tsel = -1
let m_tready1 = -1
meas tran m_tready0 when v(ready)=$&half rise=1
meas tran m_tsel when v(sel0s)=$&half rise=1
meas tran m_tready1 when v(ready)=$&half rise=1 td=33u
if m_tready0 = -1 | m_tsel = -1 | m_tready1 = -1
  echo main: FAIL: READY did not rise after PD's fall, or not again after the SEL change
  quit 1
end
if m_tready0 > 16u
  echo main: FAIL: READY rose after the overload had begun (sequencer miscounted)
  quit 1
end
let s = v(sel0s) / (2 * half)
let ipad = i(vp0) * (1 - s) + i(vp1) * s
let iz = i(vmp) - i(vzp)
let ready = v(ready)
wrdata main.dat iz ipad ready
* inner nodes for a failing corner's diagnosis (run folder only)
let vx = v(xdut.x)
let vc = v(xdut.vc)
let ena = v(xdut.ena)
let en0 = v(xdut.en0)
let en1 = v(xdut.en1)
let vz = v(z)
let vpad0 = v(pad0)
wrdata main_nodes.dat vx vc ena en0 en1 vz vpad0
let t_sel_ready_us = (m_tready1 - m_tsel) * 1e6
let rtot0_kohm = tran1.rt0 / 1e3
let rtot1_kohm = tran1.rt1 / 1e3
let v0_mv = tran1.v0c * 1e3
print t_sel_ready_us rtot0_kohm rtot1_kohm v0_mv
quit 0
.endc
.end
