.subckt ccii Y XS XF Z VA VB VC IBCC ENA VDD VSS

* enable and pull-offs
XMEP enab ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMEN enab ENA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMOFN IBCC enab VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMOFP pg ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMOFQ QL enab VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* NMOS reference and mirrors, unit 8/4
XMN0 IBCC IBCC VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMT tail IBCC VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
XMBN GP IBCC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMNP pg IBCC VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMNC VBB IBCC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMSK GN IBCC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* PMOS reference and mirrors
XMP0A pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=38 l=9.5 ad=11.02 as=11.02 pd=76.58 ps=76.58 nf=1
XMP0B pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=38 l=9.5 ad=11.02 as=11.02 pd=76.58 ps=76.58 nf=1
XMBP D7 pg VDD VDD sky130_fd_pr__pfet_01v8 w=28.5 l=9.5 ad=8.265 as=8.265 pd=57.58 ps=57.58 nf=1

* wake-up boost: ENA's edge sets bst, MBS pulls pg down until QL rises
* CK large against the wiring on bst, which would otherwise hold it under MBS threshold
XCK ENA bst sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mult=1
XMBD bst enab VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMBQ bst QL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMBS pg bst bsw VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMNPB bsw IBCC VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1

* regulated upper cascodes: P and PR held at VDD - I*RCP
XRCP VDD SCP VSS sky130_fd_pr__res_high_po w=0.35 l=123
XMBB1 VBB VBB SCP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMBB2 VBB VBB SCP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMBB3 VBB VBB SCP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMBB4 VBB VBB SCP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMBB5 VBB VBB SCP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMBB6 VBB VBB SCP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMBB7 VBB VBB SCP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMBB8 VBB VBB SCP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMB NB VBB P VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMNB1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMNB2 VCP NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMPU VCP pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMBR NBR VBB PR VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMNBR1 NBR NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMNBR2 VCPR NBR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMPUR VCPR pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* MQ, MFL: pull VCP up to about VCPR while P is far below SCP (after the pad is pulled to
* VDD); MQ is off at the operating point, where P is about SCP
XMQ MQD P SCP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMFL MQD VCPR VCP VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XCCP VCP VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 mult=1
XMOFC VCP ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMOFCR VCPR ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* lower cascode bias: VCN = I*RCN + Vgs(MZN unit)
XMPC VCN pg VDD VDD sky130_fd_pr__pfet_01v8 w=19 l=9.5 ad=5.51 as=5.51 pd=38.58 ps=38.58 nf=1
XMCNB1 VCN VCN SCN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XRCN SCN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=112

* FCS upper source MU
XMU1 P pg VDD VDD sky130_fd_pr__pfet_01v8 w=38 l=9.5 ad=11.02 as=11.02 pd=76.58 ps=76.58 nf=1
XMU2 P pg VDD VDD sky130_fd_pr__pfet_01v8 w=38 l=9.5 ad=11.02 as=11.02 pd=76.58 ps=76.58 nf=1
XMU3 P pg VDD VDD sky130_fd_pr__pfet_01v8 w=38 l=9.5 ad=11.02 as=11.02 pd=76.58 ps=76.58 nf=1
XMU4 P pg VDD VDD sky130_fd_pr__pfet_01v8 w=38 l=9.5 ad=11.02 as=11.02 pd=76.58 ps=76.58 nf=1
XMU5 P pg VDD VDD sky130_fd_pr__pfet_01v8 w=38 l=9.5 ad=11.02 as=11.02 pd=76.58 ps=76.58 nf=1
XMU6 P pg VDD VDD sky130_fd_pr__pfet_01v8 w=38 l=9.5 ad=11.02 as=11.02 pd=76.58 ps=76.58 nf=1
XMU7 P pg VDD VDD sky130_fd_pr__pfet_01v8 w=38 l=9.5 ad=11.02 as=11.02 pd=76.58 ps=76.58 nf=1
XMU8 P pg VDD VDD sky130_fd_pr__pfet_01v8 w=38 l=9.5 ad=11.02 as=11.02 pd=76.58 ps=76.58 nf=1
XMU9 P pg VDD VDD sky130_fd_pr__pfet_01v8 w=38 l=9.5 ad=11.02 as=11.02 pd=76.58 ps=76.58 nf=1
XMU10 P pg VDD VDD sky130_fd_pr__pfet_01v8 w=38 l=9.5 ad=11.02 as=11.02 pd=76.58 ps=76.58 nf=1
XMU11 P pg VDD VDD sky130_fd_pr__pfet_01v8 w=38 l=9.5 ad=11.02 as=11.02 pd=76.58 ps=76.58 nf=1
XMU12 P pg VDD VDD sky130_fd_pr__pfet_01v8 w=38 l=9.5 ad=11.02 as=11.02 pd=76.58 ps=76.58 nf=1

* replica of the Z branch, 1:1: sets QL, the lower source's gate
XMUR1 PR pg VDD VDD sky130_fd_pr__pfet_01v8 w=38 l=9.5 ad=11.02 as=11.02 pd=76.58 ps=76.58 nf=1
XMUR2 PR pg VDD VDD sky130_fd_pr__pfet_01v8 w=38 l=9.5 ad=11.02 as=11.02 pd=76.58 ps=76.58 nf=1
XMUR3 PR pg VDD VDD sky130_fd_pr__pfet_01v8 w=38 l=9.5 ad=11.02 as=11.02 pd=76.58 ps=76.58 nf=1
XMUR4 PR pg VDD VDD sky130_fd_pr__pfet_01v8 w=38 l=9.5 ad=11.02 as=11.02 pd=76.58 ps=76.58 nf=1
XMUR5 PR pg VDD VDD sky130_fd_pr__pfet_01v8 w=38 l=9.5 ad=11.02 as=11.02 pd=76.58 ps=76.58 nf=1
XMUR6 PR pg VDD VDD sky130_fd_pr__pfet_01v8 w=38 l=9.5 ad=11.02 as=11.02 pd=76.58 ps=76.58 nf=1
XMUR7 PR pg VDD VDD sky130_fd_pr__pfet_01v8 w=38 l=9.5 ad=11.02 as=11.02 pd=76.58 ps=76.58 nf=1
XMUR8 PR pg VDD VDD sky130_fd_pr__pfet_01v8 w=38 l=9.5 ad=11.02 as=11.02 pd=76.58 ps=76.58 nf=1
XMUR9 PR pg VDD VDD sky130_fd_pr__pfet_01v8 w=38 l=9.5 ad=11.02 as=11.02 pd=76.58 ps=76.58 nf=1
XMUR10 PR pg VDD VDD sky130_fd_pr__pfet_01v8 w=38 l=9.5 ad=11.02 as=11.02 pd=76.58 ps=76.58 nf=1
XMUR11 PR pg VDD VDD sky130_fd_pr__pfet_01v8 w=38 l=9.5 ad=11.02 as=11.02 pd=76.58 ps=76.58 nf=1
XMUR12 PR pg VDD VDD sky130_fd_pr__pfet_01v8 w=38 l=9.5 ad=11.02 as=11.02 pd=76.58 ps=76.58 nf=1
XMZPR1 QL VCPR PR VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMZPR2 QL VCPR PR VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMZPR3 QL VCPR PR VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMZPR4 QL VCPR PR VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMZPR5 QL VCPR PR VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMZPR6 QL VCPR PR VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMZPR7 QL VCPR PR VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMZPR8 QL VCPR PR VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMZNR1 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR2 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR3 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR4 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR5 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR6 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR7 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR8 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR9 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR10 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR11 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR12 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR13 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR14 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR15 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR16 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR17 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR18 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR19 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR20 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR21 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR22 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR23 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR24 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR25 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR26 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR27 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR28 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR29 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR30 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR31 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZNR32 QL VCN NR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMLR1 NR QL SR1 VSS sky130_fd_pr__nfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
XMLR2 NR QL SR2 VSS sky130_fd_pr__nfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
XMLR3 NR QL SR3 VSS sky130_fd_pr__nfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
XMLR4 NR QL SR4 VSS sky130_fd_pr__nfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
XMLR5 NR QL SR5 VSS sky130_fd_pr__nfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
XMLR6 NR QL SR6 VSS sky130_fd_pr__nfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
XMLR7 NR QL SR7 VSS sky130_fd_pr__nfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
XMLR8 NR QL SR8 VSS sky130_fd_pr__nfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
XMLR9 NR QL SR9 VSS sky130_fd_pr__nfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
XMLR10 NR QL SR10 VSS sky130_fd_pr__nfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
XMLR11 NR QL SR11 VSS sky130_fd_pr__nfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
XMLR12 NR QL SR12 VSS sky130_fd_pr__nfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
XRLR1 SR1 VSS VSS sky130_fd_pr__res_high_po w=2 l=96
XRLR2 SR2 VSS VSS sky130_fd_pr__res_high_po w=2 l=96
XRLR3 SR3 VSS VSS sky130_fd_pr__res_high_po w=2 l=96
XRLR4 SR4 VSS VSS sky130_fd_pr__res_high_po w=2 l=96
XRLR5 SR5 VSS VSS sky130_fd_pr__res_high_po w=2 l=96
XRLR6 SR6 VSS VSS sky130_fd_pr__res_high_po w=2 l=96
XRLR7 SR7 VSS VSS sky130_fd_pr__res_high_po w=2 l=96
XRLR8 SR8 VSS VSS sky130_fd_pr__res_high_po w=2 l=96
XRLR9 SR9 VSS VSS sky130_fd_pr__res_high_po w=2 l=96
XRLR10 SR10 VSS VSS sky130_fd_pr__res_high_po w=2 l=96
XRLR11 SR11 VSS VSS sky130_fd_pr__res_high_po w=2 l=96
XRLR12 SR12 VSS VSS sky130_fd_pr__res_high_po w=2 l=96

* FCS lower source ML, degenerated
XML1 N QL SL1 VSS sky130_fd_pr__nfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
XML2 N QL SL2 VSS sky130_fd_pr__nfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
XML3 N QL SL3 VSS sky130_fd_pr__nfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
XML4 N QL SL4 VSS sky130_fd_pr__nfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
XML5 N QL SL5 VSS sky130_fd_pr__nfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
XML6 N QL SL6 VSS sky130_fd_pr__nfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
XML7 N QL SL7 VSS sky130_fd_pr__nfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
XML8 N QL SL8 VSS sky130_fd_pr__nfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
XML9 N QL SL9 VSS sky130_fd_pr__nfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
XML10 N QL SL10 VSS sky130_fd_pr__nfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
XML11 N QL SL11 VSS sky130_fd_pr__nfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
XML12 N QL SL12 VSS sky130_fd_pr__nfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
XRL1 SL1 VSS VSS sky130_fd_pr__res_high_po w=2 l=96
XRL2 SL2 VSS VSS sky130_fd_pr__res_high_po w=2 l=96
XRL3 SL3 VSS VSS sky130_fd_pr__res_high_po w=2 l=96
XRL4 SL4 VSS VSS sky130_fd_pr__res_high_po w=2 l=96
XRL5 SL5 VSS VSS sky130_fd_pr__res_high_po w=2 l=96
XRL6 SL6 VSS VSS sky130_fd_pr__res_high_po w=2 l=96
XRL7 SL7 VSS VSS sky130_fd_pr__res_high_po w=2 l=96
XRL8 SL8 VSS VSS sky130_fd_pr__res_high_po w=2 l=96
XRL9 SL9 VSS VSS sky130_fd_pr__res_high_po w=2 l=96
XRL10 SL10 VSS VSS sky130_fd_pr__res_high_po w=2 l=96
XRL11 SL11 VSS VSS sky130_fd_pr__res_high_po w=2 l=96
XRL12 SL12 VSS VSS sky130_fd_pr__res_high_po w=2 l=96

* input stage
XM1A VA Y tail VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=1.4 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1
XM1B VA Y tail VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=1.4 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1
XM2A VB XS tail VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=1.4 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1
XM2B VB XS tail VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=1.4 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1
XM3 VA VC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM4 VB VC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* class-AB output stage: diamond M7/M9, followers M6/M8
XM7 D7 GN VB VSS sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
XRD D7 GN VSS sky130_fd_pr__res_high_po w=0.35 l=245
* CRD bypasses RD, so that the wiring on D7 makes no pole with it
XCRD D7 GN sky130_fd_pr__cap_mim_m3_1 w=15 l=15 mult=1
XM9 GP GP VB VB sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XM6 P GN XF VSS sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1
XM8 N GP XF XF sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 nf=1
* C1, C2 large against the follower gates and their drawn wiring, which divide them
XC1 GN VB sky130_fd_pr__cap_mim_m3_1 w=28 l=28 mult=1
XC2 GP VB sky130_fd_pr__cap_mim_m3_1 w=28 l=28 mult=1
XCB VB VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 mult=1
XRB VB Y VSS sky130_fd_pr__res_high_po w=0.35 l=1020

* replica diamond on VA
XM7R D7R GNR VA VSS sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
XRDR D7R GNR VSS sky130_fd_pr__res_high_po w=0.35 l=245
XCRDR D7R GNR sky130_fd_pr__cap_mim_m3_1 w=15 l=15 mult=1
XMSKR GNR IBCC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM9R GPR GPR VA VA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMBPR D7R pg VDD VDD sky130_fd_pr__pfet_01v8 w=28.5 l=9.5 ad=8.265 as=8.265 pd=57.58 ps=57.58 nf=1
XMBNR GPR IBCC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* Z-branch cascodes
XMZP1 Z VCP P VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMZP2 Z VCP P VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMZP3 Z VCP P VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMZP4 Z VCP P VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMZP5 Z VCP P VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMZP6 Z VCP P VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMZP7 Z VCP P VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMZP8 Z VCP P VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMZP9 Z VCP P VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMZP10 Z VCP P VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMZP11 Z VCP P VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMZP12 Z VCP P VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMZP13 Z VCP P VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMZP14 Z VCP P VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMZP15 Z VCP P VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMZP16 Z VCP P VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMZN1 Z VCN N VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZN2 Z VCN N VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZN3 Z VCN N VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZN4 Z VCN N VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZN5 Z VCN N VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZN6 Z VCN N VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZN7 Z VCN N VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZN8 Z VCN N VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZN9 Z VCN N VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZN10 Z VCN N VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZN11 Z VCN N VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZN12 Z VCN N VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZN13 Z VCN N VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZN14 Z VCN N VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZN15 Z VCN N VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMZN16 Z VCN N VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
.ends ccii
