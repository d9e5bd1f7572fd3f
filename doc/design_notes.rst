Design notes
============

Each entry is a failure met while the channel was built and its blocks drawn, with its cause and the fix that went in.

Co-simulation and transient set-up
----------------------------------

Digital clock costs analog time points
   An unloaded 8 MHz digital clock added to an analog-only deck doubled its time points (from 4466 to 9690 in 40 us), which was read as every event becoming an analog breakpoint, and the frame bench was set up as parallel single-frame runs for that reason. In the frame decks, though, the 23 ns largest step set the time points: a frame with no strobes took 18,773 points at 23 ns, 4,402 at 125 ns and 2,794 at 250 ns, and every control edge stayed within 0.2 ns of the clock grid. The frame and power decks now step at most 125 ns, and the strobes set most of a frame's cost.

Integration method
   Under method=trap, runs stopped with "timestep too small" at switch edges, because trap rings on the stiff inner node of every cap_cmim (55 mOhm in series with the plate). Under method=gear a chain of inverters stopped on a 1 ns edge after a flat microsecond with 400 ns steps. The transient benches use gear with a maximum step of 50 ns or less, which the clock's events keep in the channel anyway.

Operating point of the whole channel fails
   gmin and source stepping both failed on the channel and on the smaller ratio and switch decks. A supply ramp from zero then stopped with "timestep too small" in about one run in ten, always at the bias generator's mirror gate, at the moment the generator left its dead state. Transient decks now start with the supplies on, every node at zero but the generator's two mirror gates, which are given their working levels (.ic with uic), so the generator skips its start-up. The startup bench still covers the start-up itself.

First step after uic
   From that state about one sample in ten of the ratio bench stopped at the initial time point. The first step is a tenth of the print step, and a 5 ns print step (0.5 ns first step) cleared all 30 samples at every corner.

Sequencer outputs one nanosecond after the clock
   With d_cosim's default output delay of 1 ns, a third of the fast-corner frames stopped with "timestep too small" exactly 1 ns after a clock edge, whatever the dac_bridge's edge time. The same runs passed with the delay at 0 or 10 ns, so the delay is set to 0 and the outputs change on the clock edge. The cause looks like two event times 1 ns after the edge that differ only by rounding.

Stall at a frame edge at the fast corner
   In the whole sign-off runs, the 0.8 nA frame at the fast corner stopped with "timestep too small" at 402.25 us, one clock edge into the next frame. Its log shows an analog step rejected after the sequencer had taken that clock edge, so that the analog time fell 7 ns behind the co-simulation's. The stall came back at the same edge with largest steps of 50 ns and 37 ns and cleared at 23 ns. A 23 ns step costs 6 % more iterations than 50 ns in a strobing frame, so the frame and power benches now start at 23 ns, and the bench prints each frame's number of attempts.

Frame bench over its time limit in CI
   The CI run of the first landing attempt stopped the fast-corner frame bench at its 60-minute limit, while the stalled frame was on its third attempt. Each ngspice run had been taking two cores, because ngspice sets two OpenMP threads at circuit set-up and ignores OMP_NUM_THREADS, so 18 frames and the other benches asked for more than twice the 8 cores. A second thread saves under 10 % on this circuit. Every deck now sets num_threads to 1 ahead of its analyses.

Trtol under XSPICE
   ngspice cuts trtol from 7 to 1 whenever A devices are present, which made a strobing frame take 50 % more iterations than the same circuit would under the analog default. With trtol 7 the typical and fast-corner frame benches ran through at their first attempt, and two typical-corner runs with the 23 ns step, one at each trtol, read transfer errors of 0.086 % and 0.088 %. At the slow corner, though, four of the six frames stopped with "timestep too small", each 3 ns after a strobe's falling edge, and the 1.8 nA frame stalled again on its first retry. The stalls were repeatable, and the same decks ran past the stall points under trtol 1 and under trtol 3, with trtol 3 taking about a quarter less time than trtol 1. The frame and power decks now run at trtol 3 first, and a run that stalls is tried again at trtol 1 with a 23 ns and then a 37 ns largest step. The comparator's decision into the sequencer showed no glitch at these edges (at most 0.4 mV), so the stall is the analog solver's and not the co-simulation's.

Sequencer path left unexpanded
   A deck that included the top level by path kept $ROOT literally in the d_cosim model, and Icarus then loaded a module with no ports while ngspice only warned. The frame bench now reads the top level into its deck with the path replaced, and a mismatched port count fails the run.

Time reversal messages from the Icarus shim
   After a rejected analog step the shim prints "Error: time reversal". The clock edges are breakpoints, so a rejected step never spans an edge. The frame bench counts these messages and checks in the same run that the two sample instants are exactly 3120 cycles apart and that the signal sample ends at least one cycle before the next reset.

ngspice control language
   In a let or if line, < and > are taken as redirection and write stray files. Decks use lt and gt.

Blocks
------

Level shifter and switch driver cost
   The level shifters, drivers and buffer cells were two thirds of the channel's transistors, and device evaluation was 83 % of the analysis time. The level shifter drives its loads from the cross-coupled pair (six transistors), and the switch driver takes its non-overlap feedback from its own outputs through a short delay.

Island leakage through S_join
   In high gain the units sit on the island through S_short, and S_join's PMOS (well at vdd, gate at vdd, drain at VREF) leaked into them by junction and gate-induced drain leakage: 7.7 pA at typ and 147 pA at the fast corner at 70 C. S_join is now a T-switch. Its middle node is held at VREF while it is open, and the units-side PMOS has its well on the middle node, so the units-side element has no voltage across it. The leak bench reads 0.06 pA at every corner.

Follower noise counted twice
   The first noise estimate took one column's noise twice and read 1540 electrons for the followers, most of it low-frequency noise from the shared bias line. That noise is common to both columns and leaves the difference. The bench now takes the noise of V(col_r) minus V(col_s) with both followers on their columns, which reads about 300 electrons.

OTA gain and boosters
   With the diode-side cascode gates on the booster outputs, the booster's correction leaked through the mirror and the DC gain was 69 dB. The diode-side cascodes are biased from the booster reference diodes at the same current density, giving about 104 dB. The NMOS booster first had 15 degrees of margin because its mirror pole sat near 50 MHz with no compensation. Its mirror length was cut to 1 um and both booster outputs got a cap_cmim, for 60 degrees or more.

OTA noise
   50 uA folding sinks at a gm/Id of 8 gave 46 % of the input noise and 13 nV/rtHz. 40 uA sinks at W/L 6.4 and 2.5 um length with 10 uA cascode branches give about 10 nV/rtHz at typ, still over the 9 nV/rtHz target.

Comparator offset and drift
   A NAND SR latch loaded the StrongARM outputs unequally, depending on the state held, which gave 6 mV of offset and some hysteresis. An inverter now sits on each output ahead of a NOR SR latch, and the offset is 0.5 mV. With the pair fully steered the idle output crept to vdd and the PMOS half of the auto-zero switch leaked into the stored input, drifting 17 mV over a frame at the fast corner. The auto-zero switches are NMOS only with 0.5 uA bleed sinks on the outputs, and the drift is 17 uV.

Sample-and-hold droop and noise
   With the clamp's well at vdd, the hold node near 0 V drooped 17 uV/us at the fast corner and 70 C. The clamp wells sit on vclamp, giving 6.3 uV/us. The first follower noise was 67 uV from mirror noise, small devices' 1/f noise and an unlimited column bandwidth. Larger follower and current-source devices and a 15 kOhm rppd in each column feed give 45 uV to 52 uV. A rppd's l is per segment when b is set, and a first column resistor came out at 79 kOhm for that reason.

Reset-level sample kicked the island as reset opened
   The typical-corner frame bench read Q_L = -751 fC, about 24 fC on the island for each of the 31 units, where the plan budgets at most 2 fC. A 14 us run of the whole channel in high gain and in forced low gain showed the cause. The reset-level clamp and track started together, two cycles before reset opened. The top plate jumped from its held level to VCLAMP and kicked the floating bottom plate, which then discharged through R_s into OUT. With reset closed the island followed OUT, and it was still 4 mV off when reset opened, so about 28 fC on the photodiode capacitance was left to the feedback capacitor (OUT 28.7 mV low in high gain and 1 mV low in forced low gain). Each clamp now closes first, with its bottom plate held at VREF, and the reset-level clamp closes 2 us before reset opens, so its kick on VREF settles before the island is released. The same run then reads 0.32 mV at OUT in high gain. A typical-corner frame bench run at trtol 7 read Q_L = 4.8 fC, and the CI run of 0be5498, at trtol 3, reads 8.1 fC to 10.2 fC over the corners. The first shift of the reset-level sample had also put the fast-mode clamp two cycles inside the row read. The fast-mode read now ends at cycle 19 (2.5 us against 2 us of column settling), and the clamp closes at cycle 21.

Fold level in fast mode
   The first try at more folding-sink headroom kept the booster bias at 2.5 times in fast mode. The fold level grows with the square root of the booster current faster than the sinks' saturation voltage does, so it rose from 0.42 V to 0.65 V and put xcasn_o in triode at OUT 0.8 V (vds 0.151 V against vdsat 0.178 V, ss 3.0 V 70 C). The booster references now only double in fast mode, and the diode-side cascodes are sized between the two modes' current densities.

OTA DC gain after the headroom repair
   The loop bench prints the OTA's open-loop DC gain at OUT 0.8 V, 1.5 V and 2.25 V in both speed modes. In the clean-clone CI run of commit ccd7373, on the extracted core, it reads (dB):

   .. list-table::
      :header-rows: 1

      * - Corner
        - standard 0.8 V
        - standard 1.5 V
        - standard 2.25 V
        - fast 0.8 V
        - fast 1.5 V
        - fast 2.25 V
      * - typ, 0 C
        - 110.4
        - 112.1
        - 97.8
        - 110.4
        - 112.5
        - 102.2
      * - typ, 70 C
        - 109.4
        - 111.0
        - 99.0
        - 105.7
        - 111.0
        - 104.6
      * - slow, 0 C
        - 111.2
        - 111.6
        - 96.0
        - 110.8
        - 111.9
        - 99.7
      * - slow, 70 C
        - 109.9
        - 110.5
        - 96.9
        - 107.3
        - 110.3
        - 100.7
      * - fast, 0 C
        - 105.6
        - 112.0
        - 99.5
        - 107.0
        - 112.7
        - 104.4
      * - fast, 70 C
        - 105.1
        - 110.8
        - 101.0
        - 100.7
        - 111.1
        - 106.8

   The lowest, 96.0 dB, is at the top of the swing at the slow corner, where xcasp_o has the least room. Before the repair a copy of the loop deck on the schematic core read 108.2, 108.7 and 100.2 dB in standard mode and 105.7, 108.1 and 95.0 dB in fast mode at ss 3.0 V 70 C. The crossings' gains are in doc/crossings.rst.

OUT dip when a track starts
   A hold capacitor drawing 10 uA through R_s as its track starts pulls OUT down by about 0.12 V for under a microsecond. Raising the cascode branches from 4 uA to 15 uA moved it only from 126 mV to 115 mV at typ, because it is the hold current over the input pair's gm, divided by the feedback factor, and not slewing. The frame bench prints OUT's settling error at each sample instant. In the CI run of ccd7373, at the slow corner, OUT is still 1.1 mV off at the reset sample and up to 2.6 mV at the signal sample of the dark and high-gain frames, in the same direction, so the difference keeps about 1.3 fC. At the typical and fast corners both are under 0.23 mV.

Missing start-up device not caught by the ramps
   With the start-up device removed, the startup bench still read a pass, because the supply ramps start the generator through the mirror gate's capacitance. The bench now also holds a second generator with its supply already on, released from the dead state, which stays dead without the start-up device and prints the run length.

Drawn blocks
------------

Wire loads in a drawn cell's schematic
   LVS refused the leaves while their schematics held cparasitic wire loads, which it counts as ideal elements that can't be drawn. Loads on wires between the leaves moved to the ota_core level, and the inner loads of each leaf were dropped once it was drawn, since its extraction carries them.

DRC and LVS of the leaves
   The first layouts broke NW.e1 (a well tie too close to the well edge), pSD.b (gaps in the implant between neighbouring PMOS cells), M2.d (via pads under the metal's minimum area), NBL.c (the S_join wells 3.12 um apart against 3.2 um) and M1.b and M2.b (via landings beside device strips). Each was moved or widened in the script. The middle node of S_join came out split, for lack of the metal2 link between its NMOS and PMOS straps.

Island coupling from the dummies' gate wires
   With the four island devices aligned at their tops, the short dummies' gate wires ran down beside the taller devices' island strips, and the extraction gave shb 0.064 fF against sh 0.042 fF and rstb 0.081 fF against rst 0.032 fF. The devices are aligned at their bottoms, so every gate wire drops straight down from one line.

Island coupling of the drawn core
   The extraction of ota_switches gives these couplings to the island: rst 0.0365 fF, rstb 0.0490 fF, sh 0.0260 fF, shb 0.0255 fF, and none for sj, sjb and sh_mid. The pair that switches at the trip leaves 0.0005 fF (about 2 aC). rst and rstb leave 0.0125 fF (45 aC at 3.6 V), which lands in the reset charge Q_L and not in the charge across the gain switch. The island's largest couplings in ota_amp are to tail (12.6 fF), inp (6.4 fF) and fold_o (4.0 fF), none of them a control net. The integrator's estimated control-net couplings stay at 0.02 fF and 0.01 fF a pair for the wiring outside the core.

Extracted fingers
   Magic writes every gate finger as its own device, 90 in ota_amp and 53 in ota_switches, and the benches took 2 to 2.5 times as long as on the schematic (the switch bench 246 core-seconds against 100). Fingers with the same gate, bulk, length, finger width, m and diffusion nets are now merged into one device by layout/merge_fingers.py, whose netlists the benches simulate. The switch bench then takes 94 core-seconds and reads the same 0.0113 %. The merge first keyed on the terminals and length alone, which would have averaged two devices of unequal fingers on the same nets into one; width and m are now in the key, with a test of such a pair.

Units bus beside the sh drop
   In ota_switches the drop of sh ran beside xshort's units strip and shb's did not, so the units bus, which is part of the summing node until S_short opens, coupled 0.184 fF to sh and 0.023 fF to shb. The shb drop is now the mirror image of sh's across the units strip, and the extraction gives 0.179 fF and 0.187 fF. The island's own couplings in ota_switches are then rst 0.0365 fF, rstb 0.0490 fF, sh 0.0260 fF, shb 0.0302 fF (0.0042 fF uncancelled, within the 0.01 fF a net), units 0.0685 fF and out 0.102 fF. The switch bench reads 0.0113 % at typ against 0.0132 % with the old switches on the same array.

Island junction area counted again
   The four island devices have separate diffusions, but Magic puts the area it merges across them on the reset dummy on top of each device's own areas, so the extraction gives the island 6.27 um2 and 59.1 um of junction against 1.67 um2 and 13.9 um drawn. The extraction is left as it is, so the leakage and the island's junction capacitance are overstated by about 4.6 um2, and layout/merge_fingers.py --junctions prints the area and perimeter of every node.

Capacitor array
   The 32 units sit on a 7 by 5 grid at a 27.8 um pitch with C0 in the centre and three dummies inside the grid at (-1, 1), (1, 1) and (0, -2) pitches from it. Those three positions sum to zero, so the centroid of the 32 units lies exactly on C0's, and a linear gradient of capacitance, in x, in y or both, leaves the ratio at exactly 32 whatever its origin (worked with exact fractions on the unit centres in database units by layout/cap_array.py). A quadratic gradient does not cancel, and 0.1 % at 100 um from C0 gives 32.0156 (+0.049 %, worked by hand from the same centres). The grid is ringed by shorted dummies 8 um deep rather than full units, so that every unit sees the same plate edges at 37,045 um2 rather than about 49,800 um2 with a ring of full units. The island is on the top plates, joined on TopMetal1, and its trunk leaves the array over a vss Metal5 strip. The bottom plates are joined on Metal5, and out runs on Metal1 under a vss Metal2 plate, so neither runs over the island's shield. The extraction gives these capacitances from the island besides C0 and the 31 units: 1.872 fF to out, 60.67 fF to units (1.957 fF a unit against 1.872 fF on C0, about +0.01 % on the ratio) and 76.30 fF to vss. Within the array out couples 27.10 fF to vss and none to units, and units 201.78 fF to vss.

Out under a units plate
   Out first ran on Metal3 under a 3 um vss strip on Metal4, beneath a unit, and the extraction gave 0.62 fF from out to units. In high gain that capacitance acts as feedback, and S_short leaves its charge on units at the trip, about 0.6 fC by hand. The extraction counts fringe out to about 9 um, so out now runs on Metal1 under a Metal2 vss plate 9 um each side, and no out to units coupling is extracted.

Units bus load on the island
   Units sits on the island through S_short in high gain. With a Metal4 bus under each row of units, units to vss extracted as 255 fF and the stretch noise read 1201.4 e- at slow 70 C, over the 1200 e- stretch (a single-corner noise run while the array was drawn, whose folder was not kept). Joining the bottom plates with Metal5 bridges brought it to 202 fF and the noise to 1194.9 e-. The estimates on the schematic (120 fF on units and 60 fF on the island) were low, mostly for the plates' own area and edges to the substrate.

Bias generator layout
   The mirror devices are single-finger units in an NMOS row and a PMOS row, each row symmetric about its centre with a dummy at each end. xm2 (k = 4) is eight fingers of the unit's 2 um, and each 0.4-unit output has two fingers. The narrower xm2 fingers raised the unit by 2.1 %, so the rppd was lengthened from 42.6 um to 43.2 um, which gives 5.28 uA out of ibp_sh at typ and 4.25 uA at ss 3.0 V 0 C, as before within 0.4 % (schematic start-up runs).

Start-up fault on the drawn generator
   The channel simulates the generator's extraction, so a fault written as a patch of its schematic moved nothing but LVS. A patch of the layout script alone can't be built either, because make extracted stops when the layout fails LVS. The planted fault therefore drops xs3 from the layout script and the schematic together, and the extraction that the channel simulates has no start-up pull-down.

Comparator layout and its trip point
   The first drawn preamplifier ran az on a routing track beside inp, which gave inp 2.6 fF of coupling to az against 0.7 fF for inn, so the release of az kicked the two stored inputs unequally. az now runs on Metal2 below the substrate tie and couples 0.029 fF to each input. The two preamplifier outputs were first loaded unequally (5.7 fF and 8.8 fF) and now sit side by side between two nbias tracks (9.18 fF and 8.86 fF). In the latch, the q and qb tracks first ran straight across and loaded xa and xb unequally, so both cross-coupled pairs now change tracks at the axis, and xa and xb read 7.59 fF and 7.64 fF. Each of these moved the trip point by a few tenths of a millivolt in runs of a copy of the compare deck with a ramp of 0.075 mV/us, made outside the repository. The compare bench reads an offset of 0.0 mV at typ and slow and 0.5 mV at fast on the extraction, against 0.5 mV at typ on the schematic (single-corner compare runs while the layout was built). One asymmetry is left unexplained: az couples 0.030 fF to d1 and 0.003 fF to d2.

Preamplifier loop judged in two configurations
   The channel's loop bench and the comparator's own configuration include one fixture (benches/preamp_fixture.spice) and one set of ac runs (benches/preamp_runs.spice), and wardscan.loop checks the fixture's copy of the comparator level against spice/comparator.spice. The preamplifier deck keeps the latch as the preamplifier's load. The two decks read 99.935 and 99.933 degrees at typ 0 C, a difference that was not traced and lies in the other outputs of the bias generator and the loop deck's operating-point options.

Resistor body of the bias generator
   Magic extracts the rppd body of the drawn generator as a node of its own, tied off through 1e15 Ohm, so its 5.7 fF to vss does not load ns in the simulation as it does in silicon. The start-up and every row were judged with the extraction as it is.

Benches
-------

Charge across the gain switch misread
   The switch bench first read 0.03 % at typ but 0.23 % at slow and 0.31 % at fast in standard mode, against 0.1 %, and its known-answer case read a planted 850 aC as 0.080 % where 0.100 % was planted. Both faults were in the measurement. An avg measure ends its window at the first time point past the edge, up to a 20 ns step late, and on the low-gain slope that moved a window's mean by about 12 uV, a third of the 31 uV that 850 aC makes on 32 units. Both lines had also been taken against the island level of the high-gain region, but the island moves by OUT's step over the OTA gain (37 uV in standard mode and 21 uV in fast mode at typ), and low gain multiplies that by 32 into 0.12 % of the threshold charge. The bench now linearizes OUT and the island onto a 5 ns grid, fits each region's line by least squares over windows taken by index, and takes each line against its own region's island level. The planted case then reads 0.0996 % in both modes, which is 850 aC on the measured 853.5 fF, and the error is 0.043 % at typ, 0.043 % at slow and 0.044 % at fast (standard mode, single-corner switch bench runs of this change). The circuit was not changed.

Loop bench cost
   Each analysis of the loop deck re-ran the operating point through gmin stepping, and the comparator in the same deck made each one about four times as expensive, so a run took about 200 core-seconds. The comparator now sits in a .if block that joins only for its own runs, each operating point skips the plain Newton attempt and steps gmin by a factor of 5 (noopiter, gminfactor=5), one probed copy of the integrator serves every configuration, and the reset configurations skip the booster probes. A run takes 52 to 63 core-seconds on the unmerged extraction. ngspice names a source inside the nested definition as v.xprobe.v.xint.xota.vp_out.

Frame bench set-up
   From all nodes at zero, the fast corner stalled within the first 0.2 us under trtol 3, at the reference node. The references, island and OUT now start at their reset levels. The grid check first tripped on the asynchronous reset edge at 52 ns, 51.4 ns off the grid, so edges before rst_n is released are not checked. OUT also showed a 1.53 V glitch 50 ps after the initial conditions, so peaks are taken after reset opens. A settling measure with avg failed with "out of interval" on 125 ns steps, so OUT is first interpolated onto a 5 ns grid.

Hold kT/C counted twice
   The noise extractor added 2kT/C for the hold capacitors to a tracking spectrum that already held it, since that .noise run includes R_s and the clamp and track switches. The added term is dropped. The hold switches' noise during the read is a term of its own, from a run with the hold switches on and the top plates held by 1e12 H inductors.

Switch bench tolerance
   At abstol 1e-16 the switch bench took 294 core-seconds on the schematic. At 1e-13 the two errors moved by 1.7 aC and 2.1 aC, under 0.3 % of the limit, and it takes a third of the time, so the bench runs at abstol 1e-13 with reltol 1e-6, vntol 1e-9 and chgtol 1e-20.

Noise bench tracked both hold capacitors
   The noise bench tracked C_R and C_S together through the one R_s, which doubled the load on R_s and narrowed the band through which the OTA's noise reaches a sample (an effective lag of about 500 ns against 210 ns in a frame). The model's noise, with the lag of a frame, read 12 % to 14 % above that bench at 6.4 pF, and put the estimate at fault. C_S is now held while C_R tracks, as in a frame. The worst figure went from 1081 e- (CI run of ccd7373, slow corner at 70 C) to 1204 e- (single-corner noise run at slow), which missed the 1200 e- stretch. The model's noise then agreed with the bench within 2 % at 1 pF, 6.4 pF and 12 pF (model bench at typ).

Stretch noise
   Two changes to the sample-and-hold were run against the 1200 e- stretch, in single-corner runs at the slow corner. R_s at 150 kOhm with 2 pF holds narrowed the OTA's noise band to 1128 e-, but C_S then settled for only about 5 time constants in its 15-cycle track at the slow corner, the frame bench's charge error rose from 0.15 % to 0.46 %, and the model's hold transfer left a 361 uV residual and an INL of 0.088 %. That change was dropped. Holds of 2.5 pF with R_s at 80 kOhm keep R_s C_h and the settling as before and lower the hold kT/C term, giving 1181 e- at 70 C, with the model's INL unchanged (0.017 %) and the frame bench's charge error at 0.23 % at slow. The larger holds draw more charge from OUT when a track starts, so the settling error of OUT at the signal sample grew from 2.6 mV (CI run of ccd7373) to 3.0 mV, and the high-gain slope absorbs most of it.

CPU time of CI under oversubscription
   The clean-clone run of commit 6ba9a3e, with the model, agreement, logic and flow benches in, took 11,317 core-seconds against the 10,000 budget. signoff ran 8 benches at once and the frame and agreement benches ran their frames side by side, up to a load average of 37 on 8 cores, and a bench's CPU time rose by about half (the agreement bench took 847 core-seconds at typ alone and 1,239 beside other runs). .ci/run now has each bench run its simulations one after another, and the run of commit 13d3ef7 gave the same table in 8,087 core-seconds and 24 min 27 s.

Settling read after the held level was fixed
   The frame bench read OUT's settling error when each track opened, but with bottom-plate sampling the held level is fixed when the clamp releases the top plate, a cycle earlier, and at slow the figures read 1.4 mV to 3.0 mV on the track's own kick. They are now taken at each clamp's release. What remains at slow is a part common to every frame of a gain (441 uV at the reset sample and -949 uV at the signal sample of the high-gain dark frame), which the dark frames remove, and a part that grows with the current. The bench prints the second as a lag of OUT's ramp against the frame's dark frame. It reads 39 ns to 50 ns at every reset sample, and 34 ns to 174 ns at the high-gain signal samples, largest at slow, where it grows with the current (82 ns, 102 ns and 174 ns at 0.2 nA, 0.8 nA and 1.8 nA). The high-gain frames' errors against the threshold charge stay within 0.024 % at every corner, so the fitted gain takes up what the lags leave on the held levels (CI run of commit 0d5f49f).

Late frame's error and the simulator's tolerance
   With the pixel's ratio calibrated, the frame that switches on the last strobe still read 1.02 fC at slow with the array's estimated loads, and 0.39 fC at slow and 0.92 fC at fast with the drawn array, against a limit of 1 fC. The same six frames that the figure is read from (the two dark frames, the two high-gain frames, the late frame and the calibration frame) gave -0.23 fC at slow and 0.18 fC at fast at reltol 1e-4 instead of 1e-3, and each frame alone, run at the tighter tolerance among the others at 1e-3, moved the figure by up to 0.5 fC (frame bench runs at slow and fast on copies of this change). The error was the integration's, not the circuit's, so those six frames run at reltol 1e-4, which costs about two thirds more time for each of them. The other three frames stay at 1e-3, since only the function rows read them.

Fault builds sharing the temporary folder
   The first clean-clone run with two layout faults failed the island fault's build, because signoff builds its faults in copies of the tree at once and the kit's PCell library writes each preprocessed module to the temporary folder (via_stack_code_pre.py) and deletes it when loaded. One build deleted the file while the other was loading it. Every KLayout run of the Makefile now has its own temporary folder under build/.

Model
-----

The model and its parameters
   Every parameter of the channel model comes from block runs that the model and agreement benches make at their own corner (wardscan/blocks.py). At the typical corner they gave C = 854.1 fF, a ratio of 31.975, 0.354 fC of reset injection on the island for each unit (Q_L = 11.0 fC), -0.016 % of the threshold charge across the gain switch, 249 fF on the island besides the photodiode, a trip level of 1.7996 V, at least 98.1 dB of OTA gain, an R_s C_h lag of 210 ns, an integrator lag of 56 ns (standard) and 30 ns (fast), and a hold-chain gain of 0.98964 (single-corner model bench run at typ while it was built). The INL is set by the hold chain's bow alone. With that chain made linear the INL falls to 0.0004 % or less at every corner, and infinite OTA gain or zero leakage leave it unchanged.

Planted fault for the model
   A booster left unconnected (both output cascode gates on the booster references) lowered the least OTA gain to 52 dB but moved the INL only to 0.069 % in high gain and 0.011 % in low gain, under the 0.1 % rows, because finite gain shifts each region's slope far more than it bends it. The planted fault is therefore the column followers' n-wells put on vdd instead of on their own sources, which lowers the hold gain to 0.66 and bends it with the held level: 0.451 % in high gain and 0.529 % in low gain in a single-corner model bench run at typ on a patched copy.

Small photodiode never applied in the loop deck
   The loop deck's second photodiode was a .csparam, which makes a vector and not a control variable, so $small_photodiode read empty and its alterparam was skipped. The deck now reads it with $&. A later reset evaluated the .csparam values again, so the fast-mode runs after the "restored" bench value kept 1 pF and read pm_low 71.8 and pm_reset 63.6 degrees. The bench value is now kept in a control variable before the first reset.

OTA input sweep at tight tolerances
   A DC sweep of the OTA input at reltol 1e-6 and 1e-7 failed to converge. The gain against OUT level is taken from a 20 Hz .ac at 15 OUT levels instead, with one operating point for the offset.

Island current misread by the solver
   The 40 pA that the leak bench once read on the unmerged extraction was first put down to its fingers, but the same misreading came back on the merged extraction. At 27 C, operating points in high gain with OUT at 1.95 V and above read about 28 pA into the island, which no device carries. The island was held at VREF through the ammeter and a 1 Ohm resistor, so its current was read from the island's voltage, which the solver judges against reltol (about 0.8 uV at the island), and a state that left 28 pV on the resistor passed as converged. A fresh operating point, reltol 1e-8 and vntol 1e-12 all left the reading unchanged. With a 0 V ammeter on every island terminal the island draws under 0.05 pA up to 2.25 V at 27 C and 70 C in both gains (operating points at typ on the merged extraction). The island is now held by the ammeter alone, so its current is an unknown of its own and is judged against abstol. The leak bench and the model's leak deck take each level from a fresh operating point, and high gain runs to 2.25 V. The readings then sit on a floor of about 0.16 pA at typ and fast and 0.04 pA at slow, all at 70 C, against 0.06 pA from the sweep before. A planted 1 pA reads 1.02 pA in high gain and 0.97 pA in low gain (typ, schematic).

Hold transfer residual
   The hold chain's fitted transfer first left 156 uV of residual. The references had 10 kOhm and 100 nF (a memory of 1 ms from one level to the next) and the levels were unordered. The channel's 1 kOhm and 10 pF references, rising levels and columns emptied to 0 V before each read, as in the frame bench, leave 11 uV at typ. An ac source on vclamp had also made the lag read 8 ns instead of 210 ns, so the ac drive is now on the OUT source alone. The hold and comparator decks first ran on an ideal 5 uA bias and put the columns 11.8 mV away from the frames' levels, so they now use bias_gen.

Integrator lag in fast frames
   The model's held difference drifted to 0.23 % of full scale from the transistor frames at 81 nA in fast mode, because it had no lag of the integrator behind a ramp. That lag is now taken from the phase of the measured noise gain, and the largest difference at typ fell to 0.011 %.

Noise gain near the crossover
   A single-pole noise gain overestimated the OTA's noise near 1 MHz. The model uses the measured complex noise gain, closed again at each photodiode's feedback factor.
