Crossings and mismatch
======================

The locked configuration holds every row at three corners, each of which moves process, supply, temperature and passives together. The runs recorded here take the blocks to the crossings of those ranges and through device mismatch, which CI does not run. They use two configurations outside ``signoff/``: ``crossings/crossings.toml`` with its own corners, run by ``make crossings``, and ``crossings/mismatch.toml`` for ten fixed-seed samples at the typical and slow corners. Every block is simulated from its schematic in the crossings, since that configuration lists no layout.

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

Run: ``make crossings`` (``signoff sim crossings/crossings.toml startup leak loop ratio compare hold shifters -j 2 --out build/crossings``) on 2026-12-21 from 05:06 to 05:13 UTC, 818 core-seconds. The loop bench then still swept from 1 kHz, so it was run again with the committed deck (``signoff sim crossings/crossings.toml loop -j 2 --out build/crossings_loop``, 2026-12-21 06:39 UTC, 189 core-seconds), and the margins below are from that run. The two runs agree within 0.13 deg and print the same gains.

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
     - 0.050
     - 0.059
     - 85.42
     - 83.43
     - 79.56
     - 69.47
     - 104.31
     - 31.999
   * - ff_cold_low
     - 0.041
     - 27.16 (see below)
     - 85.50
     - 83.51
     - 80.11
     - 65.35
     - 99.99
     - 32.000
   * - ff_hot_low
     - 0.038
     - 0.058
     - 85.47
     - 83.34
     - 79.05
     - 66.37
     - 100.81
     - 31.999
   * - ss_bcs
     - 0.042
     - 0.060
     - 85.63
     - 83.45
     - 79.90
     - 65.79
     - 103.42
     - 31.999
   * - ff_wcs
     - 0.059
     - 0.058
     - 85.19
     - 83.38
     - 80.27
     - 69.01
     - 98.72
     - 31.999
   * - sf_logic_low
     - 0.049
     - 0.074
     - 85.32
     - 83.49
     - 80.43
     - 66.99
     - 98.55
     - 31.998
   * - fs_logic_high
     - 0.041
     - 0.058
     - 85.48
     - 83.45
     - 79.68
     - 68.03
     - 101.99
     - 31.999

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
     - 110.7
     - 111.6
     - 98.3
     - 109.7
     - 111.6
     - 101.9
   * - ff_hot_low
     - 108.5
     - 110.3
     - 99.4
     - 102.2
     - 109.8
     - 99.4
   * - ss_bcs
     - 111.0
     - 111.6
     - 97.6
     - 109.2
     - 111.3
     - 101.4
   * - ff_wcs
     - 102.9
     - 110.0
     - 98.8
     - 104.8
     - 111.1
     - 104.3
   * - sf_logic_low
     - 105.3
     - 112.4
     - 98.4
     - 107.1
     - 113.0
     - 103.2
   * - fs_logic_high
     - 109.6
     - 110.4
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
     - 0.055
     - 0.000
     - 2.64
     - 1.67
     - 1.25
     - 100.0
   * - ff_cold_low
     - 1.8501
     - 0.5
     - 3.19
     - 0.71
     - 0.000
     - 0.82
     - 0.78
     - 0.80
     - 100.0
   * - ff_hot_low
     - 1.8501
     - 0.5
     - 2.72
     - 2.71
     - 0.004
     - 0.88
     - 0.82
     - 0.96
     - 100.0
   * - ss_bcs
     - 1.8501
     - 0.5
     - 2.09
     - 0.049
     - 0.002
     - 2.84
     - 1.62
     - 0.99
     - 100.0
   * - ff_wcs
     - 1.8501
     - 0.0
     - 5.50
     - 5.20
     - 0.007
     - 0.91
     - 0.86
     - 0.84
     - 100.0
   * - sf_logic_low
     - 1.8502
     - 0.0
     - 4.05
     - 0.41
     - 0.000
     - 2.18
     - 1.31
     - 0.73
     - 100.0
   * - fs_logic_high
     - 1.8501
     - 0.5
     - 2.17
     - 0.066
     - 0.002
     - 1.13
     - 0.93
     - 1.11
     - 100.0

The comparator's threshold is read on a 0.1 V/us ramp strobed every microsecond, so it resolves 0.1 V and lands 50 mV above VTH at every corner. Its offset is read on a 0.5 mV/us ramp and resolves 0.5 mV.

Every row that these benches feed is met at every crossing but one: the leak bench's 27.16 pA at ff_cold_low, which is not the circuit's leakage. In the low-gain sweep at that corner the operating point at OUT 0.8 V failed under the bench's abstol of 1e-16 (dynamic gmin, true gmin and source stepping all failed), ngspice fell back to a transient operating point, and the bench printed the residual charging current of the island's capacitors as leakage. Nothing in the run failed. The same deck with the sweep taken from 2.25 V down to 0.8 V converged at every point and read 0.0655 pA, and the circuit before this change read 0.0655 pA on the unchanged deck at the same corner. The bench must fail a run whose operating point fails; the circuit was not changed for it.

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

The gain switch's charge error was sampled the same way: ``signoff sim crossings/mismatch.toml switch --samples 10 -j 2 --out build/mismatch/switch`` on 2026-12-21 from 06:05 to 06:27 UTC, 2544 core-seconds for twenty runs (127 core-seconds a run). Each figure is the worse of the two speed modes, which is standard mode in every sample.

.. list-table:: Charge error across the gain switch, ten samples (%)
   :header-rows: 1

   * - Sample
     - typ
     - slow
   * - 1
     - 0.0521
     - 0.0513
   * - 2
     - 0.0530
     - 0.0525
   * - 3
     - 0.0536
     - 0.0525
   * - 4
     - 0.0540
     - 0.0527
   * - 5
     - 0.0540
     - 0.0525
   * - 6
     - 0.0504
     - 0.0492
   * - 7
     - 0.0540
     - 0.0524
   * - 8
     - 0.0530
     - 0.0511
   * - 9
     - 0.0514
     - 0.0506
   * - 10
     - 0.0529
     - 0.0512

Without mismatch the same bench reads 0.0549 % at typ and 0.0532 % at slow. Matching spreads the figure by 0.004 % of the threshold charge (sigma 0.0012 %), against 0.045 % of room under the row's 0.1 %, and most of the figure is common to every sample.

Sampling cost
-------------

A sampled row costs its bench's run time for each sample at each corner. Ten samples at the three locked corners take about 3,800 core-seconds for the switch bench, 1,000 for compare and 500 for hold, at the run times above. The gain ratio row is already sampled and its thirty runs take about 630 core-seconds.
