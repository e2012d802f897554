* The junctions of the isolated p-wells (wa and VREF) to the deep n-well, of the deep
* n-well to the substrate and of B's n-well are left out. The kit's pw2dn and ps2dn diodes
* carry a fixed series resistance (900e-12/area Ohm), with which ngspice resolves their
* current only to microamp steps, and the kit has no n-well diode.

* force switch: FORCE onto XF, carries the pad current
.subckt mux4_force P X EN VREF VDD VSS

* enable inverter
XMIP enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMIN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* pad-side switch A
* An NMOS alone, because an LVT PMOS leaks microamps from an off pad at VDD (Vsg = 0,
* ff 85 C). Its isolated p-well wa is tied to n while on, so that 0.72 V of gate drive
* suffices at ss -40 C, and to VSS while off. L = 0.25 because at L = 0.15 the LVT
* device leaks 16x more.
XMA P EN n wa sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1
XMAT n EN wa wa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMAO wa enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* X-side switch B, wells at VREF
XMBN n EN X VREF sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
XMBP n enb X VREF sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

* shunt to VREF while off
XMSN n enb VREF VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMSP n EN VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
.ends mux4_force

* sense switch: SENSE onto XS, carries no current, so small and light on XS
.subckt mux4_sense P X EN VREF VDD VSS

* enable inverter
XMIP enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMIN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1

* pad-side switch A, in its isolated p-well wa as in the force switch
XMA P EN n wa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMAT n EN wa wa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMAO wa enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1

* X-side switch B, wells at VREF
XMBN n EN X VREF sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMBP n enb X VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* shunt to VREF while off
XMSN n enb VREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMSP n EN VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
.ends mux4_sense

.subckt mux4_tg F0 F1 F2 F3 S0 S1 S2 S3 XF XS ENF0 ENF1 ENF2 ENF3 ENS0 ENS1 ENS2 ENS3
+ ENL VREF VDD VSS
* force switches
XF0 F0 XF ENF0 VREF VDD VSS mux4_force
XF1 F1 XF ENF1 VREF VDD VSS mux4_force
XF2 F2 XF ENF2 VREF VDD VSS mux4_force
XF3 F3 XF ENF3 VREF VDD VSS mux4_force

* sense switches
XS0 S0 XS ENS0 VREF VDD VSS mux4_sense
XS1 S1 XS ENS1 VREF VDD VSS mux4_sense
XS2 S2 XS ENS2 VREF VDD VSS mux4_sense
XS3 S3 XS ENS3 VREF VDD VSS mux4_sense

* local switch L, XF onto XS while no pad pair is closed
* Standard-threshold devices, because L carries no current and its off leakage at the
* few tens of mV across it would flow out through RS of the selected pad.
XMLIP enlb ENL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMLIN enlb ENL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMLN XF ENL XS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMLP XF enlb XS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
.ends mux4_tg
