bins -- threshold mismatch of unit device pairs across the nfet_01v8 length bins
* Each pair is two separate diode-connected instances fed the same current, so the
* difference of their gate voltages is their threshold mismatch. Run with 30 samples:
*   signoff sim benches/blocks/blocks.toml bins --corner tt --schematic --samples 30 --out build/bins
* and read sigma of each figure. The current sources are the measurement itself (a
* device characterisation), not part of the macro.

* nfet_01v8, w = 8, at 5 uA: lengths on both sides of the 4 um bin edge, and 8 um
in399a 0 g399a 5u
xn399a g399a g399a 0 0 sky130_fd_pr__nfet_01v8 w=8 l=3.99 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
in399b 0 g399b 5u
xn399b g399b g399b 0 0 sky130_fd_pr__nfet_01v8 w=8 l=3.99 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
in4a 0 g4a 5u
xn4a g4a g4a 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
in4b 0 g4b 5u
xn4b g4b g4b 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
in8a 0 g8a 5u
xn8a g8a g8a 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
in8b 0 g8b 5u
xn8b g8b g8b 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* nfet_01v8, w = 28, l = 7 (the lower source's unit ML), at 5 uA
in7a 0 g7a 5u
xn7a g7a g7a 0 0 sky130_fd_pr__nfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
in7b 0 g7b 5u
xn7b g7b g7b 0 0 sky130_fd_pr__nfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1

* pfet_01v8, w = 38, l = 9.5 (the upper source's unit MU), at 5 uA
ipa gpa 0 5u
xpa gpa gpa vdd vdd sky130_fd_pr__pfet_01v8 w=38 l=9.5 ad=11.02 as=11.02 pd=76.58 ps=76.58 nf=1
ipb gpb 0 5u
xpb gpb gpb vdd vdd sky130_fd_pr__pfet_01v8 w=38 l=9.5 ad=11.02 as=11.02 pd=76.58 ps=76.58 nf=1

vdd vdd 0 {vdd}

.control
set num_threads=1
op
let dvt_n399_mv = 1e3 * (v(g399a) - v(g399b))
let dvt_n4_mv = 1e3 * (v(g4a) - v(g4b))
let dvt_n8_mv = 1e3 * (v(g8a) - v(g8b))
let dvt_n7_mv = 1e3 * (v(g7a) - v(g7b))
let dvt_p_mv = 1e3 * (v(gpb) - v(gpa))
echo dvt_n399_mv = $&dvt_n399_mv
echo dvt_n4_mv = $&dvt_n4_mv
echo dvt_n8_mv = $&dvt_n8_mv
echo dvt_n7_mv = $&dvt_n7_mv
echo dvt_p_mv = $&dvt_p_mv
quit 0
.endc
.end
