=============================
pin_conveyor — crossing runs
=============================

The sign-off corners pair the process with one end of each other range: ss with
−40 °C, 1.62 V and high resistance and capacitance, ff with 85 °C, 1.98 V and low
resistance and capacitance. The crossings take the pairings apart. Slow and cold is the
sign-off ss corner itself, so the first crossing is slow and hot (ss_hot), where the
transistors carry the least current and the loops and the wake-up are slowest. The fast
corner at low supply, cold and hot (ff_cold_low, ff_hot_low), has the fastest loops
against the least headroom and, hot, the most leakage. The last two set the passives
against the transistors: slow transistors with low R and C (ss_rc_low), which leaves
the pad resistor and the compensation capacitors least damping, and fast transistors
with high R and C at high supply (ff_rc_high), which loads the fastest loops most.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply
     - temperature
     - R and C
   * - ss_hot
     - ss
     - 1.62 V
     - 85 °C
     - high
   * - ff_cold_low
     - ff
     - 1.62 V
     - −40 °C
     - low
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 °C
     - low
   * - ss_rc_low
     - ss
     - 1.62 V
     - −40 °C
     - low
   * - ff_rc_high
     - ff
     - 1.98 V
     - 85 °C
     - high

``make crossings`` runs each block's shortest bench at each crossing, three at a time,
with the configuration benches/blocks/crossings.toml, which includes the locked limits so
that every figure is held to its row. Each run is ``signoff sim
benches/blocks/crossings.toml BENCH --corner CROSSING --samples 0 -j 1 --out
build/crossings/BENCH-CROSSING``, with ``--at off_level=0,1`` for the mux bench and
``--at temp=-40,85`` for the offset bench. The offset row fixes 85 °C, so without the
second value the cold crossings would not be reached. Every block is simulated from its
schematic and the sequencer from its synthesised kit-cell netlist, without mismatch.

Results
-------

The table is from one run of ``make crossings`` on commit b1bc2c3, whose exit status
reports the one failed run. The run column names each run's folder under
build/crossings.

.. list-table::
   :header-rows: 1

   * - bench
     - crossing
     - figures
     - row
     - result
     - run
   * - mux
     - ss_hot
     - on-resistance 448 Ω, pad resistor 2215 Ω, off-pad current 0.27 nA, conveys 6.91 and −6.92 µA
     - none (the bench's own check: conveys 5 to 15 µA)
     - runs
     - ``mux-ss_hot``
   * - mux
     - ff_cold_low
     - on-resistance 257 Ω, pad resistor 1468 Ω, off-pad current 0.0049 nA, conveys 9.82 and −9.83 µA
     - none (the bench's own check: conveys 5 to 15 µA)
     - runs
     - ``mux-ff_cold_low``
   * - mux
     - ff_hot_low
     - on-resistance 290 Ω, pad resistor 1640 Ω, off-pad current 0.85 nA, conveys 9.16 and −9.17 µA
     - none (the bench's own check: conveys 5 to 15 µA)
     - runs
     - ``mux-ff_hot_low``
   * - mux
     - ss_rc_low
     - on-resistance 536 Ω, pad resistor 1501 Ω, off-pad current 0.0049 nA, conveys 9.63 and −9.67 µA
     - none (the bench's own check: conveys 5 to 15 µA)
     - runs
     - ``mux-ss_rc_low``
   * - mux
     - ff_rc_high
     - on-resistance 106 Ω, pad resistor 2165 Ω, off-pad current 0.85 nA, conveys 7.01 and −7.01 µA
     - none (the bench's own check: conveys 5 to 15 µA)
     - runs
     - ``mux-ff_rc_high``
   * - ac
     - ss_hot
     - bw_mhz 5.46, no peaking
     - bandwidth ≥ 5 MHz
     - met
     - ``ac-ss_hot``
   * - ac
     - ff_cold_low
     - bw_mhz 8.79, no peaking
     - bandwidth ≥ 5 MHz
     - met
     - ``ac-ff_cold_low``
   * - ac
     - ff_hot_low
     - bw_mhz 8.21, no peaking
     - bandwidth ≥ 5 MHz
     - met
     - ``ac-ff_hot_low``
   * - ac
     - ss_rc_low
     - bw_mhz 7.18, no peaking
     - bandwidth ≥ 5 MHz
     - met
     - ``ac-ss_rc_low``
   * - ac
     - ff_rc_high
     - bw_mhz 6.33, no peaking
     - bandwidth ≥ 5 MHz
     - met
     - ``ac-ff_rc_high``
   * - transfer
     - ss_hot
     - inl_pct 0.01, vxy_mv 0.338, vpad_mv 53.9, gain_err_pct 0.271
     - inl ≤ 0.5 %, xy_offset ≤ 1 mV; pad_voltage_error and gain_error_mismatch (≤ 1 %) printed
     - met
     - ``transfer-ss_hot``
   * - transfer
     - ff_cold_low
     - inl_pct 0.017, vxy_mv 0.193, vpad_mv 34.8, gain_err_pct 0.224
     - inl ≤ 0.5 %, xy_offset ≤ 1 mV; pad_voltage_error and gain_error_mismatch (≤ 1 %) printed
     - met
     - ``transfer-ff_cold_low``
   * - transfer
     - ff_hot_low
     - inl_pct 0.0031, vxy_mv 0.17, vpad_mv 38.8, gain_err_pct 0.185
     - inl ≤ 0.5 %, xy_offset ≤ 1 mV; pad_voltage_error and gain_error_mismatch (≤ 1 %) printed
     - met
     - ``transfer-ff_hot_low``
   * - transfer
     - ss_rc_low
     - inl_pct 0.021, vxy_mv 0.226, vpad_mv 41.7, gain_err_pct 0.277
     - inl ≤ 0.5 %, xy_offset ≤ 1 mV; pad_voltage_error and gain_error_mismatch (≤ 1 %) printed
     - met
     - ``transfer-ss_rc_low``
   * - transfer
     - ff_rc_high
     - inl_pct 0.016, vxy_mv 0.396, vpad_mv 45.8, gain_err_pct 0.204
     - inl ≤ 0.5 %, xy_offset ≤ 1 mV; pad_voltage_error and gain_error_mismatch (≤ 1 %) printed
     - met
     - ``transfer-ff_rc_high``
   * - offset
     - ss_hot
     - iz_na −31.9 at −40 °C, −12.5 at 85 °C (off pads at 0 and VDD alike)
     - z_offset ±100 nA (85 °C; −40 °C held to it too)
     - met
     - ``offset-ss_hot``
   * - offset
     - ff_cold_low
     - iz_na −31.2 at −40 °C, −27.7 at 85 °C (off pads at 0 and VDD alike)
     - z_offset ±100 nA (85 °C; −40 °C held to it too)
     - met
     - ``offset-ff_cold_low``
   * - offset
     - ff_hot_low
     - iz_na −31.2 at −40 °C, −27.7 at 85 °C (off pads at 0 and VDD alike)
     - z_offset ±100 nA (85 °C; −40 °C held to it too)
     - met
     - ``offset-ff_hot_low``
   * - offset
     - ss_rc_low
     - iz_na −56.4 at −40 °C, −50.3 at 85 °C (off pads at 0 and VDD alike)
     - z_offset ±100 nA (85 °C; −40 °C held to it too)
     - met
     - ``offset-ss_rc_low``
   * - offset
     - ff_rc_high
     - iz_na 8.1 at −40 °C, 36.2 at 85 °C (off pads at 0 and VDD alike)
     - z_offset ±100 nA (85 °C; −40 °C held to it too)
     - met
     - ``offset-ff_rc_high``
   * - stab
     - ss_hot
     - x_pm_deg 59 (cpad 10 pF), oc_pm_deg 68.1 (cpad 0), least of 0, 2, 10 pF
     - x_loop_pm, oc_loop_pm ≥ 45°
     - met
     - ``stab-ss_hot``
   * - stab
     - ff_cold_low
     - x_pm_deg 52.2 (cpad 10 pF), oc_pm_deg 64.1 (cpad 0), least of 0, 2, 10 pF
     - x_loop_pm, oc_loop_pm ≥ 45°
     - met
     - ``stab-ff_cold_low``
   * - stab
     - ff_hot_low
     - x_pm_deg 56.5 (cpad 2 pF), oc_pm_deg 66.5 (cpad 0), least of 0, 2, 10 pF
     - x_loop_pm, oc_loop_pm ≥ 45°
     - met
     - ``stab-ff_hot_low``
   * - stab
     - ss_rc_low
     - x_pm_deg 52.1 (cpad 2 pF), oc_pm_deg 65.1 (cpad 0), least of 0, 2, 10 pF
     - x_loop_pm, oc_loop_pm ≥ 45°
     - met
     - ``stab-ss_rc_low``
   * - stab
     - ff_rc_high
     - x_pm_deg 60.1 (cpad 10 pF), oc_pm_deg 68 (cpad 0), least of 0, 2, 10 pF
     - x_loop_pm, oc_loop_pm ≥ 45°
     - met
     - ``stab-ff_rc_high``
   * - startup
     - ss_hot
     - t_start_us 0.23, IBCC 9.38 µA
     - bias_startup ≤ 2 µs
     - met
     - ``startup-ss_hot``
   * - startup
     - ff_cold_low
     - t_start_us 0.135, IBCC 10.1 µA
     - bias_startup ≤ 2 µs
     - met
     - ``startup-ff_cold_low``
   * - startup
     - ff_hot_low
     - t_start_us 0.183, IBCC 14.5 µA
     - bias_startup ≤ 2 µs
     - met
     - ``startup-ff_hot_low``
   * - startup
     - ss_rc_low
     - t_start_us 0.187, IBCC 10.5 µA
     - bias_startup ≤ 2 µs
     - met
     - ``startup-ss_rc_low``
   * - startup
     - ff_rc_high
     - t_start_us 0.109, IBCC 9.35 µA
     - bias_startup ≤ 2 µs
     - met
     - ``startup-ff_rc_high``
   * - wake
     - ss_hot
     - Z valid at 3.41 µs, READY at 3.33 µs: the bench fails the run, READY before Z
     - wakeup ≤ 5 µs, READY after Z valid
     - **missed**
     - ``wake-ss_hot``
   * - wake
     - ff_cold_low
     - t_wake_us 2.71, t_ready_us 3.33
     - wakeup ≤ 5 µs, READY after Z valid
     - met
     - ``wake-ff_cold_low``
   * - wake
     - ff_hot_low
     - t_wake_us 2.78, t_ready_us 3.33
     - wakeup ≤ 5 µs, READY after Z valid
     - met
     - ``wake-ff_hot_low``
   * - wake
     - ss_rc_low
     - t_wake_us 2.87, t_ready_us 3.33
     - wakeup ≤ 5 µs, READY after Z valid
     - met
     - ``wake-ss_rc_low``
   * - wake
     - ff_rc_high
     - t_wake_us 3.04, t_ready_us 3.33
     - wakeup ≤ 5 µs, READY after Z valid
     - met
     - ``wake-ff_rc_high``

Every row is met at every crossing but one. At ss_hot the wake bench fails its run: Z
enters its 0.5 % band 3.41 µs after the power-down release, under the 5 µs of the
wakeup row, but READY rises at 3.33 µs, before Z is valid. The gate of the FCS sources
(pg) settles with a time constant of about 0.6 µs there, and I(Z) follows it. The cause
and a proposed fix are in "pin_conveyor — design failures", note 22. Neither ccii, which
is frozen while it is drawn, nor the sequencer is changed here. The case stands in
signoff/pending as ``crossing_ss_hot_wakeup``.

The least margins among the met rows are the bandwidth at ss_hot (5.46 MHz against
5 MHz), the X loop's phase margin at ss_rc_low (52.1° with 2 pF) and ff_cold_low
(52.2° with 10 pF), and the Z offset at ss_rc_low (−56.4 nA at −40 °C against ±100 nA).
The mux conveys at every crossing, with its on-resistance between 106 Ω (ff_rc_high)
and 536 Ω (ss_rc_low).
