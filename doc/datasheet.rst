wardscan charge integrator
==========================

wardscan is one pixel channel of a CT detector tile in IHP SG13G2. It integrates a scintillator photodiode's current of 6 pA to 81 nA over a 400 us frame (2.4 fC to 32.4 pC) onto a 0.85 pF cap_cmim feedback capacitor C, and switches its own gain by 32 when the output passes a threshold 1.0 V above reset. Correlated double sampling holds a reset level and a signal level, and two source followers put them on 5 pF columns, together with a gain flag. A frame sequencer in sg13g2 standard cells runs the frame from an 8 MHz clock. Every analog device is sg13_hv MOS, cap_cmim or rppd, on a 3.0 V to 3.6 V supply over 0 C to 70 C.

Block diagram
-------------

::

   photodiode      +------------ C (1 unit) ------------+
                   +-- 31 units --S_join (T-switch)--+  |
     |             |      S_short (to island in high gain)  |
   island ---------+---[-]                               |
     |   S_rst     |      ota_core ---------- OUT -------+--- comparator --> down_shift --> sequencer
     +-------------+---[+] VREF                 |                                            |
                                                +--R_s--> sample_hold (C_R, C_S) --> followers --> col_r, col_s
   bias_gen --> every block                level_shift and switch_driver <-- sg13g2 buffers <--+

The OTA is a gain-boosted folded cascode with a PMOS input pair. The comparator is an auto-zeroed preamplifier with a StrongARM latch, and a beta-multiplier bias generator with start-up feeds every block. The sequencer's outputs reach the analog blocks through level shifters and non-overlapping switch drivers.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - analog supply vdd
     - 3.0 V to 3.6 V
   * - logic supply vddd
     - 1.08 V to 1.32 V
   * - temperature
     - 0 C to 70 C
   * - clock clk
     - 8 MHz
   * - photodiode current
     - 6 pA to 81 nA, 150 fA dark current
   * - photodiode capacitance
     - 6.4 pF (bench model), 1 pF to 12 pF on the noise curve
   * - frame rate
     - 2500 frames/s (standard) or 10000 frames/s (fast)
   * - references
     - vref 0.8 V, vth 1.8 V, vclamp 1.5 V, each through about 1 kOhm with 10 pF

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - analog supply
   * - vddd
     - supply
     - sequencer and buffer supply
   * - island
     - analog
     - summing node, photodiode cathode
   * - vref
     - reference
     - integrator and hold bottom-plate reference
   * - vth
     - reference
     - comparator threshold
   * - vclamp
     - reference
     - hold-node clamp level
   * - clk
     - digital in
     - sequencer clock
   * - rst_n
     - digital in
     - asynchronous reset, low puts every switch in its reset state at once; the release reaches the logic through two flops
   * - speed
     - digital in
     - 0 standard (400 us frames), 1 fast (100 us frames), sampled at frame start
   * - force_high
     - digital in
     - holds high gain with the comparator ignored and no strobes, sampled at frame start; wins when force_low is also high
   * - force_low
     - digital in
     - joins the units from reset, sampled at frame start
   * - col_r, col_s
     - analog out
     - reset and signal columns of the previous frame, valid at the end of the read
   * - gain_flag
     - digital out
     - 1 when the frame being read switched to low gain

Operation
---------

A frame starts with reset. The reset switch shorts the island to OUT, the 31 units have both plates on the island, and the comparator's preamplifier auto-zeroes on vth. Auto-zero ends two cycles before the comparator input moves from vth onto OUT, and that move happens while reset is still closed, so its kick has settled before the reset level is sampled. When reset opens, the photodiode's charge integrates onto C and C_R tracks OUT through R_s. Each hold capacitor is clamped before its bottom plate leaves vref, and the stored level is referred to vclamp and inverted (bottom-plate sampling).

The comparator is strobed on slots whose spacing grows with the time since reset opened. The sequencer synchronises the decision through two flops and asserts gain_low on the first accepted trip. The gain driver then opens S_short and, after a non-overlap gap, closes S_join, which puts the 31 units across C. The charge on the island is kept, so OUT continues at 1/32 of its high-gain slope. gain_low stays asserted until the next reset. The gain flag is latched, and C_S tracks OUT in the same way as C_R. During the next frame's reset the row-select switches put both followers on their columns, and the columns settle before the read ends.

The speed pin, force_high and force_low are sampled on the first clock edge of a frame and hold for the whole frame, so a change takes effect at the next reset. Fast mode raises the OTA's tail current 2.5 times, doubles the boosters' bias and shortens reset. The current range is the same in both modes, so fast mode carries a quarter of the charge per frame and switches gain above about 9 nA.

Frame timing
------------

Counts are cycles of the 8 MHz clock from the start of a frame. After rst_n is released, the first frame starts on the third rising clock edge. The first frame after a reset has no read.

.. list-table::
   :header-rows: 1

   * - Signal
     - Standard
     - Fast
   * - rst (island to OUT)
     - 0 to 63
     - 0 to 31
   * - az (preamp auto-zero)
     - 0 to 51
     - 0 to 19
   * - cmp_sel (comparator input on OUT)
     - 54 to 3199
     - 22 to 799
   * - read (row select, previous frame)
     - 0 to 31
     - 0 to 19
   * - clamp_r, track_r (reset-level sample)
     - 48 to 76, 56 to 77
     - 21 to 44, 30 to 45
   * - strobe starts, each two cycles long, until the gain switches
     - every 8 cycles from 80, every 16 from 192, 32 from 320, 64 from 576, 128 from 1088, 256 from 2112 to 3136, and 3168
     - every 8 from 48, 16 from 160, 32 from 288, 64 from 544 to 736, and 768
   * - clamp_s, track_s (signal sample)
     - 3180 to 3196, 3182 to 3197
     - 780 to 796, 782 to 797
   * - gain flag latched
     - 3181
     - 781
   * - frame, sample spacing
     - 3200 (400 us), 3120 (390 us)
     - 800 (100 us), 752 (94 us)

Eight strobes fall in each doubling of the time since reset opened, so a current that crosses the threshold at a time t after reset opens is judged within t/8, and OUT passes the threshold by at most 1.0 V times (1/8 + 3.4 cycles/t). The worst case is 0.15 V, within the 0.45 V between the threshold and the top of OUT's range. A trip on the last strobe asserts gain_low three cycles later, ahead of clamp_s and the flag latch. A standard frame has 52 strobes and a fast frame 35. The signal sample ends two cycles before the reset switch closes and the gain switch releases.

Reading a frame
---------------

A frame is read as D = V(col_r) - V(col_s). The reset-level sample is taken in high gain, so a frame that switched is rebuilt from both held levels against the pixel's own dark frames: col_r,dark and D_dark from high-gain dark frames, and col_r,dark,low and D_dark,low from dark frames forced into low gain.

.. list-table::
   :header-rows: 1

   * - Region
     - Charge
   * - high gain (gain_flag 0)
     - Q = k (D - D_dark)
   * - low gain (gain_flag 1)
     - Q = k (R (D - D_dark,low) + (R - 1) (col_r,dark - col_r)) + Q_L

k is the high-gain charge per column volt and R the low-to-high gain ratio, both the pixel's own. Q_L = R k (col_r,dark,low - col_r,dark) is the reset switch's injected charge, which cancels in high gain and is kept R - 1 times in low gain. The reset kT/C charge cancels in both rows. D_dark,low holds the window's dark and leakage charge at low gain, as a lit low-gain frame does, so that charge is removed once.

A pixel is calibrated from four kinds of frame, each averaged over as many frames as the noise requires:

.. list-table::
   :header-rows: 1

   * - Frame
     - Gain
     - Gives
   * - dark
     - high
     - col_r,dark and D_dark
   * - dark, forced low
     - low from reset
     - col_r,dark,low and D_dark,low
   * - lit at a known charge Q_k under the threshold
     - high
     - k = Q_k / (D_k - D_dark)
   * - lit at one current I_c under the threshold, once in each gain
     - high, and low from reset
     - R = (D_c,high - D_dark) / (D_c,low - D_dark,low)

R is taken from the same current in both gains, so it needs no known charge, and it holds the ratio of the drawn array together with the OTA's finite gain in each configuration. A frame forced into low gain is not strobed, so it costs about a quarter of the simulation time of a strobing frame. The frame bench calibrates on 1.8 nA (0.70 pC), the largest of its high-gain currents, and found R from 31.939 (slow) to 31.977 (fast) in the CI run named under Electrical characteristics. Taking the ratio as exactly 32 instead reads a low-gain frame 0.07 % to 0.19 % high.

Electrical characteristics
--------------------------

The figures below are from the clean-clone CI run of commit 0d5f49f on 2026-12-21, which gave SIGNOFF PASS for the channel's configuration and for each drawn block's own, and took 24 min 37 s of wall time and 6,799 core-seconds of CPU on 8 cores. A run of the same commit held to two cores gave the same figures in 60 min 20 s and 6,759 core-seconds. Every row is taken at the typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, 0 C, passives wcs) and fast (ff, 3.6 V, 70 C, passives bcs) corners, at 0 C and 70 C where a row names both, with vddd at 1.2 V, 1.08 V and 1.32 V. Typical is the typical corner, at 27 C or, for a row taken at 0 C and 70 C, at the worse of the two, and worst is the worst over every corner, temperature and mismatch sample. The source says where a figure comes from. Extracted means that every drawn block the bench holds (the OTA core, the capacitor array, the comparator and the bias generator) is simulated from its extraction and every other block from its schematic with estimated wire loads. Model figures come from the channel model with its parameters from block runs made at the same corner on the extracted blocks. The late frame's error is a row of the project's own, and the model's noise against the transistor .noise another.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 14 18

   * - Characteristic
     - Limit
     - Typical
     - Worst
     - At
     - Source
   * - Reconstructed charge error over both gain regions, share of 32.4 pC
     - at most 2 %
     - 0.047 %
     - 0.047 %
     - typ
     - extracted, whole channel with the sequencer
   * - Charge error of the frame that switches on the last strobe, calibrated ratio
     - at most 1 fC
     - 0.39 fC
     - 0.39 fC
     - typ
     - extracted, whole channel with the sequencer
   * - Input-referred noise, high gain, standard mode, 6.4 pF
     - at most 2000 e- (stretch 1200 e-)
     - 1167 e-
     - 1195 e-
     - slow, 70 C
     - extracted, estimate from .noise
   * - OTA phase margin, high gain (6.4 pF and 1 pF photodiode)
     - at least 55 deg
     - 75.5 deg
     - 75.2 deg
     - fast, 70 C
     - extracted
   * - OTA phase margin, low gain
     - at least 55 deg
     - 84.2 deg
     - 84.0 deg
     - fast, 70 C
     - extracted
   * - OTA phase margin in reset
     - at least 45 deg
     - 80.4 deg
     - 80.2 deg
     - slow, 70 C
     - extracted
   * - Gain-boost loop phase margin
     - at least 45 deg
     - 67.6 deg
     - 66.0 deg
     - fast, 0 C
     - extracted
   * - Comparator preamplifier phase margin in auto-zero
     - at least 55 deg
     - 99.9 deg
     - 98.2 deg
     - fast, 0 C
     - extracted
   * - Low-to-high gain ratio under mismatch, 10 samples a corner, untrimmed
     - 31.68 to 32.32
     - 31.961 to 31.996
     - 31.959
     - fast sample 4
     - extracted
   * - Charge error across the gain switch, share of the threshold charge
     - at most 0.1 %
     - 0.011 %
     - 0.017 %
     - slow
     - extracted
   * - Summing-node leakage beyond the photodiode dark current, 70 C
     - at most 1 pA
     - 0.156 pA
     - 0.156 pA
     - typ, 70 C
     - extracted
   * - Summing-node leakage at ff, 3.0 V, 0 C
     - at most 1 pA
     - 
     - 0.156 pA
     - fast, 0, 3.0 C
     - extracted
   * - INL, high gain, share of the region's span
     - at most 0.1 %
     - 0.0062 %
     - 0.0170 %
     - slow
     - model
   * - INL, low gain, share of the region's span
     - at most 0.1 %
     - 0.0061 %
     - 0.0174 %
     - slow
     - model
   * - Model against transistors, held difference at eight fast-mode currents, share of full scale
     - at most 0.5 %
     - 0.053 %
     - 0.057 %
     - slow
     - model and extracted
   * - Model against transistor noise at 1, 6.4 and 12 pF, largest deviation
     - within 10 %
     - 3.7 %
     - 4.0 %
     - fast
     - model and extracted, .noise
   * - Fast-mode supply power
     - at most 3 mW
     - 1.31 mW
     - 1.31 mW
     - typ
     - extracted, sequencer not counted
   * - Bias generator start-up after the supply ramp
     - at most 50 us
     - 0.16 us
     - 0.17 us
     - slow, 70 C
     - extracted

The model bench's parameters at each corner, from the same run:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Typical
     - Slow
     - Fast
   * - feedback capacitor C
     - 856.0 fF
     - 940.9 fF
     - 771.2 fF
   * - capacitor ratio (31 units and C over C)
     - 31.978
     - 31.980
     - 31.976
   * - reset injection kept in low gain (Q_L), standard mode
     - 10.8 fC
     - 13.2 fC
     - 10.8 fC
   * - island capacitance besides the photodiode
     - 347 fF
     - 349 fF
     - 346 fF
   * - least OTA DC gain over OUT levels and modes
     - 98.4 dB
     - 96.3 dB
     - 100.1 dB
   * - comparator trip level (vth 1.8 V)
     - 1.8001 V
     - 1.7999 V
     - 1.7999 V
   * - lowest current that switches gain, standard and fast
     - 2.21 nA, 9.31 nA
     - 2.43 nA, 10.24 nA
     - 1.99 nA, 8.39 nA
   * - R_s C_h lag
     - 209 ns
     - 252 ns
     - 171 ns
   * - hold chain gain, OUT to column
     - 0.9915
     - 0.9918
     - 0.9909
   * - full scale of the held difference (32.4 pC in low gain)
     - 1.174 V
     - 1.068 V
     - 1.302 V
   * - noise at 1 pF, model and transistor .noise
     - 530 e-, 535 e-
     - 532 e-, 536 e-
     - 542 e-, 548 e-
   * - noise at 6.4 pF, model and transistor .noise
     - 1104 e-, 1076 e-
     - 1066 e-, 1040 e-
     - 1180 e-, 1147 e-
   * - noise at 12 pF, model and transistor .noise
     - 1748 e-, 1685 e-
     - 1675 e-, 1618 e-
     - 1880 e-, 1808 e-

The noise figures of the model bench are taken at each corner's own temperature (27 C, 0 C and 70 C). At the typical corner the frame bench fitted k = 0.8637 pC/V, calibrated R = 31.974 and found Q_L = 12.5 fC from its own frames, and rebuilt its low-gain frames to 15.606 pC and 31.605 pC against 15.6 pC and 31.59 pC. The frame that switched on the last strobe read 0.39 fC off at typ, 0.25 fC at slow and 0.18 fC at fast with the calibrated ratio, and 1.10 fC, 1.57 fC and 0.74 fC with the ratio taken as 32.

Typical characteristics
-----------------------

The curves below come from the channel model at the typical corner, with its parameters from the block runs of the model bench in the run named above (`make plots` redraws them from a sign-off run). The model carries OTA gain against OUT level, the reset and join charges, the measured capacitor ratio, the comparator's trip level on the strobe slots, leakage, both sample instants with the integrator's and R_s C_h's lag, and the hold chain's transfer to the columns.

.. image:: transfer.png

The held difference against the charge in the window, in both speed modes. The step is the gain switch. Fast mode's charge ends at 7.6 pC, the largest current over its 94 us window.

.. image:: inl.png

The deviation of the held difference from a least-squares line over each gain region, as a share of that region's span. The INL is set by the bow of the hold chain's followers.

The model does not carry the hold capacitors' droop, OUT's dip when a track starts, or the columns' history from one frame to the next. The agreement row measures what these and every other difference leave on the held difference: at most 0.057 % of full scale, growing with the current to its largest at 81 nA.

.. image:: noise_cpd.png

Input-referred noise in high gain and standard mode against photodiode capacitance, from the model's terms, with the transistor .noise estimate at three capacitances. Both are estimates from .noise, since ngspice has no periodic noise analysis. The curve starts at 1 pF, where the loop bench also runs, because a smaller photodiode raises the loop's feedback factor and crossover (in a scan outside CI, pm_high fell to 57.1 degrees at 0 pF).

Sequencer
---------

The sequencer (rtl/wardscan_seq.sv) is synthesisable SystemVerilog in sg13g2 standard cells on vddd. It decodes every control from one frame counter, one cycle ahead, so every output leaves a register. The comparator's decision passes a two-flop synchroniser and is accepted only after the frame's first strobe has passed it (cycles 84 to 3172 in standard mode, 52 to 772 in fast mode). A decision that arrives later is ignored.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - self-checking bench against a reference model of the timing table, every output on every cycle in both modes (259,325 cycles, 93 frames, 222 resets)
     - 0 failures
   * - reset test in Icarus, unknown or floating outputs after reset (158,640 checks)
     - 0
   * - stock OpenROAD flow, slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, 5 % derate, 125 ns clock
     - 0 routing violations, setup slack 97.65 ns (slow), hold slack 0.202 ns (fast)
   * - cells and area after the flow
     - 468 cells without fillers (31 flip-flops), 5,309 um2 of cells on a 25,805 um2 die

The bench asserts that az and cmp_sel never overlap, that each clamp closes at least a cycle before its track, that clamp_s and then track_s release at least a cycle before rst, gain_low or cmp_sel change, and that the read ends at least a cycle before clamp_r closes. Two further checks read the outputs alone and no timing table, so that a slip typed into both the RTL and the reference model is still caught: gain_flag equals gain_low when track_s opens, and cmp_sel rises while rst is still high. It trips the sequencer from every strobe slot of both modes, on the last strobe and too late, changes speed and the forces mid-frame, raises both forces together, and resets it from every phase of the timing table. The non-overlap of each track switch and its hold switch is made by the switch drivers from transistor delays, below the RTL, so the RTL bench does not judge it. The flow's routing violations are the detailed router's own count. The sequencer's layout was not run through KLayout DRC or LVS, and the flow extracts its parasitics with one rule set for both corners. The constraints time cmp and rst_n as synchronous inputs, with their recovery and removal checks, which is pessimistic for the synchronised cmp.

Drawn blocks
------------

The OTA core, the capacitor array, the comparator and the bias generator are drawn as leaf cells from the PDK's device PCells, each by its own KLayout script in layout/, and every bench that holds one simulates its extraction (capacitance only, each device's fingers merged). Each block is also signed off alone in a configuration of its own with one row: the low-gain phase margin for the OTA core, the gain ratio under mismatch for the array, the preamplifier's phase margin for the comparator and the start-up for the bias generator. In the CI run named above every leaf passed DRC with no error and LVS. The sample-and-hold, the level shifters, the switch drivers and the down-shifter are still schematics with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Area (um2)
     - Content
   * - ota_amp
     - 2455
     - input pair in a common-centroid ABBA array with dummies, folding sinks, cascodes, mirror, tail and bias references, the boosters' compensation capacitors
   * - ota_switches
     - 922
     - reset switch and its dummy, S_short and its half-size dummy, S_join (a T-switch), the hold device; the gain-control nets in complementary pairs, the shb drop mirroring sh's across the units strip
   * - boost_n
     - 209
     - NMOS gain-boost amplifier
   * - boost_p
     - 124
     - PMOS gain-boost amplifier
   * - cap_array
     - 37,045
     - C0 at the centre of a 7 by 5 grid of 32 units and 3 dummies, with the units' centroid on C0's, inside a ring of shorted dummies 8 um deep; the island on the top plates and TopMetal1
   * - comparator_preamp
     - 1678
     - input pair in one row with dummies about its axis, the two 200 fF offset capacitors as mirror images, the auto-zero and input switches, loads and bleeds mirrored
   * - comparator_latch
     - 349
     - StrongARM latch and set-reset latch mirrored about the tail, the cross-coupled nets changing tracks at the axis so that both sides see the same loads
   * - bias_gen
     - 3533
     - beta multiplier with its rppd resistor as one straight bar, NMOS and PMOS mirror rows of single-finger units symmetric about their centres with a dummy at each end, the start-up devices

The drawn leaves take 46,300 um2, so with the sample-and-hold, the shifters and the drivers the channel will exceed its area budget of 0.05 mm2. The array takes most of it, since its pitch and its ring of dummies double the area of its 32 units.

The array's centroid makes a linear gradient of capacitance leave the ratio at exactly 32. The extraction gives the island 1.87 fF to out, 60.7 fF to units (1.96 fF a unit against 1.87 fF on C0, about +0.01 % on the ratio) and 76.3 fF to vss, besides C0 and the 31 units. Its couplings to the gain-control nets in ota_switches are rst 0.0365 fF, rstb 0.0490 fF, sh 0.0260 fF and shb 0.0302 fF.

.. image:: ota_core_layout.png

.. image:: cap_array_layout.png

.. image:: comparator_layout.png

.. image:: bias_gen_layout.png

Rows not met
------------

Every row of the specification is met in the run named above, the stretch noise row included. No row stands in the list of open items.
