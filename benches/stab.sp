stab -- loop gain of pin_conveyor's X loop and offset-compensation loop (Tian's method)
* Tian's probe (M. Tian et al., "Striving for small-signal stability", IEEE Circuits and
* Devices, 2001) is placed between the mux's sense node XSM and the conveyor's XS, and
* between VCO and VC.
* Besides pad 0 from the fixture's source at -20, 0 and +20 uA (files 1 to 3), pad 1 is
* fed from a current source with no 10 kOhm (4 to 6), as an unconnected pad or a
* current-output sensor would be, and every pad's pair is open with L closed and ENA high
* (7), as at each wake-up and SEL change.
.param cpad = 2e-12
.param off_level = 0
.option reltol=1e-6 abstol=1e-13 vntol=1e-8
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
* pad 0, the selected one
vs0 s0 0 0.9
vp0 s0 s0b 0
rs0 s0b PAD0 10k
cp0 PAD0 0 {cpad}
* off pads
* pad 1: fed from a current source, no 10 kOhm (a current-output sensor), cpad on the pad
ip1 0 PAD1 dc 0
cp1 PAD1 0 {cpad}
vs2 s2 0 {off_level*vdd}
rs2 s2 PAD2 10k
cp2 PAD2 0 2p
vs3 s3 0 {off_level*vdd}
rs3 s3 PAD3 10k
cp3 PAD3 0 2p
* enables
venf0 enf0s 0 {vdd}
renf0 enf0s ENF0 100
vens0 ens0s 0 {vdd}
rens0 ens0s ENS0 100
venf1 enf1s 0 0
renf1 enf1s ENF1 100
vens1 ens1s 0 0
rens1 ens1s ENS1 100
venf2 enf2s 0 0
renf2 enf2s ENF2 100
vens2 ens2s 0 0
rens2 ens2s ENS2 100
venf3 enf3s 0 0
renf3 enf3s ENF3 100
vens3 ens3s 0 0
rens3 ens3s ENS3 100
venl enls 0 0
renl enls ENL 100
vena enas 0 {vdd}
rena enas ENA 100

* the loops are broken by Tian's probes: X loop between XSM (a) and XS (b), the offset
* compensation loop between ccii_oc's output VCO (a) and ccii's VC (b); both probes are
* 0 V in DC, so the operating point is the closed macro's
xdut PAD0 PAD1 PAD2 PAD3 Y VMID Z ENF0 ENF1 ENF2 ENF3 ENS0 ENS1 ENS2 ENS3 ENL ENA XSM XS
+ VCO VC VDD VSS pin_conveyor_analog
vprbx XSM XS dc 0 ac 0
iprbx 0 XS dc 0 ac 0
vprbo VCO VC dc 0 ac 0
iprbo 0 VC dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* pad 0's source line, as in the transfer bench
* reset before each analysis, as in the transfer bench; the variant's drive is kept in
* shell variables and set again after each reset
alter vs0 dc = 1.13
op
reset
alter vs0 dc = 0.67
op
let rtot = (op1.v(s0) - op2.v(s0)) / (op1.i(vp0) - op2.i(vp0))
let v0 = op1.v(s0) - op1.i(vp0) * rtot
let vhigh = op1.v(vdd)
if (rtot < 5e3) or (rtot > 30e3)
  echo stab: FAIL: source-to-Y resistance $&rtot Ohm is not that of a conveying channel
  quit 1
end
let isets = vector(3)
let isets[0] = -20e-6
let isets[1] = 0
let isets[2] = 20e-6
foreach k 1 2 3 4 5 6 7
  * the variant's drive
  setplot op2
  set en0 = 0
  set en1 = 0
  set enl = 0
  set vset = $&v0
  set iset1 = 0
  if $k < 4
    let j = $k - 1
    set en0 = $&vhigh
    let vs = v0 + isets[j] * rtot
    set vset = $&vs
  end
  if ($k > 3) and ($k < 7)
    let j = $k - 4
    set en1 = $&vhigh
    let is1 = isets[j]
    set iset1 = $&is1
  end
  if $k = 7
    set enl = $&vhigh
  end
  foreach r 1 2 3 4
    reset
    alter venf0 dc = $en0
    alter vens0 dc = $en0
    alter venf1 dc = $en1
    alter vens1 dc = $en1
    alter venl dc = $enl
    alter vs0 dc = $vset
    alter ip1 dc = $iset1
    alter @vprbx[acmag] = 0
    alter @iprbx[acmag] = 0
    alter @vprbo[acmag] = 0
    alter @iprbo[acmag] = 0
    * X loop: run 1 voltage injection, run 2 current injection; then the offset loop
    if $r = 1
      alter @vprbx[acmag] = 1
    end
    if $r = 2
      alter @iprbx[acmag] = 1
    end
    if $r = 3
      alter @vprbo[acmag] = 1
    end
    if $r = 4
      alter @iprbo[acmag] = 1
    end
    ac dec 20 1 10g
    if ($r = 1) or ($r = 3)
      set p1 = $curplot
    end
    if $r = 2
      let vv_re = real({$p1}.v(xs))
      let vv_im = imag({$p1}.v(xs))
      let iv_re = real({$p1}.i(vprbx))
      let iv_im = imag({$p1}.i(vprbx))
      let vi_re = real(v(xs))
      let vi_im = imag(v(xs))
      let ii_re = real(i(vprbx))
      let ii_im = imag(i(vprbx))
      wrdata stab_x_{$k}.dat vv_re vv_im iv_re iv_im vi_re vi_im ii_re ii_im
    end
    if $r = 4
      let vv_re = real({$p1}.v(vc))
      let vv_im = imag({$p1}.v(vc))
      let iv_re = real({$p1}.i(vprbo))
      let iv_im = imag({$p1}.i(vprbo))
      let vi_re = real(v(vc))
      let vi_im = imag(v(vc))
      let ii_re = real(i(vprbo))
      let ii_im = imag(i(vprbo))
      wrdata stab_oc_{$k}.dat vv_re vv_im iv_re iv_im vi_re vi_im ii_re ii_im
    end
  end
end
quit 0
.endc
.end
