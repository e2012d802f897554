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
second value the cold crossings would not be reached. ccii, ccii_oc and bias are
simulated as extracted from their layouts (capacitance only), as in the sign-off run,
the other blocks from their schematics and the sequencer from its routed kit-cell
netlist, without mismatch. The X loop, the offset loop, the bandwidth and the transfer
peak are also rows of the sign-off run at every crossing of process, supply and
temperature (rows x_loop_margin, oc_loop_margin, bandwidth_margin, transfer_peak and
their tt rows), so this record covers the benches that those rows do not, and the
passives against the transistors.

Results
-------

The table is from one run of ``make crossings`` on commit 850c3d1 (the Kelvin sense, CFF
about 4 pF), in build/crossings/BENCH-CROSSING. It exited 2, because rail_pull refused
two of its runs (below); every other run gave its figures, and every figure that has a
row met it. Each cell gives the worst over the run's points (both off-pad levels, both
temperatures of the offset bench, the seven variants and three pad capacitances of stab).

.. list-table::
   :header-rows: 1
   :widths: 16 17 17 17 17 17

   * - bench (row)
     - ss_hot
     - ff_cold_low
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - mux: force switch Ron, sense path (RS and switch)
     - 448 Ω, 60.8 kΩ
     - 257 Ω, 42.5 kΩ
     - 290 Ω, 44.9 kΩ
     - 536 Ω, 48.2 kΩ
     - 106 Ω, 55.2 kΩ
   * - mux: off-pad current, leakage into XS (10 nA, 1 nA)
     - 0.0028, 0.0018 nA
     - 0.0013, 0.0013 nA
     - 0.019, 0.0050 nA
     - 0.0013, 0.0013 nA
     - 0.018, 0.0043 nA
   * - mux: pin capacitance (1 pF)
     - 518 fF
     - 367 fF
     - 396 fF
     - 459 fF
     - 413 fF
   * - ac: bw_mhz (5 MHz; 6 MHz), peak_db (1 dB)
     - 7.54, 0.40
     - 11.5, 0.82
     - 10.7, 0.65
     - 9.75, 0.76
     - 9.25, 0.41
   * - transfer: inl_pct (0.5), vxy_mv (1), vpad_mv (1), gain_err_pct (1)
     - 0.0098, 0.418, 0.419, 0.267
     - 0.017, 0.239, 0.241, 0.220
     - 0.0030, 0.224, 0.225, 0.183
     - 0.020, 0.301, 0.303, 0.270
     - 0.016, 0.432, 0.434, 0.200
   * - transfer: rx_pad_ohm
     - 10.2
     - 6.57
     - 6.84
     - 8.38
     - 5.96
   * - offset: iz_na at −40 and 85 °C (±100 nA at 85 °C)
     - −31.5, −12.8
     - −30.8, −27.7
     - −30.8, −27.7
     - −55.1, −49.3
     - 7.49, 34.6
   * - stab: x_pm_deg at 0, 2, 10 pF (45°; 50°)
     - 89.8, 84.6, 72.7
     - 88.0, 81.0, **66.5**
     - 88.5, 82.3, 69.5
     - 86.7, 79.0, 66.8
     - 90.4, 86.4, 74.5
   * - stab: oc_pm_deg, least (45°; 50°)
     - 105
     - 102
     - 103
     - 102
     - 105
   * - startup: t_start_us (2 µs)
     - 0.432
     - 0.315
     - 0.355
     - 0.390
     - 0.327
   * - step: settle_us (1 µs)
     - 0.532
     - 0.280
     - 0.278
     - 0.649
     - 0.432
   * - wake: t_wake_us (5 µs), t_ready_us, slow clock
     - 3.69, 5.19
     - 3.20, 5.19
     - 3.38, 5.19
     - 3.19, 5.19
     - 3.66, 5.19
   * - wake: t_wake_us, t_ready_us, fast clock
     - 3.76, 4.25
     - 2.71, 4.25
     - 2.94, 4.25
     - 3.37, 4.25
     - 3.67, 4.25
   * - rail_pull: err_pct (1 %)
     - refused
     - 0.333
     - 0.363
     - 0.347
     - refused

Every row is met at every crossing. The least X-loop margin is 66.5° at ff_cold_low with
10 pF, and the least bandwidth 7.54 MHz at ss_hot. The Z offset is largest at ss_rc_low
(−55.1 nA at −40 °C, −49.3 nA at 85 °C against ±100 nA). At the fast end of the clock
tolerance READY leads a valid Z by 0.49 µs at ss_hot, the least lead.

rail_pull refuses its run at ss_hot and at ff_rc_high, where I(PAD) is still 2.5 % and
3.5 % off its −20 µA over the window 1.8 to 2 µs after the last release, against the 2 %
that the bench asks for before it reads the error. 21 µs runs of the same deck
(build/lead/rp, outside the sign-off configuration) show the pad back within 2 % at
1.96 µs after the release at ss_hot and 2.03 µs at ff_rc_high, with an error of 0.165 %
and 0.541 % over 20 to 21 µs. The pad's
recovery after a pull to a rail thus takes about 2 µs at these crossings, against 1 µs
and less at the sign-off corners; it is listed in signoff/pending.

An earlier run of these benches on commit 115ded5 simulated every block from its
schematic and read the X loop at 51.2° (ff_cold_low, 10 pF); on the extracted core the
same point read 41.99°, under the locked 45°, which the design before the Kelvin sense
did not meet ("pin_conveyor — design review", E1).
