* Wire loads are the kit's MIM capacitors to VSS: 3x3 um (about 20 fF) for a 100 um
* route between blocks, 2x2 um (about 10 fF) for a short local net. The drawn blocks'
* layouts stop at their ports, so these stay on the routes between them.

* The X loop is opened between the mux's sense node XSM and the conveyor's input XS, the
* offset loop between VCO and VC, so that the stability bench can probe them.
.subckt pin_conveyor_analog PAD0 PAD1 PAD2 PAD3 Y VMID Z ENF0 ENF1 ENF2 ENF3 ENS0 ENS1
+ ENS2 ENS3 ENL ENA XSM XS VCO VC VDD VSS
* pad cells
xpad0 PAD0 F0 S0 VDD VSS pad_esd
xpad1 PAD1 F1 S1 VDD VSS pad_esd
xpad2 PAD2 F2 S2 VDD VSS pad_esd
xpad3 PAD3 F3 S3 VDD VSS pad_esd

* mux, parked at Y
xmux F0 F1 F2 F3 S0 S1 S2 S3 XF XSM ENF0 ENF1 ENF2 ENF3 ENS0 ENS1 ENS2 ENS3 ENL Y VDD VSS
+ mux4_tg

* sense feed-forward
* CFF carries the X loop above RS*CFF (about 180 ns), so that neither RF with the pad
* capacitance nor RS with XS's own capacitance is a pole inside it.
xcff XF XSM sky130_fd_pr__cap_mim_m3_1 w=45 l=45 mult=1

* X-loop zero
* RZ-CZ on VB put a zero under the X loop's crossing, which damps the X port against the
* pad capacitance where RF no longer does. VA gets the same network, because with VB's
* alone the input pair's drains differ and the X loop fails by Nyquist.
xrzb VB zb VSS sky130_fd_pr__res_high_po w=1.41 l=130
xczb zb VSS sky130_fd_pr__cap_mim_m3_1 w=55 l=55 mult=1
xrza VA za VSS sky130_fd_pr__res_high_po w=1.41 l=130
xcza za VSS sky130_fd_pr__cap_mim_m3_1 w=55 l=55 mult=1

* conveyor
xcc Y XS XF Z VA VB VC IBCC ENA VDD VSS ccii

* offset compensation
xoc VA VB VCO IBOC ENA VDD VSS ccii_oc

* bias
xbias IBCC IBOC ENA VDD VSS bias

* Z load
xzl Z VMID zload

* wire loads: pad cells to the mux, force and sense
xw_f0 F0 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_f1 F1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_f2 F2 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_f3 F3 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_s0 S0 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_s1 S1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_s2 S2 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_s3 S3 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1

* mux to the conveyor, XF and XS
xw_xs XSM VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_xf XF VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1

* Z
xw_z Z VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1

* Y
xw_y Y VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1

* conveyor to ccii_oc
xw_va VA VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1
xw_vb VB VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1
xw_vc VC VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1

* bias lines
xw_ibcc IBCC VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1
xw_iboc IBOC VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1
.ends pin_conveyor_analog

.subckt pin_conveyor PAD0 PAD1 PAD2 PAD3 Y VMID Z CLK PD SEL0 SEL1 READY VDD VSS
* analog part, X and VC loops closed
xan PAD0 PAD1 PAD2 PAD3 Y VMID Z ENF0 ENF1 ENF2 ENF3 ENS0 ENS1 ENS2 ENS3 ENL ENA XS XS VC
+ VC VDD VSS pin_conveyor_analog

* wake-up sequencer
* PD must be held high until VDD has reached 1.62 V, because the sequencer has no
* power-on reset of its own.
xseq CLK PD SEL0 SEL1 ENF0 ENF1 ENF2 ENF3 ENS0 ENS1 ENS2 ENS3 ENL ENA READY VDD VSS seq

* wire loads: sequencer outputs, about 150 um each
xw_enf0 ENF0 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_enf1 ENF1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_enf2 ENF2 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_enf3 ENF3 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_ens0 ENS0 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_ens1 ENS1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_ens2 ENS2 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_ens3 ENS3 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_enl ENL VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_ena ENA VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
.ends pin_conveyor
