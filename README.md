# wardscan

wardscan is an in-pixel charge integrator with automatic gain switching for a CT detector tile in IHP SG13G2. In each 400 us frame a pixel integrates a scintillator photodiode's current of 6 pA to 81 nA (2.4 fC to 32.4 pC) onto a 0.85 pF cap_cmim feedback capacitor. A clocked, auto-zeroed comparator watches the integrator output, and when the output passes a threshold 1.0 V above reset it joins 31 more unit capacitors across the feedback capacitor, cutting the gain by 32 while keeping the summing-node charge. Correlated double sampling stores a reset level and a signal level on two hold capacitors, and two PMOS source followers put them on 5 pF columns. A SystemVerilog frame sequencer runs the frame inside ngspice through d_cosim. Every analog device is sg13_hv MOS, cap_cmim or rppd, on 3.0 V to 3.6 V over 0 C to 70 C. The OTA core, the capacitor array, the comparator and the bias generator are drawn on the PDK's device cells, and every bench that holds one simulates its extraction.

## Block diagram

    photodiode      +------------ C (1 unit) ------------+
                    +-- 31 units --S_join (T-switch)--+  |
      |             |      S_short (to island in high gain)  |
    island ---------+---[-]                               |
      |   S_rst     |      ota_core ---------- OUT -------+--- comparator --> down_shift --> sequencer
      +-------------+---[+] VREF                 |                                            |
                                                 +--R_s--> sample_hold (C_R, C_S) --> followers --> col_r, col_s
    bias_gen --> every block                level_shift and switch_driver <-- sg13g2 buffers <--+

The OTA is a gain-boosted folded cascode with a PMOS input pair. The comparator is an auto-zeroed preamplifier with a StrongARM latch, and a beta-multiplier bias generator with start-up feeds every block. The sequencer's outputs reach the analog blocks through level shifters and non-overlapping switch drivers.

## Results

The table is spec/table.md of the clean-clone CI run (.ci/run) of commit 0d5f49f on 2026-12-21, every bench at every corner, followed by the rows of the four drawn blocks' own configurations (ota_core, cap_array, comparator and bias_gen). Every configuration gave SIGNOFF PASS, and every row of the specification is met, the stretch noise row included. The OTA core, the capacitor array, the comparator and the bias generator are simulated from their extraction (capacitance only, fingers merged) wherever a bench holds them, and the sample-and-hold, level shifters, switch drivers and down-shifter from their schematics with estimated wire loads. signoff's status says "on the schematic" for a row whose bench holds any listed block as a schematic, so the Source column says which parts are extracted and which figures come from the model. Three rows are the project's own: the leakage at the crossing of fast devices, low supply and 0 C, the charge error of the frame that switches gain on the last strobe, read with the pixel's calibrated ratio, and the model's noise against the transistor .noise.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Reconstructed charge error over both gain regions, typical corner, transistors | at most 2 | 0.046962 | % | typ | 0.046962 | 0.046962 | met on the schematic | drawn blocks extracted, sample-and-hold, shifters and drivers schematic |
| Reconstructed charge error over both gain regions, every corner, transistors | at most 2 | 0.046962 | % | typ | 0.0072401 | 0.046962 | met on the schematic | drawn blocks extracted, sample-and-hold, shifters and drivers schematic |
| High-gain input-referred noise, 6.4 pF source, standard mode, with CDS and hold kT/C; estimate from .noise on transistors | at most 2000 | 1194.8 | e- | slow temp=70 | 998.02 | 1194.8 | met on the schematic | drawn blocks extracted, sample-and-hold schematic |
| Stretch: high-gain input-referred noise, 17.4 bits of full-scale charge over noise | at most 1200 | 1194.8 | e- | slow temp=70 | 998.02 | 1194.8 | met on the schematic (stretch) | drawn blocks extracted, sample-and-hold schematic |
| OTA phase margin in high gain, worse of both speed modes, transistors | at least 55 | 75.242 | deg | fast temp=70 | 75.242 | 75.805 | met | extracted |
| OTA phase margin in low gain, worse of both speed modes, transistors | at least 55 | 84.034 | deg | fast temp=70 | 84.034 | 84.327 | met | extracted |
| OTA phase margin in reset through the reset switch, worse of both speed modes, transistors | at least 45 | 80.203 | deg | slow temp=70 | 80.203 | 81.27 | met | extracted |
| Phase margin of the worse gain-boost loop, transistors | at least 45 | 65.961 | deg | fast temp=0 | 65.961 | 69.917 | met | extracted |
| Comparator preamplifier phase margin in auto-zero, transistors | at least 55 | 98.159 | deg | fast temp=0 | 98.159 | 104.87 | met | extracted |
| Low-to-high gain ratio under mismatch, untrimmed, transistors | at least 31.68, at most 32.32 | 31.959 |  | fast sample 4 | 31.959 | 31.998 | met on the schematic | drawn blocks extracted, shifters and drivers schematic |
| Charge error across the gain switch, share of the threshold charge, transistors | at most 0.1 | 0.016588 | % | slow | 0.0090052 | 0.016588 | met on the schematic | drawn blocks extracted, shifters and drivers schematic |
| Summing-node leakage beyond the photodiode dark current at 70 C, transistors | at most 1 | 0.1557 | pA | typ temp=70 | 0.04201 | 0.1557 | met | extracted |
| Integral nonlinearity in high gain, share of full scale, model | at most 0.1 | 0.01704 | % | slow | 0.0040263 | 0.01704 | met on the schematic | model, block runs on the extracted blocks |
| Integral nonlinearity in low gain, share of full scale, model | at most 0.1 | 0.017354 | % | slow | 0.0032905 | 0.017354 | met on the schematic | model, block runs on the extracted blocks |
| Model against transistors on the held output at eight fast-mode currents, share of full scale | at most 0.5 | 0.05693 | % | slow | 0.04575 | 0.05693 | met on the schematic | model, and frames with the blocks extracted |
| Fast-mode supply power, transistors | at most 3 | 1.3088 | mW | typ | 1.3088 | 1.3088 | met on the schematic | drawn blocks extracted, sample-and-hold, shifters and drivers schematic |
| Bias generator start-up after the supply ramp, slowest of the ramps, transistors | at most 50 | 0.17314 | us | slow temp=70 | 0.12982 | 0.17314 | met | extracted |
| Self-checking sequencer bench against its reference model, failures | at most 0 | 0 |  | typ | 0 | 0 | met | RTL in Icarus |
| Sequencer outputs unknown after reset in Icarus | at most 0 | 0 |  | typ | 0 | 0 | met | RTL in Icarus |
| Routing violations of the sequencer after the stock OpenROAD flow | at most 0 | 0 |  | typ | 0 | 0 | met | OpenROAD flow |
| Worst setup slack at slow and fast corners with a 5% derate | at least 0 | 97.649 | ns | typ | 97.649 | 97.649 | met | OpenROAD flow |
| Worst hold slack at slow and fast corners with a 5% derate | at least 0 | 0.2017 | ns | typ | 0.2017 | 0.2017 | met | OpenROAD flow |
| Summing-node leakage at ff 3.0 V 0 C, transistors | at most 1 | 0.1557 | pA | fast temp=0 vdd=3.0 | 0.1557 | 0.1557 | met | extracted |
| Charge error of the frame that switches gain on the last strobe, calibrated low-gain slope, transistors | at most 1 | 0.3869 | fC | typ | 0.1804 | 0.3869 | met on the schematic | drawn blocks extracted, sample-and-hold, shifters and drivers schematic |
| Model against transistor input noise at 1, 6.4 and 12 pF photodiodes, the largest deviation; both estimates from .noise | at least -10, at most 10 | 4.006 | % | fast | 3.51 | 4.006 | met on the schematic | model and .noise, block runs on the extracted blocks |
| OTA phase margin in low gain through the drawn gain switch, worse of both speed modes, extracted core | at least 55 | 84.034 | deg | fast temp=70 | 84.034 | 84.327 | met | extracted (ota_core configuration) |
| Low-to-high gain ratio under mismatch, untrimmed, drawn capacitor array | at least 31.68, at most 32.32 | 31.959 |  | fast sample 4 | 31.959 | 31.998 | met | extracted (cap_array configuration) |
| Comparator preamplifier phase margin in auto-zero, drawn comparator | at least 55 | 98.159 | deg | fast temp=0 | 98.159 | 104.87 | met | extracted (comparator configuration) |
| Bias generator start-up after the supply ramp, slowest of the ramps, drawn bias generator | at most 50 | 0.17314 | us | slow temp=70 | 0.12982 | 0.17314 | met | extracted (bias_gen configuration) |

In the same run every drawn leaf passed DRC with no error and LVS, and the four planted faults failed their rows: bias_no_startup the start-up row in both the channel's and the bias generator's configurations (1200 us, the run's length), layout_island_unshielded the gain-switch charge (0.61 % to 0.91 %), logic_az_late the sequencer bench (454 failures) and followers_well_on_vdd the low-gain INL (0.50 % to 0.57 %). The tests passed (162). The standard frame that switches on the last strobe tripped at cycle 3171 and the fast one at 771 at every corner.

The datasheet (doc/datasheet.rst) gives the block diagram, pins, frame timing, how a frame is read, the electrical characteristics with the model's curves, the sequencer and the drawn blocks. doc/design_review.rst holds the design review's findings with the test that covers each, doc/design_notes.rst each failure met while the channel was built, and doc/crossings.rst the runs at the crossings of the specification's ranges.

## Use

The first command builds the sequencer and the drawn blocks with their extraction, and runs the main job, the frame bench at the typical corner. The second installs the Python packages and runs the tests.

    make frame
    make test

`make signoff` runs every bench of the channel at every corner, as CI does, and CI also runs each drawn block's own configuration (signoff/ota_core.toml, cap_array.toml, comparator.toml and bias_gen.toml). The sign-off is `signoff`, a tool this project needs on the machine, and its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. `make bench BENCH=model` runs one bench at the typical corner (CORNER=slow for another). `make plots` redraws the datasheet's curves from the model bench of the last `make signoff` (MODEL_RUN names another run folder) and the layout plot of each drawn block from the built layout. `make crossings` runs each block's shortest bench at the crossings of the supply, temperature, process and passive ranges, outside CI.

The OpenROAD flow (flow/, benches/flow.py) needs the OpenROAD flow scripts at FLOW_HOME with the ihp-sg13g2 platform, and yosys with read_slang built in.

## Simulation time

The clean-clone CI run of commit 0d5f49f on 2026-12-21, with an empty HOME, took 24 min 37 s of wall time on 8 cores and 6,799 core-seconds of CPU (6,678 s user and 120 s sys from `time`), against a budget of 10,000 core-seconds. A clean-clone run of the same commit held to two cores (`taskset -c 0,1`, so signoff ran two benches at once) gave the same table in 60 min 20 s and 6,759 core-seconds (6,643 s user and 116 s sys), inside CI's 120 minutes. The tests took 84 s of wall time, the four drawn blocks' configurations about 2 minutes together, and the channel's sign-off 1,027 s for its rows and 215 s for its four planted faults. Earlier commits measured from 5,750 to 10,472 core-seconds on different hosts, so the margin depends on the host.

signoff runs as many benches at once as there are cores, and .ci/run has each bench run its own simulations one after another (FRAME_WORKERS, AGREEMENT_WORKERS and MODEL_WORKERS at 1), so that no more runs than cores share the machine.

| Bench, one corner | Runs | Core-seconds |
|---|---|---|
| frame | 9 standard frames of 408 us, 6 of them at reltol 1e-4 | 934 (`signoff sim` at typ while this change was built, four frames at once) |
| agreement | 8 fast frames of 108 us and the model's block runs | 554 (`signoff sim` at typ while this change was built, two frames at once) |
| model | block runs, three noise runs and the model | about 100 (the bench's own block_core_seconds is 90 at typ in the CI run) |
| flow | synthesis to routing of the sequencer, one thread | 245 (CI run of 13d3ef7) |
| logic | the sequencer bench and reset test in Icarus | 30 (`signoff sim` while the bench was built) |

A strobing 408 us standard frame takes 0.36 to 0.49 seconds per simulated microsecond at reltol 1e-4 and about 0.22 at 1e-3, and a frame forced into low gain, which is not strobed, 0.12 to 0.15 (CI run of 0d5f49f, typ). A frame that stops with "timestep too small" is tried again at trtol 1 with a 125 ns, then 23 ns, then 37 ns largest step, and the frame and agreement benches print each frame's attempts. The benches fail a frame with a control edge more than 5 ns off the clock grid.

## Open items

Every row of the specification is met. signoff/pending, which CI prints, lists every row that is not met and every part that is not built, and holds one entry of the project's own, the channel's area: the drawn leaves take 46,300 um2, 37,045 um2 of it the capacitor array with its ring of dummies, so with the sample-and-hold, shifters and drivers still to be drawn the channel will exceed the 0.05 mm2 budgeted for it.

Two figures are met with little room. The stretch noise row reads 1194.8 e- against 1200 e- at slow and 70 C, up from 1181 e- in the CI run of 13d3ef7 with the array's estimated loads, because the drawn array puts 202 fF from the units bus to vss and 76 fF from the island to vss. The late frame's error stays under 1 fC only with its six frames at reltol 1e-4, since at 1e-3 the integration alone moved it by up to 0.5 fC a frame (design notes). The crossings of doc/crossings.rst were run before the array, the comparator and the bias generator were drawn, and were not run again on their extraction.
