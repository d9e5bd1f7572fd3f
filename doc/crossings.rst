Crossings and mismatch
======================

The locked configuration holds every row at three corners, each of which moves process, supply, temperature and passives together. The runs recorded here take the blocks to the crossings of those ranges and through device mismatch, which CI does not run. They use two configurations outside ``signoff/``: ``crossings/crossings.toml`` with its own corners, run by ``make crossings``, and ``crossings/mismatch.toml`` for ten fixed-seed samples at the typical and slow corners. Both configurations simulate the OTA core's four drawn leaves from their extraction, with each device's fingers merged, and every other block from its schematic.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Passives
     - VDDD (V)
     - Stresses
   * - ss_hot
     - ss
     - 3.0
     - 70
     - wcs
     - 1.08
     - folding-sink headroom, slow and hot
   * - ff_cold_low
     - ff
     - 3.0
     - 0
     - bcs
     - 1.32
     - fast devices at the low supply, cold
   * - ff_hot_low
     - ff
     - 3.0
     - 70
     - bcs
     - 1.32
     - fast devices at the low supply, hot
   * - ss_bcs
     - ss
     - 3.0
     - 0
     - bcs
     - 1.08
     - slow devices with the high bias current of the bcs resistor
   * - ff_wcs
     - ff
     - 3.6
     - 70
     - wcs
     - 1.32
     - fast devices with the low bias current of the wcs resistor
   * - sf_logic_low
     - sf
     - 3.6
     - 0
     - typical
     - 1.08
     - level shifter (slow pull-down against a fast pull-up) and down shifter pull-up
   * - fs_logic_high
     - fs
     - 3.0
     - 70
     - typical
     - 1.32
     - the other end of the logic supply

The shortest bench of each block runs once at each corner: startup (bias generator), leak and loop (integrator and OTA), ratio (integrator with its buffers, level shifters and gain driver), compare (comparator), hold (sample-and-hold) and ``crossings/shifters.spice``. The last one drives a level shifter from a kit buffer into the gain driver with the gain switches' gate loads, and the down shifter from a full-supply edge. It prints the worst level-shifter delay (``up_ns``), the down-shifter delay (``down_ns``), the smaller output swing as a share of its supply (``swing_pct``) and the gain driver's break-before-make gap at a tenth of VDD (``gap_ns``).

Results at the crossings
------------------------

Run: ``make crossings`` (``signoff sim crossings/crossings.toml startup leak loop ratio compare hold shifters -j 2 --out build/crossings``) on 2026-12-21 from 07:01 to 07:07 UTC, 692 core-seconds, with the drawn core extracted. An earlier run of the schematic core, before the core was drawn, read the same margins within 0.5 degrees and gain ratios 0.025 higher.

.. list-table:: Bias, leakage, loop margins and gain ratio
   :header-rows: 1

   * - Corner
     - start_us
     - excess_pa
     - pm_high
     - pm_low
     - pm_reset
     - pm_boost
     - pm_preamp
     - gain_ratio
   * - ss_hot
     - 0.160
     - 0.048
     - 85.69
     - 83.89
     - 80.16
     - 69.81
     - 104.31
     - 31.975
   * - ff_cold_low
     - 0.120
     - 0.066
     - 85.81
     - 84.03
     - 80.83
     - 66.11
     - 99.99
     - 31.971
   * - ff_hot_low
     - 0.128
     - 0.053
     - 85.79
     - 83.91
     - 79.78
     - 67.00
     - 100.81
     - 31.972
   * - ss_bcs
     - 0.120
     - 0.060
     - 85.90
     - 83.93
     - 80.54
     - 66.37
     - 103.42
     - 31.971
   * - ff_wcs
     - 0.152
     - 0.059
     - 85.50
     - 83.94
     - 80.95
     - 69.49
     - 98.72
     - 31.975
   * - sf_logic_low
     - 0.127
     - 0.074
     - 85.62
     - 84.03
     - 81.11
     - 67.53
     - 98.55
     - 31.974
   * - fs_logic_high
     - 0.142
     - 0.060
     - 85.76
     - 83.94
     - 80.32
     - 68.54
     - 101.99
     - 31.974

Margins are in degrees. The OTA's DC gain, from the same loop runs, is in dB:

.. list-table:: OTA DC gain
   :header-rows: 1

   * - Corner
     - standard 0.8 V
     - standard 1.5 V
     - standard 2.25 V
     - fast 0.8 V
     - fast 1.5 V
     - fast 2.25 V
   * - ss_hot
     - 109.9
     - 110.5
     - 96.9
     - 107.3
     - 110.3
     - 100.7
   * - ff_cold_low
     - 110.9
     - 111.6
     - 98.3
     - 109.8
     - 111.6
     - 101.9
   * - ff_hot_low
     - 109.1
     - 110.4
     - 99.4
     - 102.3
     - 109.8
     - 99.4
   * - ss_bcs
     - 111.0
     - 111.6
     - 97.6
     - 109.2
     - 111.2
     - 101.3
   * - ff_wcs
     - 104.4
     - 110.7
     - 98.9
     - 105.6
     - 111.5
     - 104.3
   * - sf_logic_low
     - 105.4
     - 112.4
     - 98.4
     - 107.2
     - 113.0
     - 103.2
   * - fs_logic_high
     - 109.6
     - 110.3
     - 98.0
     - 105.8
     - 110.0
     - 100.4

.. list-table:: Comparator, sample-and-hold and shifters
   :header-rows: 1

   * - Corner
     - threshold_v
     - offset_mv
     - kick_mv
     - droop_uv_per_us
     - pedestal_mv
     - up_ns
     - down_ns
     - gap_ns
     - swing_pct
   * - ss_hot
     - 1.8502
     - 0.5
     - 1.67
     - 0.046
     - 0.002
     - 2.64
     - 1.67
     - 1.25
     - 100.0
   * - ff_cold_low
     - 1.8501
     - 0.5
     - 3.19
     - 0.58
     - 0.008
     - 0.82
     - 0.78
     - 0.80
     - 100.0
   * - ff_hot_low
     - 1.8501
     - 0.5
     - 2.72
     - 2.20
     - 0.004
     - 0.88
     - 0.82
     - 0.96
     - 100.0
   * - ss_bcs
     - 1.8501
     - 0.5
     - 2.09
     - 0.040
     - 0.001
     - 2.84
     - 1.62
     - 0.99
     - 100.0
   * - ff_wcs
     - 1.8501
     - 0.0
     - 5.50
     - 4.19
     - 0.009
     - 0.91
     - 0.86
     - 0.84
     - 100.0
   * - sf_logic_low
     - 1.8502
     - 0.0
     - 4.05
     - 0.33
     - 0.002
     - 2.18
     - 1.31
     - 0.73
     - 100.0
   * - fs_logic_high
     - 1.8501
     - 0.5
     - 2.17
     - 0.051
     - 0.000
     - 1.13
     - 0.93
     - 1.11
     - 100.0

The droop and pedestal columns come from a second run of the hold bench at these crossings with the 2.5 pF hold capacitors and 80 kOhm R_s of commit 6ba9a3e (``signoff sim crossings/crossings.toml hold -j 4`` on 2026-12-21 at 10:51 UTC, 123 core-seconds). The other columns are from the run above, with 2 pF and 100 kOhm, and the sample-and-hold's mismatch runs below were not made again.

The comparator's threshold is read on a 0.1 V/us ramp strobed every microsecond, so it resolves 0.1 V and lands 50 mV above VTH at every corner. Its offset is read on a 0.5 mV/us ramp and resolves 0.5 mV.

Every row that these benches feed is met at every crossing. pm_boost is at least 66.1 degrees, the OTA's gain at least 96.9 dB (ss_hot, standard mode, OUT 2.25 V), the slowest level shift 2.84 ns and the gain driver's break-before-make gap at least 0.73 ns.

The first run, on the schematic core, read 27.16 pA of leakage at ff_cold_low. In the low-gain sweep the operating point at OUT 0.8 V failed under the bench's abstol of 1e-16, ngspice fell back to a transient operating point, and the sweep went on from a solution that met the tolerances only loosely. The same deck swept from 2.25 V down to 0.8 V read 0.0655 pA. The leak bench now sweeps each gain state both ways and prints no figure when the two directions differ by 0.02 pA or more, and at every crossing above they agree within 0.0001 pA.

Mismatch
--------

Runs: ``signoff sim crossings/mismatch.toml compare hold --samples 10 -j 2`` on 2026-12-21 at 05:18 UTC (typ, 495 core-seconds) and with ``--corner slow`` at 05:25 UTC (502 core-seconds). The threshold does not move with matching at the 0.1 V resolution of its ramp (1.8501 V to 1.8502 V in every sample).

.. list-table:: Comparator offset and hold clamps, ten samples
   :header-rows: 1

   * - Sample
     - offset, typ (mV)
     - offset, slow (mV)
     - pedestal, typ (mV)
     - pedestal, slow (mV)
     - droop, typ (uV/us)
     - droop, slow (uV/us)
   * - 1
     - 0.0
     - -0.5
     - 0.167
     - 0.171
     - 0.059
     - 0.042
   * - 2
     - -1.5
     - -2.0
     - 0.609
     - 0.592
     - 0.056
     - 0.040
   * - 3
     - -0.5
     - -1.5
     - 0.134
     - 0.098
     - 0.058
     - 0.038
   * - 4
     - 0.0
     - 0.0
     - 0.597
     - 0.603
     - 0.059
     - 0.040
   * - 5
     - -1.5
     - -2.0
     - 0.801
     - 0.794
     - 0.058
     - 0.037
   * - 6
     - 0.5
     - -0.5
     - 0.758
     - 0.748
     - 0.059
     - 0.040
   * - 7
     - 3.5
     - 2.0
     - 0.308
     - 0.317
     - 0.058
     - 0.040
   * - 8
     - -1.0
     - -1.5
     - 0.729
     - 0.731
     - 0.059
     - 0.042
   * - 9
     - 2.0
     - 1.5
     - 0.393
     - 0.379
     - 0.058
     - 0.040
   * - 10
     - 2.0
     - 1.5
     - 0.555
     - 0.560
     - 0.058
     - 0.039

Without mismatch the pedestal is under 0.01 mV and the offset 0.5 mV at both corners. The hold pedestal is the difference of the two clamps' injections, so matching sets it, but it is the same in every frame of a pixel and leaves with the dark baselines of both regions. The comparator offset moves the trip point by at most 3.5 mV of the 1.0 V threshold, well inside the 0.35 V overrange. The frame bench's late frame rises 0.32 mV a cycle at typ and crosses 12 cycles after one strobe and 20 before the last, so it still trips on the last strobe for offsets from -3.9 mV to +6.5 mV.

The gain switch's charge error was sampled the same way with the drawn core extracted: ``signoff sim crossings/mismatch.toml switch --samples 10 -j 6 --out build/mismatch_x/switch`` on 2026-12-21 from 07:12 to 07:19 UTC, 2055 core-seconds for twenty runs. Each figure is the worse of the two speed modes, which is standard mode in every sample.

.. list-table:: Charge error across the gain switch, ten samples (%)
   :header-rows: 1

   * - Sample
     - typ
     - slow
   * - 1
     - 0.0125
     - 0.0175
   * - 2
     - 0.0102
     - 0.0163
   * - 3
     - 0.0120
     - 0.0173
   * - 4
     - 0.0100
     - 0.0158
   * - 5
     - 0.0099
     - 0.0160
   * - 6
     - 0.0142
     - 0.0190
   * - 7
     - 0.0109
     - 0.0163
   * - 8
     - 0.0101
     - 0.0154
   * - 9
     - 0.0152
     - 0.0204
   * - 10
     - 0.0086
     - 0.0151

Without mismatch the same bench reads 0.0113 % at typ on the extracted core. Matching spreads the figure from 0.0086 % to 0.0204 % over both corners (sigma 0.0020 % at typ and 0.0016 % at slow), against the row's 0.1 %. An earlier run of the schematic core, before the core was drawn, read 0.0492 % to 0.0540 %. The fall to the extracted core's figure has not been traced to one cause.

Sampling cost
-------------

A sampled row costs its bench's run time for each sample at each corner. Ten samples at the three locked corners take about 3,100 core-seconds for the switch bench on the extracted core, 1,000 for compare and 500 for hold, at the run times above. The gain ratio row is already sampled and its thirty runs take about 630 core-seconds.
