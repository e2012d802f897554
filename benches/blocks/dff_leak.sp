dff_leak -- supply current of one sky130_fd_sc_hd__dfrtp_1 held in reset, clock and D low

vdd VDD 0 {vdd}
vss VSS 0 0
vclk clks 0 0
rclk clks CLK 100
vd ds 0 0
rd ds D 100
vrst rsts 0 PWL(0 0 10n 0 12n {vdd} 40n {vdd} 42n 0)
rrst rsts RESET_B 100
xff CLK D RESET_B VSS VSS VDD VDD Q sky130_fd_sc_hd__dfrtp_1
cq Q 0 2f

.control
set num_threads=1
.option method=gear
tran 0.5n 400n

* mean over the last 200 ns, reset held since 42 ns
let idd = -i(vdd)
let ileak = -1e30
let vq = 1e30
meas tran ileak avg idd from=200n to=400n
meas tran vq avg v(q) from=200n to=400n
if ileak < -1e29 or vq > 1e29
  echo dff_leak: FAIL: a measure failed
  quit 1
end
if vq > 0.1
  echo dff_leak: FAIL: Q is not held low by the reset
  quit 1
end
let ileak_na = ileak*1e9
let pleak_nw = ileak*v(vdd)[0]*1e9
print ileak_na pleak_nw
quit 0
.endc
.end
