=========================
pin_conveyor — datasheet
=========================

pin_conveyor is a current-input analog pin channel for a SKY130 microcontroller, built
as a hard macro. It holds the selected one of four ESD-protected pads at the reference Y
(0.9 V) and delivers the pad current, inverted, into an on-chip 15 kΩ load referred to
mid-rail. The ADC reads the load, so V(Z) − V(VMID) = 15 kΩ · I(PAD), or ±0.3 V for ±20
µA. The core is a negative second-generation current conveyor (CCII−) with the offset
compensation of Awad and Soliman ("New CMOS Realization of the CCII−", section III-B). A
high-gain loop drives the gate of the input mirror's diode device so that the drains of
the input pair track at every X current, which cancels the channel-length-modulation
offset. A wake-up sequencer keeps the mux open while the bias and the conveyor start,
connects the selected pad and then raises READY.

Every current is taken flowing into the pin. An ideal channel gives I(Z) = −I(PAD),
where I(Z) is the current into the conveyor's Z terminal, that is, minus the current
that the Z node delivers into the load and the ADC.

Design
------

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - block
     - function
     - devices
   * - ``pad_esd`` (four)
     - primary diodes at the pad; a force tap through RF with its secondary clamp, and a
       sense tap through RS with a small clamp
     - diode_pd2nw_05v5 and diode_pw2nd_05v5; RF 200 Ω res_generic_po; RS 45 kΩ, three
       res_high_po units of the Z load's size
   * - ``mux4_tg``
     - per channel a force switch (FORCE onto XF, in series with the pad current) and a
       sense switch (SENSE onto XS, no current), each a T-switch whose inner node is tied
       to Y while off; the local switch L joins XF to XS while no pair is closed
     - pad-side LVT NMOS in an isolated p-well, X-side transmission gate
   * - ``ccii``
     - CCII− with X split into force (XF) and sense (XS), class-AB floating-current-source
       output driving X and Z
     - nfet_01v8_lvt input pair, pfet_01v8_lvt mirror, native followers, long
       standard-Vt output sources
   * - ``ccii_oc``
     - offset compensation, which senses VA − VB and drives the mirror's diode gate VC
     - nfet_01v8_lvt input pair, VC clamped, held while ENA is low
   * - ``bias``
     - beta multiplier with start-up, currents IBCC and IBOC, off while ENA is low
     - res_high_po, pfet_01v8_lvt mirror
   * - ``zload``
     - 15 kΩ load from Z to VMID
     - res_high_po with dummies
   * - ``seq``
     - wake-up and SEL sequencer (rtl/seq.sv), 16 flops
     - sky130_fd_sc_hd cells

The selected pad is sensed by Kelvin connection. Its current flows from the force tap
through the force switch into the conveyor's output XF, and its voltage reaches the
conveyor's sense input XS through RS and the sense switch, which carry no current. The
X loop therefore holds the pad itself at Y, whatever the drop across RF and the force
switch, and copies the pad current to Z, where the load converts it to a voltage about
VMID. A capacitor CFF (about 4 pF) from XF to XS carries the X loop above
1/(2π·RS·CFF), so that neither RF with the pad's capacitance nor RS with the capacitance
of XS is a pole inside it, and R–C networks from VA and VB to VSS put a zero in the X
loop that damps the X port against the pad's capacitance. While no pad's pair is closed
(power-down, wake-up and the break of a SEL change) L joins XF to XS, so that the X loop
keeps a DC path and the offset loop does not wind up.

ccii, ccii_oc and bias are drawn (layout below) and are simulated as extracted,
capacitance only. The pad cells, the mux, CFF, the X-loop networks and the load are
simulated from their schematics, and the sequencer from its routed netlist of kit cells
(the document "pin_conveyor — the sequencer flow").

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - pin
     - direction
     - function
   * - PAD0 to PAD3
     - analog in
     - the four pads, the only external pins. The selected pad is held at Y and its
       current is conveyed. The others are disconnected from X.
   * - Y
     - analog in
     - pad reference, 0.9 V from the chip
   * - VMID
     - analog in
     - mid-rail reference of the load. It takes in I(Z) and must be driven from a low
       impedance.
   * - Z
     - analog out
     - load node read by the ADC, V(VMID) ± 0.3 V over ±20 µA
   * - CLK
     - in
     - 10 MHz clock from the chip
   * - PD
     - in
     - power-down when high, asynchronous
   * - SEL0, SEL1
     - in
     - pad select, SEL1:SEL0 = 0 to 3 picks PAD0 to PAD3
   * - READY
     - out
     - high when Z is valid for the selected pad after a wake-up; after a SEL change, see
       Sequencing
   * - VDD, VSS
     - supply
     - one supply domain, 1.62 to 1.98 V

The subcircuit is ``pin_conveyor`` in spice/pin_conveyor.spice. Its analog part without
the sequencer, ``pin_conveyor_analog``, brings out the enables (ENF0 to ENF3, ENS0 to
ENS3, ENL and ENA) and keeps the two loops split for the stability testbench: the X loop
between the mux's sense node XSM and the conveyor's input XS, the offset loop between VCO
and VC.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
     - testbench source
   * - VDD
     - 1.62 to 1.98 V
     - ideal source
   * - temperature
     - −40 to 85 °C
     -
   * - Y
     - 0.9 V
     - 0.9 V through 1 kΩ
   * - VMID
     - VDD/2
     - VDD/2 through 100 Ω
   * - CLK, PD, SEL0, SEL1
     - 0 to VDD, CLK at 10 MHz ± 10 %
     - 2 ns edges through 100 Ω; the wake testbenches at 9.09 and 11.1 MHz
   * - pad source
     - ±20 µA from 10 kΩ, up to 10 pF on the pad
     - voltage source through 10 kΩ, 2 pF unless the row sets another value
   * - Z load outside the macro
     - the ADC input
     - 1 pF
   * - READY load
     - chip logic
     - 5 fF (wake, supply) or 10 fF (main)

The results below are taken at three corners: tt (1.8 V, 27 °C, typical R and C), ss
(1.62 V, −40 °C, high R and C) and ff (1.98 V, 85 °C, low R and C). The X loop, the
offset loop and the bandwidth are also held at the crossings of process, supply and
temperature (ss and ff at −40 and 85 °C and at 1.62 and 1.98 V, tt at −40 and 85 °C) by
rows of the sign-off run. The other crossings (slow and hot, fast at low supply,
passives against transistors) were run once with the core as extracted, with the
results in the document "pin_conveyor — crossing runs".

Power-up and power-down
-----------------------

PD must be held high until VDD has reached 1.62 V. The sequencer has no power-on reset,
and PD is its only reset. While PD is high, ENA, ENF0 to ENF3, ENS0 to ENS3 and READY are low, every pad
is disconnected, the bias carries no current, and CLK is stopped at the macro's input by
one static gate, so no flop toggles. L is closed (ENL high) in power-down. PD may be
raised at any time and acts at once.

Sequencing
----------

The sequencer counts rising CLK edges. E0 is the second edge after PD falls, at which
the reset synchroniser releases. The counts are the parameters N_BIAS = 26 and N_READY =
24 of rtl/seq.sv.

.. list-table::
   :header-rows: 1

   * - event
     - rising CLK edge
     - time at 10 MHz
   * - PD falls
     - —
     - 0
   * - ENA rises, bias and conveyor start, mux open
     - E0, the 2nd after PD falls
     - 0.1 to 0.2 µs
   * - ENF[SEL] and ENS[SEL] close
     - E0 + 26
     - 2.7 to 2.8 µs
   * - L opens (ENL falls)
     - E0 + 27
     - 2.8 to 2.9 µs
   * - READY rises
     - E0 + 50
     - 5.1 to 5.2 µs

READY rises at the 52nd rising edge after PD falls (2 + 26 + 24), that is, 51 to 52
clock periods later: 4.6 to 4.7 µs at the fast end of the clock tolerance (11.1 MHz) and
5.6 to 5.7 µs at the slow end (9.09 MHz). Z is valid before READY at both ends and at
every corner (wake testbenches, see results). Note that at the slow end of the clock
READY comes later than the 5 µs of the wake-up row, which times Z, not READY. In the main
testbench PD falls 50 ns before an edge and READY rises 5.13 µs later (10 MHz).

A change of SEL while READY is high is handled as follows. READY falls at once, without
a clock, while the SEL pins differ from the latched selection. SEL passes a two-flop
synchroniser, so at the 3rd rising edge after the change the old pair opens and L
closes, at the 4th the new selection is latched, and at the 5th the new pair closes. L
opens at the 6th (make before break). No pair is closed for two clock periods in between
(break before make). READY returns N_READY = 24 edges after the new pair closes, at the
29th edge after the change, about 2.85 µs at 10 MHz (2.833 µs in the main testbench at
ss). READY can then rise before Z is within 0.5 % of its final value: at ss, at the fast
end of the clock tolerance, on a change between pads at opposite ends of the range. A SEL
that moves again in this time restarts the break, so the channel always ends on the last
selection. During the bias count the mux is open anyway, and a SEL change only updates
the latched selection.

Results
-------

Every figure in the tables below comes from a signoff bench. ccii, ccii_oc and bias are
simulated as extracted from their layouts (capacitance only), the other analog blocks
and the networks of the analog top from their schematics and the sequencer from its
routed netlist of kit cells, all with the kit's continuous models; the model's rows
compare the Verilog-A model with that extracted core. Unmarked figures come from the CI
run that the project README gives in its section "Results" (``.ci/run`` on a clean clone
of commit 5b8bf47), which ran every bench at every corner that its rows name. Figures
marked M come from the document "pin_conveyor — mismatch", section "Measured Z offset"
(30 samples at each corner, commit ac68403, before the Kelvin sense, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 24 12 14 14 14 22

   * - row
     - limit
     - tt
     - ss
     - ff
     - note
   * - inl (% of 40 µA)
     - ≤ 0.5
     - 0.0124
     - 0.0400
     - 0.0047
     - 
   * - xy_offset (mV)
     - ≤ 1
     - 0.344
     - 0.422
     - 0.318
     - largest \|V(XS) − V(Y)\| over ±20 µA
   * - z_offset at 85 °C (nA)
     - ±100
     - 0.59
     - −12.8
     - 4.22
     - worst of off pads at VSS and VDD
   * - z_offset_mismatch, mean ∓ 3σ (nA)
     - ±400
     - −268.5, +289.2
     - −294.5, +276.0 (M)
     - −306.0, +368.3 (M)
     - 30 samples
   * - bandwidth, 10 pF (MHz)
     - ≥ 5
     - 11.0
     - 6.36
     - 14.4
     - worst of I(PAD) = −20, 0, +20 µA
   * - wakeup, +20 µA (µs)
     - ≤ 5
     - 3.39
     - 4.58
     - 3.33
     - PD falling to Z within 0.5%, slow end of the clock
   * - wakeup_neg, −20 µA (µs)
     - ≤ 5
     - 3.37
     - met
     - 3.30
     - as wakeup; no figure at ss, where it rests on a final value that must be read from a
       settled record
   * - READY after PD falls (µs)
     - 
     - 5.63
     - 5.63
     - 5.57
     - slow end of the clock; 4.61 at the fast end, where Z is valid by 4.30 µs (ss)
   * - pd_current (µA)
     - ≤ 1 at ff
     - 0.0021
     - 
     - 0.0817
     - CLK running
   * - active_current (µA)
     - ≤ 250 at tt
     - 180.9
     - 
     - **272.8**
     - READY high, zero input; the row is set at tt, the project's 250 µA at ff is missed
   * - function, whole macro (%)
     - ≤ 1
     - 0.254
     - 0.479
     - 0.179
     - settled \|I(Z) + I(PAD)\| over 40 µA
   * - x_loop_pm (°)
     - ≥ 45
     - 69.8
     - 68.6
     - 69.1
     - worst of 0, 2, 10 pF and seven drives
   * - oc_loop_pm (°)
     - ≥ 45
     - 102.8
     - 104.8
     - 100.9
     - as x_loop_pm
   * - bias_startup (µs)
     - ≤ 2
     - 0.353
     - 0.385
     - 0.340
     - worst of PD release and supply ramp
   * - headroom (mV)
     - ≥ 50 at ss
     - —
     - 53.8
     - —
     - ss at −40 and 85 °C
   * - pad_voltage (mV)
     - ≤ 1
     - 0.345
     - 0.424
     - 0.319
     - largest \|V(PAD) − V(Y)\| over ±20 µA
   * - gain_error (%)
     - ≤ 1
     - 0.203
     - 0.332
     - 0.145
     - \|A + 1\| without mismatch
   * - settling (µs)
     - ≤ 1
     - 0.321
     - **fails**
     - 0.232
     - within 0.5% of a ±20 µA step, either sign; at ss, I(Z) is still outside 0.5 % of its
       settled value 1 µs after a step toward −20 µA (the step deck with the +20 µA level
       held 10 µs), while the bench reads its final value 1.7 to 2.0 µs after the step
   * - rail_pull (%)
     - ≤ 1
     - 0.366
     - 0.991
     - 0.590
     - largest \|I(Z) + I(PAD)\| at −20 µA, 1 to 2 µs after the pad is released from VSS,
       the later of its pulls to VDD and to VSS; for a release from VDD see What is open
   * - gain_error_mismatch (%)
     - ≤ 1, stretch
     - 0.263
     - —
     - —
     - worst of 30 samples at tt
   * - model_gain (%)
     - ≤ 0.5
     - 0.048
     - 0.079
     - 0.037
     - model against the extracted core
   * - thd (dBc)
     - ≤ −66, stretch
     - −78.0
     - −68.6
     - −85.4
     - model, 10 kHz, 15 µA
   * - seq_bench, seq_reset
     - 0 failures, 0 unknown outputs
     - 0, 0
     - 
     - 
     - Icarus, routed netlist
   * - seq_slack (ns), seq_route
     - ≥ 0, 0 violations
     - 0.127, 0
     - 
     - 
     - OpenROAD flow, slow and fast corners

The supply bench runs at tt and ff, where its rows are set, and the headroom row at ss.

Over the crossings of process, supply and temperature (ss and ff at −40 and 85 °C and at
1.62 and 1.98 V, tt at −40 and 85 °C) the same CI run gives: X-loop margin 66.5° worst (ff,
−40 °C, 1.62 V, 10 pF), offset-loop margin 99.8° worst, bandwidth 6.36 MHz worst (ss,
−40 °C, 1.62 V) and a transfer peak of 0.82 dB at most (ff, −40 °C, 1.62 V).

Further figures, from the same CI run:

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - figure
     - tt
     - ss
     - ff
     - run
   * - Rx at the pad, slope of V(PAD) against I(PAD) (Ω)
     - 6.36
     - 11.9
     - 4.47
     - transfer
   * - Z window over ±20 µA (V)
     - 0.599 to 1.201
     - 0.480 to 1.140
     - 0.722 to 1.258
     - transfer
   * - bias current IBCC (µA)
     - 10.07
     - 6.71
     - 14.94
     - startup
   * - bias off-state supply current (nA)
     - 0.057
     - 0.023
     - 9.1
     - startup
   * - SEL change to READY (µs)
     - 2.832
     - 2.833
     - 2.781
     - main
   * - pad current at a connect, largest in 200 ns (µA)
     - 285
     - 175
     - 378
     - main

The pad current at a connect is the sensor's own charge: while a pad is disconnected its
2 pF sit at the source's level, and they discharge into the force switch when it
closes.

Pad and mux figures from the mux block testbench (benches/blocks/mux.sp, schematic, on
commit 30ae4ae, and ``make crossings`` on 850c3d1): the current into or out of an
unselected pad at either rail is 1.03 nA at most (ff, 85 °C), the leakage of three off
sense switches into XS 0.0043 nA, and each pin carries 343 to 518 fF of the macro's own
load (ESD diodes, resistors, wiring and off switches). The force switch reads 106 to
536 Ω and the sense path (RS and the sense switch) 41.8 to 60.8 kΩ over the corners and
crossings. The power-down row counts the sequencer's 111 cells as the kit's SPICE models
them. The kit's Liberty for the same cells at ff, 100 °C, 1.95 V gives 1207 nW, or
0.62 µA, which is the larger estimate of the sequencer's share (the document
"pin_conveyor — design review table", row D9, from ``make leak``, and the document
"pin_conveyor — the sequencer flow", section "Results").

The curves below and the noise figures come from the runs R1 to R9 of ``make datasheet``
(``signoff sim``, each with ``-j 1`` and its own ``--out``, extracted core), made after
commit 5b8bf47 on its circuits and benches, those of CI; their figures read as CI's to
the digits printed:

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - run
     - command
     - make target
   * - R1
     - ``signoff sim signoff/pin_conveyor.toml transfer --corner C --samples 0``
     - ``make datasheet`` (transfer-C)
   * - R2
     - ``signoff sim signoff/pin_conveyor.toml offset --corner tt --samples 30``
     - ``make datasheet`` (offset-tt)
   * - R3
     - ``signoff sim signoff/pin_conveyor.toml ac --corner tt --samples 0 --at cpad=0,2e-12,1e-11``
     - ``make datasheet`` (ac-tt)
   * - R4
     - ``signoff sim signoff/pin_conveyor.toml wake --corner tt --samples 0``
     - ``make datasheet`` (wake-tt)
   * - R7
     - ``signoff sim signoff/pin_conveyor.toml stab --corner tt --samples 0``
     - ``make datasheet`` (stab-tt)
   * - R9
     - ``signoff sim benches/blocks/noise.toml noise --corner C``
     - ``make noise``, ``make datasheet`` (noise-C)

Noise
-----

The noise of I(Z) is an estimate from ngspice's .noise analysis, because ngspice's
devices are silent in transient and ngspice has no periodic noise analysis. It is taken
at the operating point with pad 0 selected at zero input, the sequencer's outputs held
(ENF0, ENS0 and ENA high, ENL low) and the clock stopped, so it holds no clock feedthrough or switching
noise. The testbench (benches/blocks/noise.sp) is the transfer fixture with its own
resistors made noiseless, because they stand for the sensor and the chip's Y and VMID
drivers. The noise voltage of V(Z) − V(VMID) is referred to I(Z) by the transimpedance
seen from a current into Z. The figures include the thermal noise of the 15 kΩ load
(1.05 pA/√Hz at 27 °C), which the ADC sees with the rest.

.. list-table::
   :header-rows: 1

   * - figure (estimate from .noise)
     - tt
     - ss
     - ff
   * - I(Z) noise density at 10 kHz (pA/√Hz)
     - 9.22
     - 8.58
     - 10.55
   * - I(Z) noise, 1 kHz to 1 MHz (nA rms)
     - 7.97
     - 8.00
     - 8.71
   * - share of the Z load at 10 kHz (% of the noise power)
     - 1.3
     - 1.1
     - 1.3

Run R9, at each corner, extracted core. Over the 40 µA span, 8.7 nA rms is 0.022% of full scale. The sense resistor RS makes
about 8.6 % of the noise power at 10 kHz at tt (2.7 pA/√Hz in I(Z)): its noise voltage
appears at the pad in series with the testbench's 10 kΩ source, so a sensor of higher
impedance sees less of it. Before the Kelvin sense the same run read 8.51 pA/√Hz and
6.94 nA rms at tt. The measurement script (benches/measure/noise.py) fails the run unless
the channel conveys, the .noise run and the AC run share one operating point, and the Z
load and pad 0's sense resistor (both res_high_po) each make their thermal noise within
5%, so the kit's poly resistors are seen to make noise. The force resistor RF is inside
the X loop, which cancels its noise.

Curves
------

Every plot below is generated by doc/plots.py from the runs of ``make datasheet``
(build/datasheet), never drawn by hand. Each is on the extracted core.

.. image:: transfer.png

DC transfer (R1). I(Z) against I(PAD) at tt, ss and ff, and the INL against the
end-point line in % of 40 µA.

.. image:: ac.png

Current transfer \|I(Z)/I(PAD)\| at tt with 0, 2 and 10 pF on the pad, zero input,
normalised to 1 kHz (R3). The bandwidth row takes the worst of −20, 0 and +20 µA
(11.03 MHz at 10 pF against 11.54 MHz at zero input).

.. image:: stab.png

X-loop gain T (Tian's probe between the mux's sense node XSM and the conveyor's input
XS) at tt, pad fed through 10 kΩ at zero input, at 0, 2 and 10 pF (R7). Each conveyor
loop acts through the other, so T has two right-half-plane poles and the margin is read
to 180° from above. The x_loop_pm row takes the worst of seven drives, among them a
current-fed pad and every pair open with L closed, and reads 69.8° at 10 pF against
77.2° for the drive shown.

.. image:: wake.png

Wake-up at tt with I(PAD) = +20 µA held, at the slow end of the clock tolerance (R4).
I(Z) moves while the bias and the conveyor start with every pair open and L closed. The
pulse at 3 µs is the pad's 2 pF, charged to the source's level while the pad is
disconnected, discharging into the force switch when ENF0 closes. READY rises 2.24 µs
after Z is within 0.5% (3.39 and 5.63 µs, as in CI).

.. image:: offset.png

Z offset at zero input over 30 mismatch samples at tt (``make datasheet``, offset-tt,
the same seeds as CI, which it reproduces).

.. image:: noise.png

Noise density of I(Z) at tt, ss and ff (R9), estimate from .noise.

Layout
------

ccii, ccii_oc and bias are drawn by klayout.db scripts (layout/), with common-centroid
input and output pairs. The plots are made by ``make layout-png`` from the built GDS.

.. image:: ccii_layout.png

.. image:: ccii_oc_layout.png

.. image:: bias_layout.png

The sequencer as the OpenROAD flow routed it (``make seq-png``):

.. image:: seq_layout.png

What is open
------------

The active current at ff (1.98 V, 85 °C) reads 272.8 µA (CI). The row is met at tt, where
the specification sets it, but the project's row of 250 µA at ff is missed, so a system
that runs at the fast corner must allow for about 275 µA. The stretch budget of ccii_oc's
gain (60 dB) reads 30.3 dB at ss as its least gain (CI) and stays open, while the rows it
serves are met. After a release of the pad from a pull to VSS, the pad returns to within
2 % of its level in about 2 µs at the crossings ss 85 °C 1.62 V and ff 85 °C 1.98 V with
high R and C, against 1 µs at the sign-off corners (the document "pin_conveyor — crossing
runs"). After a release from a pull to VDD the channel takes several microseconds to
recover, and the row rail_pull fails at tt, ss and ff (the rail_pull deck with its pulls
swapped). The row settling fails at ss (Results).
