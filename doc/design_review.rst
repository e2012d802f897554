================================================
pin_conveyor — the project's design-review table
================================================

One table for the findings of the design review of the plan ("pin_conveyor — design
review of the plan", R1–R9) and the cases of its second review (S1–S4). Each row names
the test or run that shows it and its current result. Figures are from the schematic
(no block is drawn yet), from the runs named in each row; "CI" is the sign-off run
``signoff run signoff/pin_conveyor.toml`` of the commit that carries this table, whose
figures the README's table lists: ``.ci/run`` on a clean clone of commit ba406b6. The
second review's cases are kept here, in this one table (their text named a review file
of another name; the project's review table is this one).

.. list-table::
   :header-rows: 1

   * - id
     - finding
     - test or run
     - current result
   * - R1
     - Power-down current blown by the clock
     - ``supply`` at ff 85 °C, CLK running (row ``pd_current``)
     - met: 0.021 µA at ff 85 °C (CI); CLK enters the sequencer through one and2b gate held off by PD
   * - R2
     - SEL change lost behind the self-gated clock
     - ``seq_tb`` (SEL change while READY, two-flop synchroniser, gate open while SEL differs) and the SEL change in ``main`` (row ``function``)
     - seq_tb: failures = 0 on the RTL and the netlist; main: err_pct 0.350 % worst (ss), READY back 1.65 µs after the SEL change (CI)
   * - R3
     - Headroom of the upper FCS path and the Z window at ss −40 °C 1.62 V
     - one ``.op`` at ss −40 °C 1.62 V at I(PAD) = −20, 0, +20 µA, whole analog part with its bias (table below); ``transfer`` prints ``vz_min``, ``vz_max``
     - every conveyor device in the signal path saturated with ≥ 87 mV to spare; Z from 0.480 to 1.139 V at ss
   * - R4
     - A dead, halved or sign-flipped channel passes every binding figure
     - the measurement tests (zero-gain and CCII+ records for transfer, offset, ac, wake, main; positive feedback and no loop for stab; stuck-at-zero for startup), which fail; the planted fault ``mux_en_polarity`` against row ``function_tt``
     - tests pass (the bad records fail as they must); fault caught: function_tt reads 2.95 % (CI)
   * - R5
     - Start-up row fails a working bias at ss
     - ``startup`` at every corner (row ``bias_startup``), timed to 95% of the corner's own running current; ramp case from VDD crossing 1.62 V; the stuck-at-zero test record fails
     - met: 0.18 µs worst (ss), running IBCC 7.5 µA at ss (CI)
   * - R6
     - X port inductive: bandwidth and stability on the right model
     - ``stab`` at cpad 0, 2, 10 pF (rows ``x_loop_pm``, ``oc_loop_pm``), ``ac`` (row ``bandwidth``); ``ac`` also prints ``peak_db``, which must stay under 1 dB
     - met: x 46.9° (tt, 10 pF), oc 66.0° (ff, 0 pF), bandwidth 7.34 MHz (ss), peak 0.74 dB (tt) (CI); pad resistor raised to 1.5 kΩ for the 10 pF case (failures, note 9)
   * - R7
     - Z offset under mismatch had no share
     - ``offset`` with 30 samples (row ``z_offset_mismatch``)
     - not met: 3σ 1751 nA (σ 551 nA, tt, CI); in signoff/pending: the FCS sources and their replica are not yet sized for it
   * - R8
     - Offset-compensation loop can wind up on overload
     - ``main``: ±40 µA and the pad pulled to each rail through 1 kΩ, 2 µs each, before its steps (row ``function``); VC clamped in ccii_oc, VC tied to VA while ENA is low
     - met: function 0.350 % worst (ss) after the overloads; the −20 µA window, 1.4 µs after the pull to VSS, settled (CI)
   * - R9
     - Budgets set at tt for rows that bind at 85 °C
     - ``offset`` at 85 °C on every corner, off pads at 0 and VDD (row ``z_offset``)
     - met: 31.1 nA worst (ff, 85 °C), off pads at 0 and VDD (CI)
   * - S1
     - Power-up with PD low leaves the sequencer unreset
     - the requirement is stated: PD must be held high until VDD has reached 1.62 V (rtl/seq.sv header, spice/pin_conveyor.spice header, README); ``main`` powers up with PD high; seq_tb checks that PD high from t = 0 defines every output (x_outputs)
     - held by the stated requirement; no power-on reset is built (the chip promises PD high)
   * - S2
     - READY stays high for the old pad after SEL changes; SEL bits captured a cycle apart
     - rtl/seq.sv forces READY low combinationally while the SEL pins differ from the latched SEL, and restarts break-before-make whenever the synchronised SEL differs, in every state; seq_tb cases: SEL change while READY (READY falls in the same cycle), SEL 01 → 10 with the bits a cycle apart (ends on 10, one EN at a time); planted logic fault ``seq_ready_late`` against row ``seq_bench``
     - seq_tb: failures = 0; the fault makes seq_tb print failures = 66
   * - S3
     - Bandwidth and phase margin measured only at zero input
     - ``ac`` at I(PAD) = −20, 0, +20 µA (worst bandwidth and peak printed); ``stab`` at −20, 0, +20 µA for the voltage-fed and the current-fed pad
     - done: bandwidth worst 7.34 MHz (ss, +20 µA), phase margins as R6 (CI)
   * - S4
     - The X loop's margin at low pad capacitance comes from the bench's 10 kΩ
     - ``stab`` also with the pad fed from a current source (no 10 kΩ) at each cpad, and with the mux open; the worst of all variants is the row's figure
     - done: at every corner and cpad the worst X-loop case is the current-fed pad at +20 µA (46.9° at tt, 10 pF); mux open 68.2–69.5° (CI)


Own findings, met while building the first cut (not locked rows):

.. list-table::
   :header-rows: 1

   * - id
     - finding
     - test or run
     - current result
   * - O1
     - An off pad held at VDD leaks ~4 µA into VREF (= Y) through the mux's pad-side LVT PMOS at Vsg = 0, ff 85 °C; three such pads put ~12 mV on Y through the chip's 1 kΩ; the sensor on an unselected pad loses that current
     - mux block bench (``make blocks``, ``--at off_level=1``, ff)
     - open: it stays out of X (leakage into X 0.014 nA); a longer PMOS (L = 0.5: 12x less) costs 2.5x the on-resistance; to be settled with the mux's layout
   * - O2
     - Tian's probe of each conveyor loop sees two right-half-plane poles (each loop only works through the other), so 180° + phase is no margin
     - ``stab``, with stab.py's Nyquist count (``--rhp-poles 2``) and its tests
     - in the bench; closed-loop settling seen in a scratch step transient (tt, not committed) and in the main bench's steps at every corner (failures, notes 9 and 17)


R3: operating point at ss −40 °C, 1.62 V
----------------------------------------

Run: the design bench benches/blocks/r3_op.sp (``make r3``, i.e. `signoff sim
benches/blocks/blocks.toml r3_op --corner ss --schematic`), the transfer bench's fixture
with the analog view of the macro and its own bias block, pad 0 selected, the source set
for −20, 0 and +20 µA; benches/measure/r3.py reduces its ``show`` tables to each device's
least magnitude of Vds less Vdsat over the three points (141 devices). Schematic, run on the cells of
commit ba406b6 (the FCS sources at L = 4). Devices named with ``*`` are groups of equal units (the least over the group); names
are as ngspice's ``show`` cuts them. Switches and pull-offs (inverters MEN/MEP, MOF*, the
clamp MNCL, the bias start-up MSN/MST/MSP, ccii_oc's park switch MPK/MNK) work in triode
or off by design and are left out; so are the mux's transmission gates.

Node voltages (V): −20 µA: X 0.8999, Z 0.4804, VA 0.9146, VB 0.9176, VC 0.6528, P 1.254, N 0.2568; 0 µA: X 0.9001, Z 0.81, VA 0.875, VB 0.8779, VC 0.6538, P 1.314, N 0.2676; +20 µA: X 0.9003, Z 1.139, VA 0.8211, VB 0.8239, VC 0.6552, P 1.343, N 0.298.

.. list-table::
   :header-rows: 1

   * - device
     - least Vds − Vdsat (mV)
     - at I(PAD)
     - Id there (µA)
   * - xcc.xmbnr
     - 87
     - +20u
     - 1.40
   * - xcc.xmbn
     - 90
     - +20u
     - 1.40
   * - xoc.xmta
     - 108
     - +20u
     - 0.98
   * - xcc.xmzp*
     - 119
     - +20u
     - 2.55
   * - xcc.xm7r
     - 137
     - +20u
     - 2.27
   * - xcc.xm7
     - 137
     - +20u
     - 2.27
   * - xcc.xmt
     - 141
     - +20u
     - 14.69
   * - xcc.xmzn*
     - 163
     - -20u
     - 2.31
   * - xcc.xmu*
     - 164
     - +20u
     - 3.21
   * - xcc.xml*
     - 166
     - -20u
     - 3.21
   * - xcc.xmlr
     - 183
     - -20u
     - 3.21
   * - xcc.xmur
     - 206
     - -20u
     - 3.21
   * - xcc.xmnp
     - 224
     - -20u
     - 7.29
   * - xoc.xmb
     - 271
     - -20u
     - 0.50
   * - xcc.xm6
     - 310
     - -20u
     - 24.28
   * - xcc.xmznr*
     - 371
     - -20u
     - 1.60
   * - xcc.xmbp
     - 392
     - -20u
     - 2.86
   * - xcc.xmbpr
     - 395
     - -20u
     - 2.86
   * - xoc.xma
     - 425
     - -20u
     - 0.49
   * - xcc.xm4
     - 453
     - -20u
     - 6.51
   * - xcc.xm3
     - 456
     - -20u
     - 6.51
   * - xcc.xmnc
     - 459
     - -20u
     - 3.31
   * - xcc.xm1
     - 487
     - +20u
     - 7.31
   * - xcc.xm2
     - 490
     - +20u
     - 7.38
   * - xcc.xm8
     - 527
     - +20u
     - 21.44
   * - xcc.xmzpr*
     - 543
     - -20u
     - 1.60
   * - xcc.xm9r
     - 565
     - +20u
     - 1.40
   * - xcc.xm9
     - 566
     - +20u
     - 1.40
   * - xcc.xmpc
     - 584
     - -20u
     - 3.75
   * - xoc.xmcl
     - 620
     - -20u
     - 0.00
   * - xcc.xmn0
     - 623
     - -20u
     - 7.46
   * - xoc.xmr3
     - 632
     - -20u
     - 0.20
   * - xbias.xm2
     - 633
     - -20u
     - 1.82
   * - xbias.xm1
     - 634
     - -20u
     - 1.82
   * - xoc.xmnb0
     - 653
     - -20u
     - 3.70
   * - xoc.xmpa
     - 657
     - +20u
     - 0.49
   * - xcc.xmncr
     - 674
     - -20u
     - 3.75
   * - xbias.xm3
     - 693
     - -20u
     - 1.82
   * - xbias.xmoo
     - 696
     - -20u
     - 3.70
   * - xbias.xm4
     - 713
     - -20u
     - 1.82
   * - xcc.xmskr
     - 723
     - +20u
     - 0.60
   * - xcc.xmsk
     - 726
     - +20u
     - 0.60
   * - xbias.xmoc
     - 729
     - -20u
     - 7.46
   * - xcc.xmpcr
     - 734
     - -20u
     - 3.31
   * - xoc.xmrc
     - 768
     - -20u
     - 0.20
   * - xoc.xmpb
     - 809
     - +20u
     - 0.49
   * - xcc.xmp0
     - 1148
     - -20u
     - 7.29

