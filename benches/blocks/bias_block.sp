bias block bench: running IBCC and IBOC into their consumers, and IBCC with ENA low
.param vdd = 1.8
.option method=gear

* supply, ENA and the consumers' inverse of it
VDD vdd 0 PWL(0 0 1u {vdd})
Vdb vdd vddb 0
VEN ens 0 PWL(0 0 1u {vdd} 10u {vdd} 10.002u 0)
XREN ens ena sky130_fd_pr__res_generic_po w=2 l=4
VENB enbs 0 PWL(0 0 10u 0 10.002u {vdd})
XRENB enbs enb sky130_fd_pr__res_generic_po w=2 l=4
XWENA ena 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1

xdut IBCC IBOC ena vddb 0 bias

* IBCC into the conveyor's reference diode, the mirror gates it feeds and its pull-down
Vib IBCC ibl 0
XWIBCC ibl 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1
XMN0 ibl ibl 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XG1 vdd ibl 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
XG2 vdd ibl 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XG3 vdd ibl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XG4 vdd ibl 0 0 sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
XPC ibl enb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* IBOC into the offset amplifier's reference diode, its mirror gates and its pull-down
Vio IBOC iol 0
XWIBOC iol 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1
XMNB0 iol iol 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XH1 vdd iol 0 0 sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XH2 vdd iol 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XPO iol enb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

.save i(Vib) i(Vio) v(ena)

.control
set num_threads=1
tran 5n 16u 0 20n
let m_on = -1
let m_oo = -1
let m_off = -1
meas tran m_on avg i(Vib) from=8u to=10u
meas tran m_oo avg i(Vio) from=8u to=10u
meas tran m_off avg i(Vib) from=14u to=16u
if m_on = -1 | m_oo = -1 | m_off = -1
  echo ERROR: a measurement failed
  quit 1
end
let ibcc_ua = m_on*1e6
let iboc_ua = m_oo*1e6
let ibcc_off_na = m_off*1e9
print ibcc_ua iboc_ua ibcc_off_na
if ibcc_ua < 1
  echo ERROR: the bias did not start
  quit 1
end
* ENA low must stop the output, to within 1% of its running value
if abs(m_off) > 0.01*m_on
  echo ERROR: IBCC still flows with ENA low
  quit 1
end
quit 0
.endc
.end
