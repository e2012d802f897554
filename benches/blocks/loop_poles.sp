loop_poles -- right-half-plane poles of pin_conveyor's loops: the stab variants closed and opened, kicked
* Each variant of the stab bench (pad 0 from the fixture at -20, 0, +20 uA; pad 1 from a
* current source at the same levels; the mux open) is kicked by 20 fC into X and into VC
* at 0.2 us, three times from one operating point: the macro closed, the X loop opened
* (XSM and XS each held at its closed-loop voltage), and the offset loop opened (VCO and VC
* held). The holding sources sit behind 1e15 Ohm until their loop is opened, when its
* break goes to 1e15 Ohm and they come in through 1 mOhm, so the operating point does not
* move. A decaying I(Z) after the kick shows no right-half-plane pole in that circuit, a
* growing one shows at least one (an even number, for a loop gain positive at DC).
* Each KICK line gives the largest |I(Z) - I(Z) before the kick| over 0.2-1.2 us (early),
* 4-6 us (mid) and 6-8 us (late); the figures are the largest late/early ratio of each
* circuit over the variants.
.param cpad = 2e-12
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
* pad 1: fed from a current source, no 10 kOhm, cpad on the pad
ip1 0 PAD1 dc 0
cp1 PAD1 0 {cpad}
* off pads
rs2 0 PAD2 10k
cp2 PAD2 0 2p
rs3 0 PAD3 10k
cp3 PAD3 0 2p
* enables
ven0 en0s 0 {vdd}
renf0 en0s ENF0 100
rens0 en0s ENS0 100
ven1 en1s 0 0
renf1 en1s ENF1 100
rens1 en1s ENS1 100
renf2 ENF2 0 100
rens2 ENS2 0 100
renf3 ENF3 0 100
rens3 ENS3 0 100
venl enls 0 0
renl enls ENL 100
vena enas 0 {vdd}
rena enas ENA 100

xdut PAD0 PAD1 PAD2 PAD3 Y VMID Z ENF0 ENF1 ENF2 ENF3 ENS0 ENS1 ENS2 ENS3 ENL ENA XSM X VCO VC
+ VDD VSS pin_conveyor_analog

* kicks
ikx 0 X PULSE(0 1u 0.2u 2n 2n 20n 10)
ikc 0 VC PULSE(0 1u 0.2u 2n 2n 20n 10)

* loop breaks and holding sources
rbx XSM X 1m
vhxf hxf 0 0
rhxf hxf XSM 1e15
vhxs hxs 0 0
rhxs hxs X 1e15
rbo VCO VC 1m
vhoa hoa 0 0
rhoa hoa VCO 1e15
vhob hob 0 0
rhob hob VC 1e15

.control
set num_threads=1
* pad 0's source line, as in the stab bench
alter vs0 dc = 1.13
op
alter vs0 dc = 0.67
op
let rtot = (op1.v(s0) - op2.v(s0)) / (op1.i(vp0) - op2.i(vp0))
let v0 = op1.v(s0) - op1.i(vp0) * rtot
let vhigh = op1.v(vdd)
if (rtot < 5e3) or (rtot > 30e3)
  echo loop_poles: FAIL: source-to-Y resistance $&rtot Ohm is not that of a conveying channel
  quit 1
end
set closed = 0
set x_open = 0
set oc_open = 0
let isets = vector(3)
let isets[0] = -20e-6
let isets[1] = 0
let isets[2] = 20e-6
foreach k 1 2 3 4 5 6 7
  if $k < 4
    let j = $k - 1
    alter ven0 dc = $&op2.vhigh
    alter ven1 dc = 0
    alter venl dc = 0
    let vset = op2.v0 + op2.isets[j] * op2.rtot
    alter vs0 dc = $&vset
    alter ip1 dc = 0
  end
  if ($k > 3) and ($k < 7)
    let j = $k - 4
    alter ven0 dc = 0
    alter ven1 dc = $&op2.vhigh
    alter venl dc = 0
    alter vs0 dc = $&op2.v0
    let iset1 = op2.isets[j]
    alter ip1 dc = $&iset1
  end
  if $k = 7
    alter ven0 dc = 0
    alter ven1 dc = 0
    alter venl dc = $&op2.vhigh
    alter vs0 dc = $&op2.v0
    alter ip1 dc = 0
  end

  * closed
  alter rbx = 1m
  alter rbo = 1m
  alter rhxf = 1e15
  alter rhxs = 1e15
  alter rhoa = 1e15
  alter rhob = 1e15
  op
  let hold = v(xsm)
  set hxf = "$&hold"
  let hold = v(x)
  set hxs = "$&hold"
  let hold = v(vco)
  set hoa = "$&hold"
  let hold = v(vc)
  set hob = "$&hold"
  echo OP variant $k vc $hob
  set case = closed
  tran 2n 8u 0 2n
  linearize
  let dz = abs(i(vzp) - i(vzp)[50])
  let early_na = vecmax(dz[100,600]) * 1e9
  let mid_na = vecmax(dz[2000,3000]) * 1e9
  let late_na = vecmax(dz[3000,4000]) * 1e9
  echo KICK variant $k $case early $&early_na nA mid $&mid_na nA late $&late_na nA
  let ratio = late_na / early_na
  if ratio > $closed
    set closed = "$&ratio"
  end

  * X loop opened
  alter vhxf dc = $hxf
  alter vhxs dc = $hxs
  alter rbx = 1e15
  alter rhxf = 1m
  alter rhxs = 1m
  set case = x_open
  tran 2n 8u 0 2n
  linearize
  let dz = abs(i(vzp) - i(vzp)[50])
  let early_na = vecmax(dz[100,600]) * 1e9
  let mid_na = vecmax(dz[2000,3000]) * 1e9
  let late_na = vecmax(dz[3000,4000]) * 1e9
  echo KICK variant $k $case early $&early_na nA mid $&mid_na nA late $&late_na nA
  let ratio = late_na / early_na
  if ratio > $x_open
    set x_open = "$&ratio"
  end
  alter rbx = 1m
  alter rhxf = 1e15
  alter rhxs = 1e15

  * offset loop opened
  alter vhoa dc = $hoa
  alter vhob dc = $hob
  alter rbo = 1e15
  alter rhoa = 1m
  alter rhob = 1m
  set case = oc_open
  tran 2n 8u 0 2n
  linearize
  let dz = abs(i(vzp) - i(vzp)[50])
  let early_na = vecmax(dz[100,600]) * 1e9
  let mid_na = vecmax(dz[2000,3000]) * 1e9
  let late_na = vecmax(dz[3000,4000]) * 1e9
  echo KICK variant $k $case early $&early_na nA mid $&mid_na nA late $&late_na nA
  let ratio = late_na / early_na
  if ratio > $oc_open
    set oc_open = "$&ratio"
  end
end
* the largest late/early ratio of each circuit over the variants
echo closed_ratio = $closed
echo x_open_ratio = $x_open
echo oc_open_ratio = $oc_open
quit 0
.endc
.end
