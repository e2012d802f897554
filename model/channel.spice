* pin_conveyor_model

* pin_conveyor_analog with its core (ccii, ccii_oc, bias and the X-loop zero) replaced by
* the fitted model, whose card ccii_fit the bench writes; the pads, the mux, CFF and the Z
* load stay transistors and the kit's parts, with the same wire loads on the nets between
* them. The model's one X terminal holds the force node XF, so the sense path carries no
* loop here: the pad sits at RF + Ron times I(PAD) from Y, which moves the pad's voltage
* but not the current gain.
.subckt pin_conveyor_model PAD0 PAD1 PAD2 PAD3 Y VMID Z ENF0 ENF1 ENF2 ENF3 ENS0 ENS1
+ ENS2 ENS3 ENL X VDD VSS
* pad cells
xpad0 PAD0 F0 S0 VDD VSS pad_esd
xpad1 PAD1 F1 S1 VDD VSS pad_esd
xpad2 PAD2 F2 S2 VDD VSS pad_esd
xpad3 PAD3 F3 S3 VDD VSS pad_esd

* mux, parked at Y
xmux F0 F1 F2 F3 S0 S1 S2 S3 X XSM ENF0 ENF1 ENF2 ENF3 ENS0 ENS1 ENS2 ENS3 ENL Y VDD VSS
+ mux4_tg

* sense feed-forward
xcff X XSM sky130_fd_pr__cap_mim_m3_1 w=45 l=45 mult=1

* conveyor core
ncc Y X Z VSS ccii_fit

* Z load
xzl Z VMID zload

* wire loads
xw_f0 F0 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_f1 F1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_f2 F2 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_f3 F3 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_s0 S0 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_s1 S1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_s2 S2 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_s3 S3 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_xs XSM VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_xf X VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_z Z VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xw_y Y VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
.ends pin_conveyor_model
