ccii block bench: Z output resistance over the Z window at I(X) = -20, 0 and +20 uA
.param vdd = 1.8
.include $ROOT/spice/bias.spice
.include $ROOT/spice/ccii_oc.spice
.option method=gear reltol=1e-6 abstol=1e-13 vntol=1e-8

* supply, ENA, and the bias and offset amplifier around the conveyor
VDD vdd 0 {vdd}
VEN ens 0 {vdd}
XREN ens ena sky130_fd_pr__res_generic_po w=2 l=4
xbias IBCC IBOC ena vdd 0 bias
xoc VA VB VC IBOC ena vdd 0 ccii_oc
XWVA VA 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1
XWVB VB 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1
XWVC VC 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1

* Y from 0.9 V through 1 kOhm; X fed through 10 kOhm
VY ys 0 0.9
XRY ys Y 0 sky130_fd_pr__res_high_po w=1.41 l=4
VXS xs 0 0.9
VXP xs xp 0
XRX xp X 0 sky130_fd_pr__res_high_po w=1.41 l=42.5
CX X 0 2p

xdut Y X X Z VA VB VC IBCC ena vdd 0 ccii

* Z held by a swept source through a 0 V probe
VZ zs 0 0.82
VZP zs Z 0

.control
set num_threads=1
* the source voltages for I(X) = -20, 0, +20 uA, from two points
alter VXS dc = 1.1
op
alter VXS dc = 0.7
op
let rx = (op1.v(xs) - op2.v(xs)) / (op1.i(vxp) - op2.i(vxp))
let v0 = op1.v(xs) - op1.i(vxp) * rx
if (rx < 5e3) or (rx > 20e3)
  echo ccii_block: FAIL: source-to-X resistance $&rx Ohm: X does not sit at Y
  quit 1
end
let vxm = v0 - 20e-6 * rx
let vxp = v0 + 20e-6 * rx

* Z window at each X current, 0.48 to 1.16 V: the slope of I(Z) over it, and I(Z) at 0.82 V
* The resistance keeps its sign (current into Z rising with V(Z) is positive), so that an
* output that turns negative fails the row's minimum.
alter VXS dc = $&vxm
dc VZ 0.48 1.16 0.02
let r = (v(zs)[34] - v(zs)[0]) / (i(vzp)[34] - i(vzp)[0])
set rm = "$&r"
let i = i(vzp)[17]
set izm = "$&i"
let i = i(vxp)[17]
set ixm = "$&i"
alter VXS dc = $&op2.v0
dc VZ 0.48 1.16 0.02
let r = (v(zs)[34] - v(zs)[0]) / (i(vzp)[34] - i(vzp)[0])
set r0 = "$&r"
alter VXS dc = $&op2.vxp
dc VZ 0.48 1.16 0.02
if length(v(zs)) <> 35
  echo ccii_block: FAIL: the Z sweep gave $&length(v(zs)) points, not 35
  quit 1
end
let r = (v(zs)[34] - v(zs)[0]) / (i(vzp)[34] - i(vzp)[0])
set rp = "$&r"

* the conveyor must convey: I(Z) = -I(X) within 10%
let gain = (i(vzp)[17] - $izm) / (i(vxp)[17] - $ixm)
if (gain > -0.9) or (gain < -1.1)
  echo ccii_block: FAIL: current gain $&gain is not within 10% of -1
  quit 1
end
let zout_mohm = $rm
if $r0 < zout_mohm
  let zout_mohm = $r0
end
if $rp < zout_mohm
  let zout_mohm = $rp
end
let zout_mohm = zout_mohm / 1e6
print gain zout_mohm
quit 0
.endc
.end
