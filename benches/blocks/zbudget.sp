zbudget -- Z offset budget of pin_conveyor under threshold mismatch, group by group
* For each group of matched units, one unit's threshold is raised by 1 mV (delvto) at
* zero input, and the change of I(Z) + I(PAD) gives NAME_na_mv. The group's share of the
* Z offset's sigma is NAME_sigma_na = |NAME_na_mv| * sigma(Vt) * sqrt(units), with
* sigma(Vt) = slope / sqrt(W * L) of the unit. Signoff simulates the kit's continuous
* models (libs.tech/combined/continuous), whose models_global.spice gives the slopes as
* sw_mm_vth0_MODEL: nfet_01v8 3.356, nfet_01v8_lvt 5.456, pfet_01v8 5.856,
* pfet_01v8_lvt 10.89 and, for nfet_03v3_nvt, sw_mm_vth0_..._nfet_01v8_nat 6.0 mV um.
* models_fet.spice scales the term in delvto by a geometry factor for nfet_01v8
* (0.97 to 1.24 here) and by 1.37 * (0.974 + 0.26 / W) for nfet_03v3_nvt; the slopes
* below include it. RL and RLR are shifted by 1% in body and head separately, against
* models_resistors.spice: sw_mm_..._res_high_po 0.0206 / sqrt(W * L) of the body (0.149%)
* and sw_mm_..._res_generic_po_head 0.063 / sqrt(W) of the head (4.45%), at w = 2, l = 96.
* Delvto needs the schematic's device names:
*   signoff sim benches/blocks/blocks.toml zbudget --corner tt --schematic --out build/zb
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
vs0 s0 0 0.9
vp0 s0 s0b 0
rs0 s0b PAD0 10k
cp0 PAD0 0 {cpad}
vs1 s1 0 {off_level*vdd}
rs1 s1 PAD1 10k
cp1 PAD1 0 2p
vs2 s2 0 {off_level*vdd}
rs2 s2 PAD2 10k
cp2 PAD2 0 2p
vs3 s3 0 {off_level*vdd}
rs3 s3 PAD3 10k
cp3 PAD3 0 2p
ven0 en0s 0 {vdd}
ren0 en0s EN0 100
ven1 en1s 0 0
ren1 en1s EN1 100
ven2 en2s 0 0
ren2 en2s EN2 100
ven3 en3s 0 0
ren3 en3s EN3 100
vena enas 0 {vdd}
rena enas ENA 100
renl ENL 0 100

xdut PAD0 PAD1 PAD2 PAD3 Y VMID Z EN0 EN1 EN2 EN3 EN0 EN1 EN2 EN3 ENL ENA X X VC VC VDD VSS pin_conveyor_analog

.control
set num_threads=1

* groups: name, first unit, model, units, slope
set names =  ( mu       mur       mp0       ml       mlr       mzp       mzpr       mzn       mznr       )
set units =  ( xcc.xmu1 xcc.xmur1 xcc.xmp0a xcc.xml1 xcc.xmlr1 xcc.xmzp1 xcc.xmzpr1 xcc.xmzn1 xcc.xmznr1 )
set models = ( pfet_01v8 pfet_01v8 pfet_01v8 nfet_01v8 nfet_01v8 pfet_01v8_lvt pfet_01v8_lvt nfet_01v8_lvt nfet_01v8_lvt )
set counts = ( 12       12        2         12       12        16        8          16        32         )
set slopes = ( 5.856    5.856     5.856     3.269    3.269     10.89     10.89      5.456     5.456      )

set names =  ( $names  mb      mbr      mnb1      mnb2      mnbr1      mnbr2      mpu      mpur      mbb       )
set units =  ( $units  xcc.xmb xcc.xmbr xcc.xmnb1 xcc.xmnb2 xcc.xmnbr1 xcc.xmnbr2 xcc.xmpu xcc.xmpur xcc.xmbb1 )
set models = ( $models pfet_01v8_lvt pfet_01v8_lvt nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8_lvt )
set counts = ( $counts 1       1        1         1         1          1          1        1         8         )
set slopes = ( $slopes 10.89   10.89    3.659     3.659     3.659      3.659      5.856    5.856     10.89     )

set names =  ( $names  mpc      mcnb1      m1      m2      m3      m4      mt      mn0      mnp      )
set units =  ( $units  xcc.xmpc xcc.xmcnb1 xcc.xm1a xcc.xm2a xcc.xm3 xcc.xm4 xcc.xmt xcc.xmn0 xcc.xmnp )
set models = ( $models pfet_01v8 nfet_01v8_lvt nfet_01v8_lvt nfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt nfet_01v8 nfet_01v8 nfet_01v8 )
set counts = ( $counts 1        1          2       2       1       1       1       1        1        )
set slopes = ( $slopes 5.856    5.456      5.456   5.456   10.89   10.89   3.316   3.371    3.371    )

set names =  ( $names  m6      m8      m7      m7r      m9      m9r      mbp      mbpr      mbn      mbnr      msk      mskr      )
set units =  ( $units  xcc.xm6 xcc.xm8 xcc.xm7 xcc.xm7r xcc.xm9 xcc.xm9r xcc.xmbp xcc.xmbpr xcc.xmbn xcc.xmbnr xcc.xmsk xcc.xmskr )
set models = ( $models nfet_03v3_nvt pfet_01v8_lvt nfet_03v3_nvt nfet_03v3_nvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8 pfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 )
set counts = ( $counts 1       1       1       1        1       1        1        1         1        1         1        1         )
set slopes = ( $slopes 8.078   10.89   8.434   8.434    10.89   10.89    5.856    5.856     3.701    3.701     4.146    4.146     )

* ccii_oc's input pair and mirror
set names =  ( $names  oc_ma   oc_mb   oc_mpa   oc_mpb   )
set units =  ( $units  xoc.xma1 xoc.xmb1 xoc.xmpa xoc.xmpb )
set models = ( $models nfet_01v8_lvt nfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt )
set counts = ( $counts 2       2       1        1        )
set slopes = ( $slopes 5.456   5.456   10.89    10.89    )

* resistor groups: name, first unit's part, units, sigma in %
set rnames =  ( rl_body            rl_head            rlr_body            rlr_head            )
set rparts =  ( xcc.xrl1.rbody     xcc.xrl1.rhead     xcc.xrlr1.rbody     xcc.xrlr1.rhead     )
set rcounts = ( 12                 12                 12                  12                  )
set rsigmas = ( 0.1487             4.455              0.1487              4.455               )

* zero input
alter vs0 dc = 1.13
op
alter vs0 dc = 0.67
op
let rtot = (op1.v(s0) - op2.v(s0)) / (op1.i(vp0) - op2.i(vp0))
let v0 = op1.v(s0) - op1.i(vp0) * rtot
alter vs0 dc = $&v0
op
let iz0 = i(vmp) - i(vzp) + i(vp0)
set iz0 = "$&iz0"
let iz0_na = iz0 * 1e9
echo iz0_na = $&iz0_na

* transistor groups
set k = 0
set tot = 0
set shares = ( )
foreach name $names
  let kk = $k + 1
  set k = "$&kk"
  set dev = m.xdut.{$units[$k]}.msky130_fd_pr__{$models[$k]}
  let w = @{$dev}[w] * 1e6
  let l = @{$dev}[l] * 1e6
  let sv = $slopes[$k] / sqrt(w * l)
  set sv = "$&sv"
  let d = @{$dev}[delvto]
  set d = "$&d"
  alter $dev delvto = $d + 1e-3
  op
  let s = (i(vmp) - i(vzp) + i(vp0) - $iz0) * 1e9
  alter $dev delvto = $d
  let sg = abs(s) * $sv * sqrt($counts[$k])
  let t = $tot + sg^2
  set tot = "$&t"
  set shares = ( $shares "$&sg" )
  echo {$name}_vt_mv = $sv
  echo {$name}_na_mv = $&s
  echo {$name}_sigma_na = $&sg
end

* resistor groups
set k = 0
foreach name $rnames
  let kk = $k + 1
  set k = "$&kk"
  set part = r.xdut.{$rparts[$k]}
  let r = @{$part}[resistance]
  set r = "$&r"
  let rn = $r * 1.01
  alter $part resistance = $&rn
  op
  let s = (i(vmp) - i(vzp) + i(vp0) - $iz0) * 1e9
  alter $part resistance = $r
  let sg = abs(s) * $rsigmas[$k] * sqrt($rcounts[$k])
  let t = $tot + sg^2
  set tot = "$&t"
  set shares = ( $shares "$&sg" )
  echo {$name}_na_pct = $&s
  echo {$name}_sigma_na = $&sg
end

* shares of the variance
set names = ( $names $rnames )
set k = 0
foreach name $names
  let kk = $k + 1
  set k = "$&kk"
  let p = 100 * $shares[$k]^2 / $tot
  echo {$name}_share_pct = $&p
end
let total = sqrt($tot)
echo total_sigma_na = $&total
let total3 = 3 * total
echo total_3sigma_na = $&total3

* the operating point is back at zero input
op
let iz1 = i(vmp) - i(vzp) + i(vp0)
let drift = abs(iz1 * 1e9 - $iz0 * 1e9)
echo restore_na = $&drift
if drift > 1e-3
  echo zbudget: FAIL: zero-input offset moved by $&drift nA after the shifts were undone
  quit 1
end
quit 0
.endc
.end
