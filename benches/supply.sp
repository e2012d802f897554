supply -- supply current of pin_conveyor, power-down and ready, the whole macro with its sequencer
* Currents are averaged over the transient, never taken from .op, because a failed
* operating point leaves the latches metastable.
* A macro with a dead bias draws little current and would pass the active row, so pad 0
* steps to about +20 uA after the active window and the channel must convey.
.param tpd = 3u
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
* pad 0, the selected one, at zero input until the conveyance check at 9.6 us
vs0 s0 0 PWL(0 0.9 9.6u 0.9 9.602u 1.13)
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
tran 1n 11.5u 0 5n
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
if t_on2 > 9.6u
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
meas tran m_ip avg i(vp0) from=11u to=11.5u
let izz = i(vmp) - i(vzp)
meas tran m_iz avg izz from=11u to=11.5u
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
