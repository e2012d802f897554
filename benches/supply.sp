supply -- supply current of pin_conveyor, power-down and ready, the whole macro with its sequencer
* Figures (transient averages of the VDD source's current, never .op), printed here:
*   supply.idd_pd_ua  (row pd_current, ff 85 C)  mean VDD current over 1-3 us, PD high from
*                     t = 0 and CLK running (the first 1 us of start-up transient skipped;
*                     20 whole clock cycles)
*   supply.idd_on_ua  (row active_current, tt)   mean VDD current over the 1 us (10 whole
*                     clock cycles) that starts 0.2 us after READY rises; PD falls at 3 us
*                     and READY is due ~4.8 us later (rtl/seq.sv: N_BIAS = 26, N_READY = 20
*                     clocks of 100 ns); the active window must end by 9.2 us (READY up to 5 us after PD)
*   supply.t_ready_us READY's rise, from the PD release (a check on the sequence)
* The run fails if a measurement fails, READY does not rise in time for a whole window
* in the record, or READY is not high over the window, and it fails unless the channel
* conveys (a macro with a dead bias draws little current and would pass the active row):
* at 9.2 us, after the active window, pad 0's source steps to about +20 uA (1.13 V, no
* calibration), and over 10.6-11.1 us I(PAD) must exceed 10 uA and I(Z) lie within 10% of
* -I(PAD).
* The total only: the sequencer's and the analog blocks' shares are not separable
* without pins of their own.
* Figures: the README's table of results (the CI run of signoff).
*
* Fixture (architecture, "Bench fixture"): pad 0 selected (SEL = 0) at zero input, its
* source at V(Y) = 0.9 V through 10 kOhm with 2 pF on the pad; the off pads at 0 V through
* 10 kOhm and 2 pF; Y from 0.9 V through 1 kOhm; VMID from vdd/2 through 100 Ohm; Z into
* the ADC's 1 pF; CLK (10 MHz), PD, SEL0, SEL1 from 2 ns edges through 100 Ohm; READY
* into 5 fF; VDD from {vdd}. The logic inputs draw from their own sources, not VDD.
.param tpd = 3u
.option method=gear
* Step control. At the default chgtol (1e-14 C, above the kit cells' node charges of
* ~1 fF x 1.8 V) the clock edges are taken in 0.4 ns steps and the flops miss edges
* (sequencer alone, tt, schematic: ENA at the 8th edge, counter erratic); chgtol = 1e-16
* put the sequencer alone right, state for state against a 0.1 ns maximum step, but in
* the whole macro with a 5 ns maximum step READY still came ~9 clocks early (wake, tt).
* chgtol = 1e-16 with a 1 ns maximum step gives READY at the RTL's 34th edge (wake, tt).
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
* pad 0, the selected one, at zero input until the conveyance check at 9.2 us
vs0 s0 0 PWL(0 0.9 9.2u 0.9 9.202u 1.13)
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

.save i(vdd) v(READY) v(VDD) i(vp0) i(vmp) i(vzp)

.control
set num_threads=1
tran 1n 11.1u 0 1n
* sentinels: a failed meas leaves these, and the checks below fail the run
let m_pd = 1
let m_tr = -1
meas tran m_pd avg i(vdd) from=1u to=3u
meas tran m_tr when v(ready)=0.9 rise=1
if (m_pd = 1) or (m_tr = -1)
  echo supply: FAIL: a measurement failed (power-down current or READY's rise)
  quit 1
end
let t_on1 = m_tr + 0.2u
let t_on2 = t_on1 + 1u
if t_on2 > 9.2u
  echo supply: FAIL: READY rises too late for a whole active window in the record
  quit 1
end
let m_on = 1
let m_rdy = -1
let m_vdd = -1
meas tran m_on avg i(vdd) from=$&t_on1 to=$&t_on2
meas tran m_rdy min v(ready) from=$&t_on1 to=$&t_on2
meas tran m_vdd avg v(vdd) from=$&t_on1 to=$&t_on2
if (m_on = 1) or (m_rdy = -1) or (m_vdd = -1)
  echo supply: FAIL: a measurement failed (active current)
  quit 1
end
if m_rdy < 0.5*m_vdd
  echo supply: FAIL: READY is not high over the active window
  quit 1
end
* the channel conveys: +20 uA (nominal) at the pad, I(Z) within 10% of -I(PAD)
let m_ip = 0
let m_iz = 0
meas tran m_ip avg i(vp0) from=10.6u to=11.1u
let izz = i(vmp) - i(vzp)
meas tran m_iz avg izz from=10.6u to=11.1u
if m_ip < 10e-6
  echo supply: FAIL: the channel does not convey: I(PAD) $&m_ip A at the +20 uA check
  quit 1
end
if abs(m_iz + m_ip) > 0.1 * m_ip
  echo supply: FAIL: the channel does not convey: I(Z) $&m_iz A against I(PAD) $&m_ip A
  quit 1
end
* the source's current flows out of its + terminal into VDD: negative in ngspice
let idd_pd_ua = -m_pd*1e6
let idd_on_ua = -m_on*1e6
let t_ready_us = (m_tr - 3u)*1e6
print idd_pd_ua idd_on_ua t_ready_us
quit 0
.endc
.end
