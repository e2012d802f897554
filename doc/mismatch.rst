===========================
pin_conveyor — mismatch
===========================

The Z offset under mismatch is set by the two FCS sources and the replica string that
sets the lower one's gate. MU copies pg into the Z branch and MUR copies it into the
replica, which drives QL so that ML carries what MUR carries. A threshold error in any
of the four groups (MU, MUR, ML, MLR) or in the degeneration resistors RL and RLR
appears in I(Z) directly. The regulated upper cascodes (MB, MNB1/2, MPU and their
replicas) act through the sources' drain voltages and come next. The Z cascodes, the
input pair, the class-AB stage and ccii_oc are inside loops that hold their errors away
from I(Z).

The offset and stab runs use the sign-off configuration, in which ccii, ccii_oc and bias
are simulated as extracted from their layouts and the other blocks from their
schematics. The zbudget and bins runs use the schematic of every block
(``--schematic``), on commit b1bc2c3, before the input pair's units and the
compensation capacitors took their final sizes; neither change moves the Z offset's
sources.

Offset budget
-------------

benches/blocks/zbudget.sp raises the threshold of one unit of each group by 1 mV
(``delvto``) at zero input and reads the change of I(Z) + I(PAD). The group's sigma is
that change times the unit's sigma(Vt) times the square root of its unit count, and the
groups add as a root-sum-square. The unit sigma is the kit's coefficient over
sqrt(W·L).

Signoff simulates the kit's continuous models, and the coefficients are taken from them
(libs.tech/combined/continuous/models_global.spice): ``sw_mm_vth0_sky130_fd_pr__nfet_01v8``
3.356, ``..._nfet_01v8_lvt`` 5.456, ``..._pfet_01v8`` 5.856, ``..._pfet_01v8_lvt`` 10.89
and, for nfet_03v3_nvt, ``..._nfet_01v8_nat`` 6.0 mV·µm. models_fet.spice multiplies the
term by a geometry factor for nfet_01v8 (0.97 to 1.24 for the sizes here) and by
1.37 · (0.974 + 0.26/W) for nfet_03v3_nvt. The resistors' coefficients are in
models_resistors.spice: ``sw_mm_sky130_fd_pr__res_high_po`` 0.0206/sqrt(W·L) of the body
and ``sw_mm_sky130_fd_pr__res_generic_po_head`` 0.063/sqrt(W) of the head.

The binned models under libs.tech/ngspice carry other values for some bins.
sky130_fd_pr__nfet_01v8__mismatch.corner.spice gives ``vth0_slope`` 3.356 and
``vth0_slope1`` 7.356 mV·µm, and sky130_fd_pr__nfet_01v8__tt.pm3.spice uses the second
in the bins of L = 4 to 8 µm with W of 7 µm and over, which holds ML and MLR (28/7).
sky130_fd_pr__pfet_01v8_lvt__mismatch.corner.spice gives 13.89 mV·µm for the bins used
here, against 10.89 in the continuous models. Signoff does not load these files, and the
bin study below shows that the simulated spread follows the continuous models.

Run: ``signoff sim benches/blocks/blocks.toml zbudget --corner tt --schematic -j 1 --out
build/zb``, schematic, tt, no samples.

.. list-table::
   :header-rows: 1

   * - group
     - units
     - unit sigma(Vt)
     - nA per mV
     - sigma (nA)
     - share of variance
   * - MU
     - 12 × pfet_01v8 38/9.5
     - 0.308 mV
     - −47.7
     - 50.9
     - 34.0 %
   * - MUR
     - 12 × pfet_01v8 38/9.5
     - 0.308 mV
     - +47.6
     - 50.8
     - 33.8 %
   * - ML
     - 12 × nfet_01v8 28/7
     - 0.234 mV
     - −31.1
     - 25.2
     - 8.3 %
   * - MLR
     - 12 × nfet_01v8 28/7
     - 0.234 mV
     - +31.1
     - 25.2
     - 8.3 %
   * - RL, body
     - 12 × res_high_po 2/96
     - 0.149 %
     - −28.9 per %
     - 14.9
     - 2.9 %
   * - RLR, body
     - 12 × res_high_po 2/96
     - 0.149 %
     - +28.9 per %
     - 14.9
     - 2.9 %
   * - RL, RLR, heads
     - 12 + 12 heads
     - 4.45 %
     - ∓0.30 per %
     - 4.7, 4.6
     - 0.6 %
   * - MB, MBR
     - 1 + 1 × pfet_01v8_lvt 4/4
     - 2.72 mV
     - −4.28, +4.24
     - 11.7, 11.5
     - 3.5 %
   * - MNB1, MNB2, MNBR1, MNBR2
     - 4 × nfet_01v8 2/8
     - 0.915 mV
     - −9.7, +9.9, +9.7, −9.8
     - 8.9, 9.1, 8.8, 9.0
     - 4.2 %
   * - MPU, MPUR
     - 1 + 1 × pfet_01v8 2/16
     - 1.04 mV
     - +4.72, −4.69
     - 4.9, 4.9
     - 0.6 %
   * - M7, M9 (diamond)
     - nfet_03v3_nvt 5/0.5, pfet_01v8_lvt 10/0.5
     - 5.33, 4.87 mV
     - +0.78, −0.80
     - 4.2, 3.9
     - 0.4 %
   * - MZN, MZNR
     - 16 and 32 × nfet_01v8_lvt 2/0.5
     - 5.46 mV
     - −0.156, +0.078
     - 3.4, 2.4
     - 0.2 %
   * - M6, M8 (followers)
     - nfet_03v3_nvt 30/0.5, pfet_01v8_lvt 60/0.5
     - 2.09, 1.99 mV
     - −0.95, +0.84
     - 2.0, 1.7
     - 0.09 %
   * - MSK, MBN, MN0, MNP
     - nfet_01v8 1/4, 2/4, 8/4, 8/4
     - 2.07 to 0.60 mV
     - +0.51 to −0.89
     - 1.1 to 0.5
     - 0.03 %
   * - the rest
     - MP0, MZP, MZPR, MBB, MPC, MCNB1, M1 to M4, MT, M7R, M9R, MBP, MBPR, MBNR, MSKR;
       ccii_oc's MA, MB, MPA, MPB
     -
     - each under 0.5
     - each under 0.4
     - under 0.01 %
   * - total
     -
     -
     -
     - **87.3** (3 sigma 262)
     -

The same deck gives 88.7 nA at ss and 101.5 nA at ff (``--corner ss`` and ``--corner
ff``, ``--out build/zb_ss`` and ``build/zb_ff``, schematic). At ss the regulated
cascodes' share grows (MB and MBR 10 % each, MNB1/2 and MNBR1/2 3 % each) and MU and MUR
fall to 25 % each.

The two FCS sources and their replicas are two thirds of the variance. The replica
makes the sources' errors add (MU against MUR, ML against MLR) rather than cancel, so a
smaller share needs a larger gate area in all four groups.

Measured Z offset
-----------------

Run: ``signoff sim signoff/pin_conveyor.toml offset --corner C -j 2 --out build/mc_off_C``
for C = tt, ss, ff, 30 samples each (the row's own count), fixed seeds, on commit ac68403,
with ccii, ccii_oc and bias extracted as in the sign-off run. The row ``z_offset_mismatch``
holds mean − 3 sigma and mean + 3 sigma within ±400 nA.

.. list-table::
   :header-rows: 1

   * - corner
     - mean (nA)
     - sigma (nA)
     - mean − 3 sigma (nA)
     - mean + 3 sigma (nA)
     - row (±400 nA)
   * - tt
     - 19.0
     - 96.8
     - −271.5
     - 309.5
     - met
   * - ss
     - −9.2
     - 95.1
     - −294.5
     - 276.0
     - met
   * - ff
     - 31.1
     - 112.4
     - −306.0
     - 368.3
     - met

The sign-off run holds the row at tt. The sigma lies within the budget's 110 nA at tt and
ss and just over it at ff; with 30 samples a measured sigma lies within about −20 % and
+34 % of the true one at 95 % confidence.

An earlier run on commit ec84627 read sigma 71.6, 239.5 and 79.4 nA at tt, ss and ff. Two
things changed since. At ss, sample 1 read 1158 nA there: its first operating point did
not converge, ngspice fell back to a transient operating point, and the analyses after it
carried a capacitor current of 3.1 µA in each ESD diode to VDD (failures, note 35); the
offset bench now resets the circuit before each analysis, and sample 1 reads 74.8 nA.
Six of the 30 ss samples still take the fallback for one operating point; a run of the
same 30 at reltol = 1e-4 without the resets, in which one sample took it and read the
same as it does now, gave the same mean and sigma to 0.1 nA. Second, MQ and MFL were
added to ccii (failures, note 17); they are off at the operating point, but two more
devices change which random draw each device of the netlist takes, so the 30 samples are
a new draw, which accounts for tt moving from 71.6 to 96.8 nA within the spread above.

Bin study
---------

benches/blocks/bins.sp feeds pairs of separate diode-connected units with 5 µA each and
reads the difference of their gate voltages. The expected sigma of the difference is
sqrt(2) times the unit's sigma(Vt).

Run: ``signoff sim benches/blocks/blocks.toml bins --corner tt --schematic --samples 30
-j 1 --out build/bins``, schematic, tt, 30 samples.

.. list-table::
   :header-rows: 1

   * - pair
     - W/L (µm)
     - measured sigma (mV)
     - continuous models (mV)
     - binned library (mV)
   * - nfet_01v8
     - 8/3.99
     - 1.10
     - 0.84
     - 0.84
   * - nfet_01v8
     - 8/4
     - 0.94
     - 0.84
     - 1.84
   * - nfet_01v8
     - 8/8
     - 0.56
     - 0.59
     - 0.59
   * - nfet_01v8, the ML unit
     - 28/7
     - 0.34
     - 0.33
     - 0.74
   * - pfet_01v8, the MU unit
     - 38/9.5
     - 0.42
     - 0.44
     - 0.44

The sigma does not step at the 4 µm bin edge, and the ML unit spreads as 3.356 mV·µm
predicts. With 30 samples a measured sigma lies within about −20 % and +34 % of the true
one at 95 % confidence, so the 1.84 and 0.74 mV of the binned library's larger
coefficient are ruled out. The larger coefficient is a property of the binned library
only and does not apply to the simulated macro, and the budget's ML and MLR rows use
3.356. Had it applied, ML and MLR would each contribute 56.6 nA and the total would be
113 nA.

Loop margins under mismatch
---------------------------

The stab rows carry no samples, so the loops under mismatch are a separate record, with
ccii, ccii_oc and bias extracted as in the sign-off run: ``signoff sim
signoff/pin_conveyor.toml stab --corner tt --samples 30 --at cpad=0,2e-12,1e-11 -j 3
--out build/mc_stab_tt``, and the same at the slow, hot crossing with ``--corner ss --at
temp=85`` (``--out build/mc_stab_ss_hot``), on commit 9d51f26. No run took ngspice's
transient-op fallback.

.. list-table::
   :header-rows: 1

   * - corner
     - cpad
     - x_pm_deg, nominal
     - x_pm_deg, worst sample
     - oc_pm_deg, nominal
     - oc_pm_deg, worst sample
   * - tt
     - 0
     - 61.1
     - 60.6
     - 65.4
     - 64.9
   * - tt
     - 2 pF
     - 54.5
     - 53.7
     - 63.1
     - 62.5
   * - tt
     - 10 pF
     - 46.4
     - **45.4**
     - 66.3
     - 65.8
   * - ss, 85 °C
     - 0
     - 63.1
     - 62.6
     - 68.1
     - 67.6
   * - ss, 85 °C
     - 2 pF
     - 56.5
     - 55.8
     - 66.5
     - 65.9
   * - ss, 85 °C
     - 10 pF
     - 49.9
     - 49.1
     - 69.0
     - 68.5

Both loops keep at least 45° in every sample. The least margin is 45.4° for the X loop
(tt, 10 pF), with a sample sigma of 0.54°, and 62.5° for the offset loop (tt, 2 pF). The
X loop's margin at 10 pF has little room for mismatch at tt: it sits on the trade with
the bandwidth recorded in "pin_conveyor — design failures", note 14. An earlier run on
commit ec84627, before MQ and MFL, read 45.0° and 48.8° as the worst X-loop samples at
tt and ss 85 °C with 10 pF; as with the offset, the added devices change the draw.


The table above is from the design before the Kelvin sense. With the Kelvin sense the
worst crossing of the X loop is ff at −40 °C and 1.62 V with 10 pF on the pad, and the
30-sample run there is ``signoff sim signoff/pin_conveyor.toml stab --corner ff --at
temp=-40 --at vdd=1.62 --at cpad=1e-11 --samples 30 -j 2 --out build/lead/stab_mc``, on
commit e7a9712 (extracted core).

.. list-table::
   :header-rows: 1

   * - loop
     - nominal
     - worst of 28 samples
     - samples stab.py could not read
   * - X loop
     - 66.5°
     - 64.1° (sample 30)
     - 7 and 27
   * - offset loop
     - 103.6°
     - 102.6° (sample 30)
     - 7 and 27

In samples 7 and 27 the X loop's T encircles −1 no times in one variant (the voltage-fed
pad at +20 µA in sample 7, at −20 µA in sample 27), where stab.py expects the two
encirclements of two right-half-plane poles, so the script fails those runs. A kicked
transient of the closed macro in each of them (the sample's own deck with 20 fC into XS
at 0.2 µs, ngspice run by hand in build/lead/kick7 and kick27) decays from 536 and
491 nA to under 0.001 nA within 10 µs, so both are stable and their T has no
right-half-plane pole: mismatch can move the pole pair of the opened loop across the
imaginary axis, which a fixed pole count does not follow. The 28 samples that stab.py
reads keep at least 64.1°, against the 45° of the worst-sample budget. The fixed count is
listed in signoff/pending.

Headroom under mismatch
-----------------------

``signoff sim signoff/pin_conveyor.toml headroom --corner ss --samples 30 --at temp=-40 -j 1
--out build/head_ss`` gives a least Vds − Vdsat of 52.4 mV nominal and 31.1 mV in the
worst sample (the MU units, at +20 µA), on commit b1bc2c3 with ccii from its schematic.
The headroom row (50 mV) carries no samples, so this gates nothing, and it was not rerun
on the extracted core.
