# wardscan

wardscan is an in-pixel charge integrator with automatic gain switching for a CT detector tile in IHP SG13G2. In each 400 us frame a pixel integrates a scintillator photodiode's current of 6 pA to 81 nA (2.4 fC to 32.4 pC) onto a 0.85 pF cap_cmim feedback capacitor. A clocked, auto-zeroed comparator watches the integrator output, and when the output passes a threshold 1.0 V above reset it joins 31 more unit capacitors across the feedback capacitor, cutting the gain by 32 while keeping the summing-node charge. Correlated double sampling stores a reset level and a signal level on two hold capacitors, and two PMOS source followers put them on 5 pF columns. A SystemVerilog frame sequencer runs the frame inside ngspice through d_cosim. Every analog device is sg13_hv MOS, cap_cmim or rppd, on 3.0 V to 3.6 V over 0 C to 70 C.

```
 photodiode      +------------ C (1 unit) ------------+
 (bench)         +-- 31 units --S_join (T-switch)--+  |
   |             |      S_short (to island in high gain)  |
 island ---------+---[-]                               |
   |   S_rst     |      ota_core ---------- OUT -------+--- comparator --> down_shift --> sequencer
   +-------------+---[+] VREF                 |                                            |
                                              +--R_s--> sample_hold (C_R, C_S) --> followers --> col_r, col_s
 bias_gen --> every block                level_shift and switch_driver <-- sg13g2 buffers <--+
```

## Results

The table is spec/table.md of the clean-clone CI run (.ci/run) of commit ccd7373 on 2026-12-21, every bench at every corner, with the last row from the drawn core's own configuration. The OTA core's four drawn leaves are simulated from their extraction (capacitance only, fingers merged), and the other blocks, the capacitor array and the wires between blocks from their schematics with estimated wire loads. signoff's status says "on the schematic" for a row whose bench holds any listed block as a schematic, so the Netlist column says which parts are extracted. No figure comes from the model, which is not built, and rows with no figure stand in signoff/pending. The last row but one is the project's own, the leakage at the crossing of fast devices, low supply and 0 C, kept since the leak bench once misread there (doc/crossings.rst).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Reconstructed charge error over both gain regions, typical corner, transistors | at most 2 | 0.11377 | % | typ | 0.11377 | 0.11377 | met on the schematic | extracted core, other blocks schematic |
| Reconstructed charge error over both gain regions, every corner, transistors | at most 2 | 0.15194 | % | slow | 0.060624 | 0.15194 | met on the schematic | extracted core, other blocks schematic |
| High-gain input-referred noise, 6.4 pF source, standard mode, with CDS and hold kT/C; estimate from .noise on transistors | at most 2000 | 1080.8 | e- | slow temp=70 | 884.8 | 1080.8 | met on the schematic | extracted core, other blocks schematic |
| Stretch: high-gain input-referred noise, 17.4 bits of full-scale charge over noise | at most 1200 | 1080.8 | e- | slow temp=70 | 884.8 | 1080.8 | met on the schematic (stretch) | extracted core, other blocks schematic |
| OTA phase margin in high gain, worse of both speed modes, transistors | at least 55 | 85.686 | deg | typ temp=70 | 85.686 | 85.72 | met on the schematic | extracted core, other blocks schematic |
| OTA phase margin in low gain, worse of both speed modes, transistors | at least 55 | 83.841 | deg | fast temp=70 | 83.841 | 84.141 | met on the schematic | extracted core, other blocks schematic |
| OTA phase margin in reset through the reset switch, worse of both speed modes, transistors | at least 45 | 80.161 | deg | slow temp=70 | 80.161 | 81.179 | met on the schematic | extracted core, other blocks schematic |
| Phase margin of the worse gain-boost loop, transistors | at least 45 | 65.919 | deg | fast temp=0 | 65.919 | 69.808 | met on the schematic | extracted core, other blocks schematic |
| Comparator preamplifier phase margin in auto-zero, transistors | at least 55 | 97.603 | deg | fast temp=0 | 97.603 | 104.31 | met on the schematic | schematic (comparator) |
| Low-to-high gain ratio under mismatch, untrimmed, transistors | at least 31.68, at most 32.32 | 31.955 |  | fast sample 8 | 31.955 | 32.009 | met on the schematic | extracted core, other blocks schematic |
| Charge error across the gain switch, share of the threshold charge, transistors | at most 0.1 | 0.01671 | % | slow | 0.008481 | 0.01671 | met on the schematic | extracted core, other blocks schematic |
| Summing-node leakage beyond the photodiode dark current at 70 C, transistors | at most 1 | 0.060627 | pA | typ temp=70 | 0.048175 | 0.060627 | met on the schematic | extracted core, other blocks schematic |
| Integral nonlinearity in high gain, share of full scale, model | at most 0.1 |  | % |  |  |  | not measured | model, not built |
| Integral nonlinearity in low gain, share of full scale, model | at most 0.1 |  | % |  |  |  | not measured | model, not built |
| Model against transistors on the held output at eight fast-mode currents, share of full scale | at most 0.5 |  | % |  |  |  | not measured | not built |
| Fast-mode supply power, transistors | at most 3 | 1.3007 | mW | typ | 1.3007 | 1.3007 | met on the schematic | extracted core, other blocks schematic |
| Bias generator start-up after the supply ramp, slowest of the ramps, transistors | at most 50 | 0.15995 | us | slow temp=70 | 0.11846 | 0.15995 | met on the schematic | schematic (bias generator) |
| Self-checking sequencer bench against its reference model, failures | at most 0 |  |  |  |  |  | not measured | not built |
| Sequencer outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured | not built |
| Routing violations of the sequencer after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured | not built |
| Worst setup slack at slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured | not built |
| Worst hold slack at slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured | not built |
| Summing-node leakage at ff 3.0 V 0 C, transistors | at most 1 | 0.065623 | pA | fast temp=0 vdd=3.0 | 0.065623 | 0.065623 | met on the schematic | extracted core, other blocks schematic |
| OTA phase margin in low gain through the drawn gain switch, worse of both speed modes, extracted core | at least 55 | 83.841 | deg | fast temp=70 | 83.841 | 84.141 | met | extracted core, other blocks schematic (ota_core configuration) |

In the same run the drawn core passed DRC with no error and LVS on all four leaves (SIGNOFF PASS of signoff/ota_core.toml), both planted faults failed their rows, and the tests passed (74). At the typical corner the frame bench read gain flag 0 on the dark and the three high-gain frames and 1 on the others, k = 0.8633 pC/V and Q_L = 12.8 fC, and the low-gain frames rebuilt to 15.617 pC and 31.627 pC against 15.6 pC and 31.59 pC. The high-gain frames' errors against the threshold charge were 0 (fitted), 0.0054 % and -0.0033 %. The late frame tripped on the last strobe, at cycle 3171, at every corner.

## Use

The first command builds the sequencer and the drawn core with its extraction, and runs the main job, the frame bench at the typical corner. The second installs the Python packages and runs the tests.

    make frame
    make test

`make signoff` runs every bench at every corner, as CI does, and CI also runs the drawn core's own configuration (signoff/ota_core.toml). The sign-off is `signoff`, a tool this project needs on the machine, and its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. `make crossings` runs each block's shortest bench at the crossings of the supply, temperature, process and passive ranges, outside CI, and doc/crossings.rst records those runs and the mismatch runs. `make plots` redraws doc/ota_core_layout.png from the built layout.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | analog supply, 3.0 V to 3.6 V |
| vddd | supply | sequencer and buffer supply, 1.08 V to 1.32 V |
| island | analog | summing node, photodiode cathode |
| vref | reference | 0.8 V, integrator and hold bottom-plate reference |
| vth | reference | 1.8 V, comparator threshold |
| vclamp | reference | 1.5 V, hold-node clamp level |
| clk | digital in | 8 MHz sequencer clock |
| rst_n | digital in | asynchronous reset, low returns every switch to its reset state |
| speed | digital in | 0 standard (400 us frames), 1 fast (100 us frames), sampled at frame start |
| force_high, force_low | digital in | hold high gain (comparator ignored) or low gain (units joined from reset) |
| col_r, col_s | analog out | reset and signal columns, read during the next frame's reset |
| gain_flag | digital out | 1 when the frame being read switched to low gain |

## Drawn core

The OTA core is drawn as four leaf cells by layout/ota_core.py from the PDK's device PCells, and `make layout` writes their GDS under build/layout. spice/ota_core.spice is the level that joins them, with estimated loads on the wires between them, and every deck includes it. Both sign-off configurations list the leaves with their layouts, so every figure of a bench that holds the core is taken on its extraction.

| Leaf | Schematic devices | Area (um2) | Content |
|---|---|---|---|
| ota_amp | 15 | 2455 | PMOS input pair in a common-centroid ABBA array of four pieces a device with a dummy at each end, folding sinks, cascodes, mirror, tail and bias references, the boosters' compensation capacitors |
| ota_switches | 9 | 922 | reset switch and its dummy, S_short and its half-size dummy, S_join (a T-switch) and the hold device on its own gate line; the island on metal1 under a grounded metal2 plate with a substrate-tie line beside it, every control line routed away from it |
| boost_n | 5 | 209 | NMOS gain-boost amplifier |
| boost_p | 5 | 124 | PMOS gain-boost amplifier |

Magic writes every gate finger as its own device. `make extracted` takes its extraction of each leaf and merges the fingers that share gate, bulk, length and diffusion nets into one device (layout/merge_fingers.py), and the benches simulate that netlist, which keeps every parasitic capacitor. The control nets' extracted couplings to the island are in doc/design_notes.rst. doc/ota_core_layout.png shows the four leaves side by side, as `make plots` draws them from the GDS.

![drawn OTA core](doc/ota_core_layout.png)

## Frame timing

Counts are cycles of the 8 MHz clock from the start of a frame.

| Signal | Standard | Fast |
|---|---|---|
| rst (island to OUT) | 0 to 63 | 0 to 31 |
| az (preamp auto-zero) | 0 to 51 | 0 to 19 |
| cmp_sel (comparator input on OUT) | 54 to 3199 | 22 to 799 |
| read (row select, previous frame) | 0 to 31 | 0 to 19 |
| clamp_r, track_r (reset-level sample) | 48 to 76, 56 to 77 | 21 to 44, 30 to 45 |
| strobe starts, each 2 cycles long, until the gain switches | every 8 cycles from 80, every 16 from 192, 32 from 320, 64 from 576, 128 from 1088, 256 from 2112 to 3136, and 3168 | every 8 from 48, 16 from 160, 32 from 288, 64 from 544 to 736, and 768 |
| clamp_s, track_s (signal sample), gain flag latched at 3181 or 781 | 3180 to 3196, 3182 to 3197 | 780 to 796, 782 to 797 |
| frame, sample spacing | 3200 (400 us), 390 us | 800 (100 us), 94 us |

The strobe spacing grows with the time since reset opened, eight strobes to each doubling of it, so that a current crossing the threshold at a time t after reset opens is judged within t/8 and the overshoot stays a fixed share of the 1.0 V threshold. OUT passes the threshold by at most 1.0 V times (1/8 + 3.4 cycles/t): 0.15 V in the worst case, a crossing just after the strobe 128 cycles after reset opens (about 48 nA on the smallest capacitors), and 0.10 V at 81 nA, which crosses 9.4 us after reset opens on the smallest capacitors. Both stay within the 0.45 V between the threshold and the top of OUT's range. The 3.4 cycles allow for the two-stage synchroniser, the gain register, and the shifter and driver, and the frame bench measures 378 ns (3.0 cycles) from the deciding strobe to the joined units. The last strobe starts at 3168 (768), so a trip there asserts gain_low at 3171 (771), ahead of clamp_s at 3180 (780) and the flag latch at 3181 (781). A standard frame has 52 strobes and a fast frame 35.

Each hold capacitor is clamped before its bottom plate leaves VREF, so the clamp charges it from VCLAMP and VREF and not through R_s from OUT. The reset-level clamp closes after the previous frame's read, 2 us before reset opens in standard mode and 1.4 us before in fast mode, so its kick on VREF has settled when the island is released. The signal sample ends two cycles before the reset switch closes and the gain switch releases, and the reset-level sample ends at the same point of its own frame, so the two sample instants are 3120 cycles (390 us) or 752 cycles (94 us) apart.

## Reading a frame

A frame is read as D = V(col_r) minus V(col_s). The reset-level sample is taken in high gain, so a frame that switched is rebuilt from both held levels against the pixel's own dark frames: col_r,dark and D_dark from high-gain dark frames, and col_r,dark,low and D_dark,low from dark frames forced into low gain.

| Region | Charge |
|---|---|
| high gain (gain_flag 0) | Q = k (D - D_dark) |
| low gain (gain_flag 1) | Q = k (32 (D - D_dark,low) + 31 (col_r,dark - col_r)) + Q_L |

k is the high-gain charge per column volt and Q_L = 32 k (col_r,dark,low - col_r,dark) is the reset switch's injected charge kept by low gain. D_dark,low holds the window's dark and leakage charge at low gain, as a lit low-gain frame does, so it is removed once. wardscan/readout.py carries these formulas.

## Simulation time

The clean-clone CI run of commit ccd7373 on 2026-12-21, with an empty HOME, took 13 min 29 s of wall time on 8 cores and 4,556 core-seconds of CPU (4,499 s user and 57 s sys from `time`). A clean-clone run of commit 76e9b20, which changes only documents and comments, gave the same table in 13 min 10 s and 4,705 core-seconds (4,650 s user and 55 s sys). Held to two cores either run's CPU would take about 40 minutes, inside CI's 120, though no run was held to two cores this time. The tests took 106 s of wall time, the drawn core's configuration about a minute, and the channel's sign-off 473 s for its rows and 162 s for the two planted faults.

The frame bench runs its eight frames (dark, forced low-gain dark, 0.8 nA, 1.8 nA, 0.2 nA, the late frame, 40 nA and 81 nA) as parallel single-frame runs of 408 us each, one ngspice thread a run. The late frame's current is set from the cap corner so that it crosses the threshold between the last two strobes. Clock edges that move no analog node set no time point, so the largest step is 125 ns and the strobes set most of the cost. Run alone at the typical corner on the same commit (`signoff sim signoff/wardscan.toml frame --corner typ`, 8 frames on 8 cores), the bench took 878 core-seconds, and with one frame a core each frame's wall time is its CPU time:

| Frame | Strobes | Seconds per simulated us | Core-seconds |
|---|---|---|---|
| strobing all through (dark, high_1 to high_3, late) | 52 | 0.30 to 0.35 | 122 to 143 |
| switching at 30 us and 19 us (low_1, low_2) | 18, 10 | 0.21, 0.17 | 86, 70 |
| forced low gain from reset (dark_low) | 0 | 0.095 | 39 |

In the CI run, with all benches of all corners sharing the cores, a strobing frame took 1.02 s to 1.09 s of wall time per simulated microsecond. Before the strobe spacing grew with time, a frame strobed 387 times and took 1.7 core-seconds per simulated microsecond on the schematic core.

A run that stops with "timestep too small" is tried again at trtol 1 with a 125 ns, then 23 ns, then 37 ns largest step, and the bench prints each frame's attempts. Every frame of the CI run ran through at its first attempt. The Icarus shim reports a time reversal after a rejected analog step: the CI run's 24 frames showed 0 to 3 each (11 in all), and every control edge lay within 0.2 ns of the 125 ns clock grid. The bench fails a frame with a control edge more than 5 ns off the grid, and prints both counts.

## Open items

Every row that is not met yet, and every part that is not built yet, stands in signoff/pending with its reason, and CI prints the list. Open now are the channel model with its INL rows and its agreement with the transistors, the sequencer's self-checking bench, reset test and OpenROAD flow, the planted faults of the model and the logic, and the datasheet. Every transistor row is met.
