Design review
=============

The plan was reviewed before design work by readings that had only the requirements and the plan, each working concrete cases by calculation. Every finding below was fixed in the plan before the circuits were drawn, and no limit was eased. The second table holds cases from a later reading of the plan, each checked against the design as built.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 8 30 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Low-gain frames subtracted a reset sample taken in high gain
     - At 81 nA the plain difference lost 31 times the charge before the reset sample, 5.0 pC or 15 % of full scale
     - high
     - Low-gain frames are rebuilt from both held levels against the pixel's dark baselines, with the reset injection term Q_L from a forced low-gain dark frame
     - frame bench, low-gain frames at 40 nA and 81 nA (function_typ, function)
   * - 2
     - Auto-zero overlapped the comparator input switch
     - With az held while cmp_sel rose, the input capacitor stored the reset level of OUT, the threshold fell to about 0 V and every frame switched gain
     - high
     - az ends two cycles before cmp_sel rises (cycles 51 and 54 in standard mode, 19 and 22 in fast mode)
     - frame bench requires gain_flag 0 on the dark and high-gain frames; the sequencer's self-checking bench asserts on every cycle that az and cmp_sel never overlap (logic_bench), and the planted fault logic_az_late, az released three cycles late, fails it
   * - 3
     - Loop stability was judged only with OUT at VREF
     - S_join's on-resistance rises with OUT, moving its pole-zero pair with the 31 units towards the crossover where the bench never looked
     - high
     - OUT is set to 0.8 V, 1.5 V and 2.1 V by a DC source in series with the bench inductor, and S_join is a transmission gate of at most 150 Ohm at mid-swing at the slow corner
     - loop bench, pm_low at three OUT levels in both speed modes
   * - 4
     - The start-up figure passed a dead bias generator
     - A generator stuck at zero current reached its final value at once and read 0 us
     - high
     - Time is taken from VDD at 99 % against the fast ramp's final current; a final current under half the design value, or ramps that end more than 2 % apart, print the whole run length
     - startup bench at every corner at 0 C and 70 C; the planted fault bias_no_startup removes the start-up device, and a generator released from its dead state then reads the run length (1200 us)
   * - 5
     - Reset switch sized on a misplaced pole, its injection kept 31 times in low gain
     - A 300 Ohm switch left 11 fC to 26 fC on the island, which low gain keeps 31 times (1.1 % to 2.5 % of full scale)
     - high
     - Reset switch up to 1.5 kOhm with an island-side dummy, at most 2 fC on the island; the rest is calibrated per pixel as Q_L
     - frame bench (injection_fc), loop bench pm_reset; in the CI run of 0be5498 the frame bench reads Q_L = 8.1 fC to 10.2 fC over the corners, 0.26 fC to 0.33 fC on the island for each unit, once the reset-level sample stopped kicking the island as reset opened (design notes)
   * - 6
     - Leak and switch figures sat at the solver's default tolerances
     - The 1 pA leak limit equals the default abstol and the 850 aC limit is 31 uV on OUT in low gain
     - medium
     - Leak is a DC sweep at abstol 1e-16 with the island held at VREF through an ammeter; the switch bench runs at reltol 1e-6, vntol 1e-9 and chgtol 1e-20, with abstol 1e-13, which moved either error by under 3 aC from 1e-16 (design notes)
     - leak and switch benches, and their known-answer cases in tests/cases (a planted 1 pA and a planted 850 aC), run by the tests at typ
   * - 7
     - Control-line coupling budget contradicted its own estimate
     - Three uncancelled nets at 0.05 fF and 3.6 V plus S_short reached 690 aC, 0.09 % at the small cap corner
     - medium
     - Every switching net is budgeted at full swing, the gain-control nets run as complementary pairs, at most 0.01 fF uncancelled a net
     - switch bench on the extracted core, with each control net's extracted coupling to the island in the design notes; the planted fault layout_island_unshielded (sj beside the island, 1.9 fF) fails it
   * - 8
     - Booster bandwidth window could not hold pm_boost
     - Boosters crossing at up to 150 MHz met a folding pole of 75 MHz to 150 MHz, leaving about 37 degrees
     - medium
     - Booster unity gain at most 0.4 times the lowest folding or mirror pole of the same speed mode, and their bias follows the speed pin
     - loop bench pm_boost in both speed modes at 0 C and 70 C
   * - 9
     - CI time was underestimated two to three times
     - An 8 MHz analog clock and 2 MHz strobes gave about 130k points a frame
     - medium
     - The clock is a digital source feeding only the co-simulated sequencer, strobes run at 1 MHz, and the frame bench runs its frames as parallel single-frame runs
     - frame bench run times in the README

Cases from a second reading
---------------------------

A later reading of the plan, again by calculation alone, raised two cases. Both held for the plan and both are fixed in the design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 8 30 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The low-gain row removed the dark charge 32 times
     - The high-gain dark difference holds the window's dark and leakage charge at full gain, while a low-gain frame holds it once, so the plan's row came out low by 31 times that charge: 0.2 % of the threshold charge from the dark current alone and 1.6 % with 1 pA of leakage, against 0.1 % across the gain switch
     - high
     - The low-gain row subtracts the difference of the forced low-gain dark frames, which hold the dark charge at low gain, and keeps the high-gain dark reset level for the charge before the reset sample
     - readout tests just below and above the threshold with dark current and 1 pA of leakage, frame bench low-gain frames
   * - 11
     - The signal sample ended on the clock edge that starts reset
     - clamp_s released on the edge that closes the reset switch and releases gain_low, so a late clamp would have followed OUT as it collapsed towards VREF, losing up to 0.5 % of the signal a nanosecond
     - medium
     - clamp_s is released after cycle 3196 and track_s after cycle 3197 (796 and 797 in fast mode), two cycles before reset, and the reset-level sample ends two cycles earlier (clamp_r to 76, track_r to 77) to keep the 390 us spacing. Moving its start too left the reset-level kick on the island as reset opened and, in fast mode, a clamp inside the row read; both are mended in the timing table of the README (design notes)
     - frame bench checks in every run that the samples are 3120 cycles apart and that reset follows the signal sample by at least 100 ns; the sequencer's self-checking bench asserts that clamp_s and then track_s release at least a cycle before rst, gain_low or cmp_sel change (logic_bench)

Review of the first cut
-----------------------

The first cut was read again by three readings (circuits, benches, and logic with CI), with short single-corner runs where a run settled a question, and the plan for the drawn core was read against the sign-off tool's rules. Rows 12 to 21 are the repairs that came of it and rows 22 to 24 the configuration findings. Row 25 is the change of the strobe timing that the CPU budget required, reviewed in the same way. Rows 26 to 28 are the findings of that reading on the sequencer, the flow and the model's noise curve, fixed in the work that followed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 8 30 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Folding sinks at the edge of saturation
     - At ss 3.0 V 70 C the sinks kept 14 mV above their saturation voltage and xcasp_o 16 mV at OUT 2.25 V in fast mode, while the fold level is the difference of two small devices' Vgs (sigma about 8 mV)
     - medium
     - Sinks at five times the reference, the boost_n reference lengthened to raise the fold level and the boost_p reference shortened to lower the top level. At ss 3.0 V 70 C the sinks keep 72 mV (standard) and 65 mV (fast), xcasp_o 143 mV. The booster references double in fast mode instead of growing 2.5 times, which had put xcasn_o in triode at OUT 0.8 V (design notes)
     - loop bench, OTA DC gain at OUT 0.8, 1.5 and 2.25 V in both speed modes at every corner and temperature; crossings ss_hot, ff_hot_low and ff_wcs
   * - 13
     - Bias off centre and cascode branches a small difference
     - The beta multiplier's unit was 4.44 uA at typ, and the cascode branches carried 6.1 uA and 4.25 uA, less than the 10 uA a hold capacitor draws through R_s when its track starts
     - low
     - The rppd is 42.6 um, for 5.00 uA at typ and 4.04 uA at ss 0 C. The sinks take 5 units, so the branches carry 17 uA and 15 uA at typ in standard mode and 44 uA and 40 uA in fast mode. The OUT dip left when a track starts comes from the hold current over the input pair's gm and the feedback factor, not from slewing
     - loop bench pm_boost, noise bench at slow, frame bench settle_reset_uv and settle_signal_uv at each sample instant
   * - 14
     - Coupling estimates that cancel exactly
     - Equal estimates on sh and shb, sj and sjb, rst and rstb cancelled, so charge_error held no uncancelled coupling, and xhold shared sh, which can't be routed like shb
     - medium
     - xhold has its own gate line (sh_mid) from its own inverter in the gain driver. Until the core was drawn each pair carried 0.02 fF against 0.01 fF, the larger on the net that falls at the trip. The drawn core's couplings of each control net to the island are listed in the design notes, and the estimates stay at the integrator level for the wiring outside the core
     - switch bench on the extracted core; the layout fault, a control line beside the island, fails it
   * - 15
     - Size comments without their corner
     - The reset switch read 1.3 kOhm at "the slow corner" and is 1.70 kOhm at ss 3.0 V 70 C
     - low
     - The reset switch is 15 % wider (1.85 um, 1.46 kOhm at ss 3.0 V 70 C) and every resistance in a size comment names its corner and temperature
     - frame bench injection_fc (Q_L), loop bench pm_reset
   * - 16
     - The function rows hardly judged high gain
     - k was fitted on high_1, which therefore read exact, and high_2's flag was not required, so a threshold at 0.5 V would have switched it and still passed
     - high
     - Every frame's gain flag is required. A frame at 0.2 nA is judged and not fitted, each high-gain frame prints its error against the threshold charge, and a frame whose current is set from the corner's capacitors trips on the last strobes. Control edges more than 5 ns off the clock grid fail the frame
     - frame bench (function_typ, function)
   * - 17
     - Loop phase unwrapped through the fixture's resonances
     - A sweep from 1 mHz crosses the 1 GH fixture's two resonances near 1.9 Hz and 5.5 Hz, so a net 360 degrees would have printed 440 for an 80 degree loop
     - medium
     - The margins are measured by wardscan/loop.py from a sweep starting at 100 kHz, with the phase taken from its principal value, and a margin outside 0 to 180 degrees prints no figure. pm_reset also covers the forced low-gain reset
     - loop tests: two-pole loops of 60, 45 and 70 degrees through the bench's own control section, a phase carried through the resonances, missing and garbled files
   * - 18
     - Noise extractor's test too weak, and the hold kT/C counted twice
     - Equal spectra in every file let a wrong weighting, a missing square or swapped files pass, and the tracking spectrum already held the hold capacitor's kT/C that was added again
     - medium
     - The added kT/C term is dropped and the hold switches' noise during the read is a term of its own (the read run with the hold switches on and the top plates held by inductors)
     - noise extractor tests: a different white spectrum in each file, every term and input_e within 1 %, a missing file of each kind
   * - 19
     - Known-answer cases beside the judged figure
     - The planted leak and charge were read from each state's or mode's own figure, with the plant in both at once, so a judged figure that took the wrong state or mode would have passed
     - medium
     - Each case plants in one gain state or speed mode and reads the judged excess_pa or charge_error_pct, then in the other
     - tests of the leak and switch benches
   * - 20
     - Power taken from a frame that was not the worst
     - A frame that switched early stopped strobing, so the comparator and drivers ran less than in a dark frame
     - low
     - The power bench runs a dark fast frame, which strobes all through. The sequencer's own power is not counted, which the bench and the README say
     - power bench (power_fast)
   * - 21
     - Tests skipped when a tool was missing
     - A machine without ngspice or signoff skipped the known-answer cases and passed
     - medium
     - A missing tool fails the test
     - tests
   * - 22
     - The drawn core's configuration could not judge its row
     - In kind analog a row fails while its bench reaches a listed cell with no layout, and a listed parent (ota_core) hid its drawn leaves in the channel's configuration
     - high
     - ota_core is a level that every deck and the frame bench's levels include. Its leaves ota_amp, boost_n, boost_p and ota_switches are the listed cells of both configurations, and the loop deck includes the other blocks' schematics itself
     - signoff run of both configurations in CI
   * - 23
     - A pending row for a met but schematic figure fails CI
     - signoff fails a NAME:spec:ROW entry under which nothing fails
     - medium
     - Such figures would stand under bare keys. The loop probes sit between the drawn leaves at the ota_core level, so every figure of the core comes from its extraction and none needs such a row
     - CI
   * - 24
     - CI would miss 120 minutes on a 2-core machine
     - 7,770 core-seconds already, and two more frames a corner, the model's fast frames and a fault rerunning them reach about 14,300, over the 14,400 that two cores give in 120 minutes
     - high
     - Strobes on a growing spacing (row 25), a 125 ns largest step in the frames, the comparator joined to the loop deck only for its own runs, with cheaper operating points (noopiter, gminfactor 5), Magic's fingers merged into one device each in the netlists that the benches simulate, abstol 1e-13 in the switch bench, and the known-answer cases on schematics
     - clean-clone CI under time: 4,556 core-seconds and 13 min 29 s on 8 cores for commit ccd7373 (README)
   * - 25
     - The 1 MHz strobes set the CI time
     - 387 strobes a standard frame at about 2 core-seconds each were 80 % of a frame's cost
     - medium
     - Strobes every 8 cycles until 128 cycles after reset opens, then 8 for each doubling of the time since, and one at the last slot (3168, or 768 in fast mode): 52 strobes a standard frame and 35 a fast one. A crossing at time t is decided within t/8, so OUT overshoots the threshold by at most 1.0 V times (1/8 + 3.4 cycles/t). The worst case is 152 mV, for a crossing just after the strobe at 128 cycles (about 48 nA on the smallest capacitors), against 142 mV for the 1 MHz strobes and 450 mV of headroom. At 81 nA on the smallest capacitors OUT crosses at 9.45 us and is tripped at 10 us, 104 mV over. A trip on the last strobe asserts gain_low at cycle 3171, ahead of clamp_s at 3180 and the flag latch at 3181, and the units are joined 378 ns after the deciding strobe at every corner
     - frame bench: the late frame trips on the last strobe at every corner, every frame's flag is required, OUT's peak after each trip is printed; the sequencer's self-checking bench models every strobe slot in both speed modes and trips the sequencer from each of them (logic_bench)
   * - 26
     - Force inputs were not registered at frame start
     - force_low raised at cycle 790 of a fast frame set the gain during track_s, after the flag had been latched 0, and releasing force_high mid-frame let a decision held in the comparator's latch from earlier forced frames switch the gain at once
     - medium
     - force_high and force_low are registered at the first edge of each frame, as speed is, and hold for the whole frame. gain_low is loaded there with force_low unless force_high is also high, so force_high wins, and only an accepted trip in a frame without force_high sets it later. The first read after reset now starts at cycle 0, and rst_n is released through two flops
     - sequencer self-checking bench (logic_bench): frames with each force raised and released mid-frame and both forces high. Reading the forces mid-frame as before gives 47,498 failures, force_low winning 31,648, the read from cycle 1 gives 31 and a release without the synchroniser 180,565 (each repair undone in a copy)
   * - 27
     - The flow's default reader rejected the RTL
     - yosys read_verilog stopped at the return in the in_window function
     - medium
     - The function assigns to its own name, so read_verilog -sv and synth complete (416 cells), and the flow reads the RTL with slang, which reads the whole language. Both readers gave equivalent designs in a yosys equivalence run made once outside CI
     - flow bench (flow_violations, flow_setup, flow_hold)
   * - 28
     - The noise curve's stability was unchecked at small photodiodes
     - At 0 pF the feedback factor rises from 0.106 to about 0.52 and the high-gain crossover from about 7 MHz to about 34 MHz, past the boosters' window
     - medium
     - The model's noise curve starts at 1 pF, and the loop bench's high-gain runs are made at 1 pF as well as at 6.4 pF, so pm_high is the worse of the two. A scan of pm_high outside CI, at every corner and both temperatures, gave 57.1 degrees at 0 pF and at least 68 at 0.5 pF, and 1 pF keeps a margin on the row. The model bench prints the model's noise beside the transistor .noise estimate at 1 pF, 6.4 pF and 12 pF
     - loop bench (pm_high at 1 pF), model bench

Review of the drawn core, the model and the logic
-------------------------------------------------

The landed channel was read again by two readings, one of the circuits with the drawn core and its extraction and one of the model, the sequencer, the flow and the tests, with short single-corner runs and single-line slips tried against the tests. Rows 29 to 38 are its findings and row 39 a change to the README that came with them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 8 30 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - The sequencer bench shared its timing table with the RTL
     - The reference model typed the same windows, strobe slots and flag cycles. With the fast-mode flag latch moved from cycle 781 to 770 in both, the last strobe raised gain_low at 771, after the flag was latched, and the bench read 0 failures in 259,325 cycles. cmp_sel moved from 54 to 66, after reset opens, passed too
     - medium
     - Two checks that read only the sequencer's outputs: gain_flag equals gain_low when track_s opens, and cmp_sel rises while rst is still high
     - tests/test_logic.py applies both slips as patches of the RTL and the model (tests/cases/logic_flag_before_last_strobe.patch and logic_cmp_sel_after_reset.patch), which read 2 and 109 failures; the unpatched bench reads 0 (logic_bench)
   * - 30
     - The model's parameter extraction had no known answers
     - A noise density stored in V instead of V², the island capacitance taken as C G instead of C (G - 1), leakage scaled by 1e-12 instead of 1e-15 and the ratio typed in as 32 each passed every test, and the model's noise against the transistor .noise was printed but judged by nothing
     - medium
     - Known-answer tests of every extraction function on synthetic block-run files, each with a missing and a garbled input, and a row of the project's own that holds the model's noise within 10 % of the transistor .noise at 1 pF, 6.4 pF and 12 pF
     - tests/test_blocks.py, in which each slip above was tried on a copy and fails; the model bench's model_noise row
   * - 31
     - Readout and model tests too loose to catch their own slips
     - 20.001 pC was expected within 4 fC where 20.000 pC is right, the injection test's 5 % let 31 for 32 through, and every transfer test had a hold gain of 1 and 1 ps lags, so dropping the R_s C_h lag or multiplying where the read noise divides by the hold gain squared passed. pytest's approx also keeps an absolute tolerance of 1e-12 beside a relative one, which let any femtocoulomb value through
     - low
     - Exact expectations (20e-12 within 1e-17 C, the injection within 0.1 %) with no absolute tolerance, and a case with a hold gain of 0.9 and a 200 ns lag
     - tests/test_readout.py, tests/test_model.py, tests/test_calibration.py and tests/test_noise.py, with both model slips tried on a copy
   * - 32
     - A DC leak sweep settled 28 pA off
     - OUT swept in high gain at 27 C jumped to 28 pA into the island above 1.95 V, while a fresh operating point per level, or a 0 V ammeter on every island terminal, drew under 0.1 pA up to 2.25 V at 27 C and 70 C in both gains
     - low
     - The island is held by the ammeter alone, so its current is judged against abstol, each level is its own operating point, high gain runs to 2.25 V, and the design notes no longer blame the unmerged fingers
     - leak bench and the model's leak deck, with the planted 1 pA cases (tests/test_known_answers.py)
   * - 33
     - Unequal coupling of the units bus in the drawn core
     - units coupled 0.184 fF to sh and 0.023 fF to shb, up to about 0.3 fC, and the island devices' merged diffusion (5.02 um²) was counted again on the reset dummy
     - low
     - The shb drop mirrors sh's across the units strip (0.179 fF and 0.187 fF), units is listed among the island's couplings, and the junction area of every node is printed after extraction (layout/merge_fingers.py --junctions), which shows the island overstated by about 4.6 um²
     - switch bench on the extraction, design notes
   * - 34
     - Finger merge keyed on terminals alone
     - Fingers of unequal width on the same terminals would have been averaged into one device
     - low
     - Finger width and m are in the merge key
     - tests/test_merge_fingers.py with tests/cases/fingers_unequal.spice
   * - 35
     - Settling taken after the sample was fixed
     - The frame bench read OUT at the track's opening, 125 ns after the clamp's release fixed the held level, and at slow it read 1.4 to 3.0 mV on the track's own kick
     - low
     - The settling figures are taken at each clamp's release, and the part that a lit frame adds to its dark frame is printed as a lag of OUT's ramp, which is linear in the signal and taken up by the fitted gain
     - frame bench
   * - 36
     - A fixed ratio in the readout broke continuity
     - Low-gain frames read 0.137 % high at typ and 0.22 % to 0.24 % at slow, and the frame that switches on the last strobe read +1.3 fC at typ and +3.8 fC at slow
     - medium
     - The readout uses the pixel's own ratio, calibrated from a frame forced into low gain against a high-gain frame at the same current, and the late frame's error is a row of the project's own, at most 1 fC at every corner
     - frame bench (late_frame_error), tests/test_calibration.py
   * - 37
     - No frame tripped on the last fast-mode strobe
     - The frame bench runs standard mode alone, and the agreement bench's low-gain currents tripped early
     - medium
     - One of the agreement bench's eight fast currents crosses the threshold between the strobes at cycles 736 and 768 at each cap corner's threshold charge, its flag is required and its join must fall after the last strobe and before the signal sample
     - agreement bench (late_trip_cycle)
   * - 38
     - A schematic fault on a drawn block moved nothing
     - The channel simulates a drawn block's extraction, so a patch of its schematic failed only LVS
     - medium
     - The start-up fault patches the bias generator's layout script, and its schematic with it so that the extraction still builds, and is rebuilt with make extracted
     - bias_no_startup in the channel's and the bias generator's configurations
   * - 39
     - The README did not say what the IP is before its results
     - The block diagram stood only in the datasheet
     - low
     - The README opens with the IP, its block diagram and its table of results
     - README
