startup -- bias start-up of pin_conveyor: ENA raised after a slow supply ramp, and a power-down release
* The loads are the consumers' devices: on IBCC the conveyor's reference diode (W=8 L=4)
* with the current read in series, 320 um^2 of mirror gates at L = 4 and its pull-down,
* and on IBOC the offset amplifier's diode (W=2 L=2), about 10 um^2 of gate and its
* pull-down.
.param vdd = 1.8
* Gear, because the trapezoidal rule rings point to point (+-1 uA on ib) on the stiff
* off-state nodes once ENA is low
.option method=gear

* supply: 1 Ohm source resistance; the block's own current through Vdb
Vsup vsup 0 PWL(0 0 1u 0 11u {vdd})
Rsup vsup vdd 1
Vdb vdd vddb 0

* ENA and its inverse (what the consumers' local inverters make), 100 Ohm each, both
* swinging to VDD. ENA is low through the ramp: PD is held until VDD has reached 1.62 V
* (or its final value, if that is lower), and the sequencer raises ENA at the second CLK
* edge after PD falls, at the earliest 100 ns later. Then a power-down and its release.
.param tvdd = {1u + 10u*min(1.62/vdd, 0.999)}
Vctl ctl 0 PWL(0 0 {tvdd + 100n} 0 {tvdd + 102n} 1 20u 1 20.002u 0 25u 0 25.002u 1)
Bena enas 0 V = v(vdd) * v(ctl)
Rena enas ena 100
Benb enbs 0 V = v(vdd) * (1 - v(ctl))
Renb enbs enb 100

* device under test
xb IBCC IBOC ena vddb 0 bias

* IBCC load: the conveyor's reference and mirror gates
Vib IBCC ibd 0
* reference diode (ib flows into it)
XMN0 ibd IBCC 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
* mirror gates standing for the conveyor's: 40+16+8+8+4+4 = 80 um at L = 4 = 320 um^2
XG1 vdd IBCC 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
XG2 vdd IBCC 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
XG3 vdd IBCC 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XG4 vdd IBCC 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XG5 vdd IBCC 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XG6 vdd IBCC 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* the conveyor's pull-down, on while ENA is low
XPC IBCC enb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* IBOC load: the offset amplifier's reference and mirror gates
Vio IBOC iod 0
* reference diode
XMNB0 iod IBOC 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* mirror gates: 2x2 + 0.5x5 + 1.5x2 = 9.5 um^2
XH1 vdd IBOC 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XH2 vdd IBOC 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XH3 vdd IBOC 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
* the offset amplifier's pull-down, on while ENA is low
XPO IBOC enb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

.save v(vdd) v(ena) i(Vib) i(Vio) i(Vdb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 30u 0 20n
if length(time) < 1500
  echo ERROR: transient did not finish
  quit 1
end
* sentinels: a failed meas leaves these, and the checks below fail the run
let m_ibcc = -1
let m_iboc = -1
let m_idd = -1
let m_off = -1
meas tran m_ibcc avg i(Vib) from=28u to=30u
meas tran m_iboc avg i(Vio) from=28u to=30u
meas tran m_idd avg i(Vdb) from=28u to=30u
meas tran m_off avg i(Vdb) from=23u to=25u
let ib = i(Vib)
let ena = v(ena)
let vdd = v(vdd)
wrdata startup.dat ib ena vdd
let ibcc_ua = m_ibcc*1e6
let iboc_ua = m_iboc*1e6
let idd_bias_ua = (m_idd - m_ibcc - m_iboc)*1e6
let idd_off_na = m_off*1e9
print ibcc_ua iboc_ua idd_bias_ua idd_off_na
if m_ibcc = -1 | m_iboc = -1 | m_idd = -1 | m_off = -1
  echo ERROR: a measurement failed
  quit 1
end
if ibcc_ua < 5
  echo ERROR: running IBCC below 5 uA, half the tt design value
  quit 1
end
quit 0
.endc
.end
