# wardscan

wardscan is an in-pixel charge integrator with automatic gain switching for a CT detector tile in IHP SG13G2. In each 400 us frame a pixel integrates a scintillator photodiode's current of 6 pA to 81 nA (2.4 fC to 32.4 pC) onto a 0.85 pF cap_cmim feedback capacitor. A clocked, auto-zeroed comparator watches the integrator output, and when the output passes a threshold 1.0 V above reset it joins 31 more unit capacitors across the feedback capacitor, cutting the gain by 32 while keeping the summing-node charge. Correlated double sampling stores a reset level and a signal level on two hold capacitors, and two PMOS source followers put them on 5 pF columns. A SystemVerilog frame sequencer runs the frame inside ngspice through d_cosim. Every analog device is sg13_hv MOS, cap_cmim or rppd, on 3.0 V to 3.6 V over 0 C to 70 C.

The datasheet (doc/datasheet.rst) gives the block diagram, pins, frame timing, how a frame is read, the electrical characteristics with the model's curves, the sequencer and the drawn core. doc/design_review.rst holds the design review's findings with the test that covers each, doc/design_notes.rst each failure met while the channel was built, and doc/crossings.rst the runs at the crossings of the specification's ranges.

## Results

The table is spec/table.md of the clean-clone CI run (.ci/run) of commit 13d3ef7 on 2026-12-21, every bench at every corner, with the last row from the drawn core's own configuration. Both configurations gave SIGNOFF PASS, and every row of the specification is met, the stretch noise row included. The OTA core's four drawn leaves are simulated from their extraction (capacitance only, fingers merged), and the other blocks, the capacitor array and the wires between blocks from their schematics with estimated wire loads. signoff's status says "on the schematic" for a row whose bench holds any listed block as a schematic, so the Source column says which parts are extracted and which figures come from the model. The last row but one is the project's own, the leakage at the crossing of fast devices, low supply and 0 C, kept since the leak bench once misread there.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Reconstructed charge error over both gain regions, typical corner, transistors | at most 2 | 0.13349 | % | typ | 0.13349 | 0.13349 | met on the schematic | extracted core, other blocks schematic |
| Reconstructed charge error over both gain regions, every corner, transistors | at most 2 | 0.23022 | % | slow | 0.078232 | 0.23022 | met on the schematic | extracted core, other blocks schematic |
| High-gain input-referred noise, 6.4 pF source, standard mode, with CDS and hold kT/C; estimate from .noise on transistors | at most 2000 | 1180.8 | e- | slow temp=70 | 981.35 | 1180.8 | met on the schematic | extracted core, other blocks schematic |
| Stretch: high-gain input-referred noise, 17.4 bits of full-scale charge over noise | at most 1200 | 1180.8 | e- | slow temp=70 | 981.35 | 1180.8 | met on the schematic (stretch) | extracted core, other blocks schematic |
| OTA phase margin in high gain, worse of both speed modes, transistors | at least 55 | 73.859 | deg | fast temp=0 | 73.859 | 74.826 | met on the schematic | extracted core, other blocks schematic |
| OTA phase margin in low gain, worse of both speed modes, transistors | at least 55 | 83.841 | deg | fast temp=70 | 83.841 | 84.141 | met on the schematic | extracted core, other blocks schematic |
| OTA phase margin in reset through the reset switch, worse of both speed modes, transistors | at least 45 | 80.161 | deg | slow temp=70 | 80.161 | 81.179 | met on the schematic | extracted core, other blocks schematic |
| Phase margin of the worse gain-boost loop, transistors | at least 45 | 65.919 | deg | fast temp=0 | 65.919 | 69.808 | met on the schematic | extracted core, other blocks schematic |
| Comparator preamplifier phase margin in auto-zero, transistors | at least 55 | 97.603 | deg | fast temp=0 | 97.603 | 104.31 | met on the schematic | schematic (comparator) |
| Low-to-high gain ratio under mismatch, untrimmed, transistors | at least 31.68, at most 32.32 | 31.955 |  | fast sample 8 | 31.955 | 32.009 | met on the schematic | extracted core, other blocks schematic |
| Charge error across the gain switch, share of the threshold charge, transistors | at most 0.1 | 0.01671 | % | slow | 0.008481 | 0.01671 | met on the schematic | extracted core, other blocks schematic |
| Summing-node leakage beyond the photodiode dark current at 70 C, transistors | at most 1 | 0.060627 | pA | typ temp=70 | 0.048175 | 0.060627 | met on the schematic | extracted core, other blocks schematic |
| Integral nonlinearity in high gain, share of full scale, model | at most 0.1 | 0.017108 | % | slow | 0.0033056 | 0.017108 | met on the schematic | model, block runs on the extracted core |
| Integral nonlinearity in low gain, share of full scale, model | at most 0.1 | 0.017355 | % | slow | 0.0025947 | 0.017355 | met on the schematic | model, block runs on the extracted core |
| Model against transistors on the held output at eight fast-mode currents, share of full scale | at most 0.5 | 0.05531 | % | slow | 0.04582 | 0.05531 | met on the schematic | model, and frames on the extracted core |
| Fast-mode supply power, transistors | at most 3 | 1.3007 | mW | typ | 1.3007 | 1.3007 | met on the schematic | extracted core, other blocks schematic |
| Bias generator start-up after the supply ramp, slowest of the ramps, transistors | at most 50 | 0.15995 | us | slow temp=70 | 0.11846 | 0.15995 | met on the schematic | schematic (bias generator) |
| Self-checking sequencer bench against its reference model, failures | at most 0 | 0 |  | typ | 0 | 0 | met | RTL in Icarus |
| Sequencer outputs unknown after reset in Icarus | at most 0 | 0 |  | typ | 0 | 0 | met | RTL in Icarus |
| Routing violations of the sequencer after the stock OpenROAD flow | at most 0 | 0 |  | typ | 0 | 0 | met | OpenROAD flow |
| Worst setup slack at slow and fast corners with a 5% derate | at least 0 | 97.649 | ns | typ | 97.649 | 97.649 | met | OpenROAD flow |
| Worst hold slack at slow and fast corners with a 5% derate | at least 0 | 0.2017 | ns | typ | 0.2017 | 0.2017 | met | OpenROAD flow |
| Summing-node leakage at ff 3.0 V 0 C, transistors | at most 1 | 0.065623 | pA | fast temp=0 vdd=3.0 | 0.065623 | 0.065623 | met on the schematic | extracted core, other blocks schematic |
| OTA phase margin in low gain through the drawn gain switch, worse of both speed modes, extracted core | at least 55 | 83.841 | deg | fast temp=70 | 83.841 | 84.141 | met | extracted core, other blocks schematic (ota_core configuration) |

In the same run the drawn core passed DRC with no error and LVS on all four leaves, the four planted faults failed their rows (bias_no_startup the start-up row, layout_island_unshielded the gain-switch charge, logic_az_late the sequencer bench and followers_well_on_vdd both INL rows), and the tests passed (130). The late frame tripped on the last strobe, at cycle 3171, at every corner.

## Use

The first command builds the sequencer and the drawn core with its extraction, and runs the main job, the frame bench at the typical corner. The second installs the Python packages and runs the tests.

    make frame
    make test

`make signoff` runs every bench at every corner, as CI does, and CI also runs the drawn core's own configuration (signoff/ota_core.toml). The sign-off is `signoff`, a tool this project needs on the machine, and its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. `make bench BENCH=model` runs one bench at the typical corner (CORNER=slow for another). `make plots` redraws the datasheet's curves from the model bench of the last `make signoff` (MODEL_RUN names another run folder) and the layout plot from the built layout. `make crossings` runs each block's shortest bench at the crossings of the supply, temperature, process and passive ranges, outside CI.

The OpenROAD flow (flow/, benches/flow.py) needs the OpenROAD flow scripts at FLOW_HOME with the ihp-sg13g2 platform, and yosys with read_slang built in.

## Simulation time

The clean-clone CI run of commit 13d3ef7 on 2026-12-21, with an empty HOME, took 24 min 27 s of wall time on 8 cores and 8,087 core-seconds of CPU (7,982 s user and 105 s sys from `time`), against a budget of 10,000 core-seconds (83 minutes on two cores). A clean-clone run of commit 5b817fd, which adds only the reset test's planted case as a patch file and the patch package, was held to two cores (`taskset -c 0,1`, so signoff ran two benches at once) and gave the same table in 80 min 52 s and 9,319 core-seconds (9,204 s user and 115 s sys), inside CI's 120 minutes. A clean-clone run of the last code commit, 61a8eff, which only moves the frame and agreement benches' shared sequence check into one function, gave the same table on 8 cores in 32 min 7 s and 10,472 core-seconds (10,332 s user and 140 s sys), over the budget. The same work ran about a third slower in that run (the channel's rows took 1,354 s against 998 s, and the tests 118 s against 95 s), so the CPU time of a run varies by about that much with the host, and the margin under 10,000 core-seconds is not held. signoff/pending lists it. The tests took 95 s of wall time, the drawn core's configuration about a minute, and the channel's sign-off 998 s for its rows and 302 s for the four planted faults.

signoff runs as many benches at once as there are cores, and .ci/run has each bench run its own simulations one after another (FRAME_WORKERS, AGREEMENT_WORKERS and MODEL_WORKERS at 1), so that no more runs than cores share the machine. The clean-clone run of commit 6ba9a3e, which ran each bench's simulations side by side, gave the same table but took 11,317 core-seconds in 32 min 17 s, with a load average of up to 37 on 8 cores. Run alone, a bench's wall time is its CPU time, and a strobing 408 us standard frame takes 0.31 to 0.43 seconds per simulated microsecond in the CI run of 13d3ef7.

| Bench, one corner | Runs | Core-seconds |
|---|---|---|
| frame | 8 standard frames of 408 us | about 900 (typ, the frames' own times in the CI run of 13d3ef7) |
| agreement | 8 fast frames of 108 us and the model's block runs | 847 (`signoff sim` at typ on commit 6ba9a3e, alone, 11 runs on 8 cores) |
| model | block runs, three noise runs and the model | 151 (`signoff sim` at typ on commit 6ba9a3e, alone, one run at a time) |
| flow | synthesis to routing of the sequencer, one thread | 245 (CI run of 13d3ef7) |
| logic | the sequencer bench and reset test in Icarus | 30 (`signoff sim` while the bench was built) |

A frame that stops with "timestep too small" is tried again at trtol 1 with a 125 ns, then 23 ns, then 37 ns largest step, and the frame and agreement benches print each frame's attempts. Every frame of the CI run ran through at its first attempt. The Icarus shim reports a time reversal after a rejected analog step: the CI run's 24 standard frames showed 6 in all, and every control edge lay within 0.2 ns of the 125 ns clock grid. The benches fail a frame with a control edge more than 5 ns off the grid.

## Open items

Every row of the specification is met. signoff/pending, which CI prints, lists every row that is not met and every part that is not built, and holds one entry of the project's own: the CPU time of CI, which ranged from 8,087 to 10,472 core-seconds over three clean-clone runs of the same work against the 10,000 budget.
