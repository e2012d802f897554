* rs_int=0 on every diode, as the kit's own esd wrappers do: with the kit's series
* resistance (600e-12/area Ohm) ngspice resolves a diode's current at 0.9 V only to
* ~15 uA steps.
.subckt pad_esd PAD FORCE SENSE VDD VSS
.param w_force = 4
.param l_force = 16
.param w_sense = 1.41
.param l_sense = 63.92

* pad wiring, pin to diodes and both taps
xw_pad PAD VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=1

* primary diodes, two 40x2 um stripes each
XDP1 PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=80 perim=84 rs_int=0
XDP2 PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=80 perim=84 rs_int=0
XDN1 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=80 perim=84 rs_int=0
XDN2 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=80 perim=84 rs_int=0

* force tap: RF, 200 Ohm at tt, and its secondary clamp, 10x2 um
XRF PAD FORCE sky130_fd_pr__res_generic_po w={w_force} l={l_force}
XDPF FORCE VDD sky130_fd_pr__diode_pd2nw_05v5 area=20 perim=24 rs_int=0
XDNF VSS FORCE sky130_fd_pr__diode_pw2nd_05v5 area=20 perim=24 rs_int=0

* sense tap: RS, three units of the Z load's resistor (45 kOhm), and a 1x1 um clamp
XRS1 PAD rs1 VSS sky130_fd_pr__res_high_po w={w_sense} l={l_sense}
XRS2 rs1 rs2 VSS sky130_fd_pr__res_high_po w={w_sense} l={l_sense}
XRS3 rs2 SENSE VSS sky130_fd_pr__res_high_po w={w_sense} l={l_sense}
XDPS SENSE VDD sky130_fd_pr__diode_pd2nw_05v5 area=1 perim=4 rs_int=0
XDNS VSS SENSE sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4 rs_int=0
.ends pad_esd
