Design review
=============

The plan was reviewed before any circuit was designed, again by a second reading of the plan and the specification, and a third time after the first landing, against its results and the changed plan. Each finding below was worked as a failing case. The table gives its severity, the fix taken, and the test or run that covers it now. A cover that is still missing is a row of ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A make-before-break selector puts both channels on the integrator and on their dummies at once, so the signal current bypasses the integrator at every selector edge and fill-in gains nothing.
     - serious
     - Break-before-make handover on one shared edge. One driver node (``s1`` or ``s2`` in ``fillin_core``) opens the outgoing channel's integrator switches and the incoming channel's dummy switches, and the other node closes the rest one non-overlap delay later.
     - The tone bench (rows function_typ and function_corners). The model bench prints the opening skew (row handover, at most 0.5 ns) and the gap (rows selector_gap and selector_gap_max, 5 to 20 ns) from its core's transient.
   * - A shorted dummy does not match the integrator's input, which is about 1/gm_int on each side, so the incoming node steps at every selector edge.
     - serious
     - The dummy is a pair of rppd resistors of about 1/gm_int each with a floating centre, so the channel's CMFB holds its common mode. The integrator's input pair runs in weak inversion from the beta multiplier, whose current is set by an rppd resistor, so gm_int and the dummy track.
     - The model bench prints the ratio of the two impedances as a channel sees them (row dummy_match, 0.9 to 1.1) and the selector-edge widths, which its tones take in. The tone bench.
   * - The held delay may be only a few nanoseconds, and then no residual leaves 20 dB.
     - serious
     - tau_held is measured on the core and the channel is never slowed to enlarge it.
     - The model bench prints tau_held_ns, the selector-edge widths and the kickback widths, and its tones take them in (row fillin_suppression). The tone bench.
   * - Default tolerances and long runs break the tone figures and the CPU cap.
     - serious
     - Gear integration in every whole-circuit bench, each looser setting only with a recorded run at ten times tighter tolerance (reltol 1e-3 in the tone, amp and offset benches, 1e-4 in the model bench's core, and ngspice's default trtol of 7 restored where the sequencer's XSPICE devices would cut it to 1). The tone run steps at up to 50 ns, checked against 10 ns steps, and is written out on a 10 ns grid, held and fill-in as two runs side by side, and each bench's time is recorded.
     - The simulator-floor test in ``tests/test_floor.py``, on the tone bench's settings. The convergence records and bench times in the design failure notes.
   * - The model omits the auxiliary loop's response at the tone frequency.
     - moderate
     - Not built yet.
     - The model and agree benches are pending.
   * - The auxiliary CMFB has two load states.
     - moderate
     - The CMFB is sensed on its own ports so that its loop can be broken, and the loops bench measures both states.
     - The loops bench (row aux_cmfb_pm, the lower of the two states).
   * - The kickback allowance uses up the stretch budget.
     - minor
     - The input pair is 20u/1u with about 48 fF of gate capacitance, which misses the 15 fF budget of the stretch row.
     - The model bench prints kickback_ns and carries the kickback to the stretch row tone_dbc.
   * - The gain reading catches the auxiliary loop's tail.
     - minor
     - Gain is read from 300 us after the step.
     - The amp bench.
   * - A sentence contradicted the timing table.
     - minor
     - The sequencer follows the table. Its reference model asserts that no channel's own edge falls inside its own window.
     - seq_tb (rows seq_bench and seq_reset).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Unequal selector delays to the two channels lengthen one window and shorten the other, and with Gm mismatch this leaves a 200 kHz component that no transistor bench without mismatch sees.
     - serious
     - The model bench measures the selector's delay to each channel (row selector_skew, at most 10 ns) and takes both window lengths from the core.
     - Row selector_skew, and the model's tones (rows fillin_suppression and fillin_101), which take in both windows.
   * - The amp bench had no main-amplifier offset, so it timed little of the auxiliary loop's settling.
     - serious
     - The amp bench gives the main input pair a fixed 5 mV threshold offset (delvto of the inp device), in the polarity that settles slower.
     - Row wake_time.
   * - No configuration of kind analog is planned for the drawn core, so DRC, LVS and extraction are not enforced.
     - serious
     - Not built yet. The drawn core gets a configuration of kind analog, and the core's benches include its extracted netlist.
     - Pending (layout and its configuration).
   * - A noise bench on the whole amplifier in its flat region reads the main amplifier and misses the auxiliary channel.
     - moderate
     - vn_nv is the root-sum-square of one auxiliary channel's noise at F_CH referred to its input, the gain network's and the integrator's, at every corner.
     - Row noise.

Third review
------------

The first landing was reviewed against its own results, and the plan's layout, model and budget parts were changed and reviewed once more. Each case below was worked through the design as it then stood.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The NMOS folding sinks of main_amp and aux_ota run 10 to 40 mV above vdsat, which leaves no room for mismatch, the extraction or the crossings.
     - serious
     - The cascode gate levels were raised and the sinks re-sized, so every saturated device of main_amp, aux_ota, the integrator and cor_ota keeps vds at least 100 mV above vdsat.
     - The headroom bench prints the least margin and names its device (row sat_margin, at least 100 mV, every corner).
   * - The offset-correction loop (auxiliary channel, integrator, cor_ota, main amplifier, gain network) has no stability figure.
     - serious
     - Its loop gain is taken with the choppers static, on a second copy of the circuit closed through the main amplifier and the gain network and broken at cor_ota's inputs by Middlebrook's double injection, so its loading is kept.
     - The loops bench prints aux_loop_pm_deg and f_x_khz (row aux_loop_pm, at least 55 deg). On the drawn core it read 87.0, 87.8 and 85.6 deg with f_x of 5.37, 3.30 and 9.49 kHz at typ, slow and fast, once its drivers and dummy centres were given nodesets.
   * - With en low the main amplifier's first-stage output floats and out sits near 0.7 V at 105 C.
     - moderate
     - Both output devices are held off in power-down, so out rests at ref through the gain network.
     - The pd bench prints pd_out_mv beside idd_na (row pd_current).
   * - The wake-up reference is read while the output still moves at the slow corner.
     - moderate
     - A run with the sense step 300 us later was compared with the bench, and later the extrapolated final value of the shortened bench.
     - The recorded run in the design failure notes.
   * - The tone window opens on the offset loop's settling tail, so the slow corner's fill-in gain read 25.4 dB instead of about 28.3 dB.
     - moderate
     - The window opens at 0.5 ms and the run ends at 1.5 ms.
     - A recorded run with the window 0.5 ms later moved the fill-in gain by 0.14 dB (design failure notes). Rows function_typ and function_corners.
   * - The offset bench simulates a whole wake-up in each of its 24 runs and is the largest share of CI.
     - moderate
     - A start from the mean of the two static chopper states was not settled at the slow corner by 300 us, and a start from the operating point failed at slow. The bench instead runs to 250 us and reads the settled value from the geometric decay of the period means from 110 us, which agreed with a 600 us run's settled value within 0.27 uV over the 8 samples at slow, against a tenth of the stretch margin of 1.7 uV. The amp bench reads its final value the same way and steps at 450 us.
     - The attempt is recorded in the design failure notes. Rows offset and offset_stretch.
   * - The auxiliary input pair's gate capacitance gives a kickback width of 0.54 to 0.62 ns against its 0.15 ns share, and the listed widths explain only half of the fill-in residual.
     - minor
     - The input pair is shorter and wider (lower gate capacitance for the same noise). The residual's make-up is recorded in the design failure notes.
     - The model bench prints kickback_ns on the extraction and carries it to the stretch row tone_dbc.
   * - Probes into the extracted core find no net, because the extraction is flat and renumbered inside.
     - serious
     - The dummy nodes are ports of the multiplexer, so every probed net (channel outputs, dummy nodes, selector driver nodes) is a net of fillin_core's own level. The headroom bench instantiates the cells it probes as schematics.
     - The model bench runs on the extraction at every corner.
   * - The planned layout cannot pass LVS: cap_cmim plates on Metal5 and TopMetal1, no well or substrate taps, and vlogic wells merged with vdd wells.
     - serious
     - Via stacks to TopMetal1 at each capacitor, ntap1 and ptap1 contacts, and an NWell of its own on vlogic for each input inverter's PMOS.
     - DRC and LVS in the configuration of the drawn core, and its planted layout fault (two multiplexer wires exchanged).
   * - A command bench keeps simulating the schematic core, because its netlist holds only the cells of its own list and its deck pastes in the schematic.
     - serious
     - The tone bench lists fillin_core in its cells and fails unless its netlist defines fillin_core flat, with none of the project's own cells inside.
     - The tone bench (rows function_typ and function_corners) and its tests.
   * - One mismatch sample becomes four different cores when a bench differences copies.
     - serious
     - core_offset uses one copy of the core in one transient, whose sense source steps by a PWL edge between a chopping edge of channel 1 and its selection, so both readings come from the same sample.
     - Row core_offset (8 samples at typ, as the locked row draws them) and the project's row core_offset_corners (the same 8 samples at slow and fast), in the configuration of the drawn core.
   * - The CPU budget does not close once the extracted core and the remaining benches are added.
     - serious
     - core_offset is one short copy of the core, and the model bench, which took over the core bench's figures, runs 127.6 us of one copy. The offset bench runs 250 us and the amp bench 700 us, trtol is restored, and the buffer's transient operating point runs 60 us. The CI run of commit 7ce6580 took 30.2 minutes and 217 core-minutes, with each tone run at 10.9 to 15.7 minutes, and the CI runs of this round have taken 23.6 to 34.2 minutes and 167 to 247 core-minutes; the budget is not met and stays on the pending list.
     - Bench times and CI's wall time in the design failure notes.

Fourth review
-------------

The drawn core was reviewed against its netlists, its extraction and its runs, and the plan's changes that followed were reviewed once more. Findings 15, 17 to 19, 26 and 27 changed the main amplifier, the cells' wire loads and the benches, and are done. Findings 20 to 23, 29 and the circuit half of 31 redrew the core from its schematic, mirrored about the axis between the channels, with one tail mirror for both channels, and are done.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15. The main path's flicker noise makes a bump of 60 to 75 nV/rtHz from f_x up to 10 to 16 kHz, while the noise row reads the auxiliary channel alone.
     - serious
     - The pair is 60u/2u and the folding sinks 80u/4u, four times the gate area at the same densities, with the sinks' bias mirror at the same length. The band bench runs .noise of the whole amplifier at its gain of 10 with the offset-correction loop closed and the choppers static, labelled as an estimate.
     - The project's stretch row vn_band_nv (at most 60 nV/rtHz from 100 Hz to 50 kHz), which read 74.8, 80.0 and 67.8 nV/rtHz at typ, slow and fast before the change and 50.8, 51.6 and 49.8 after (design failure notes, The main path's noise above f_x).
   * - 16. The tone bench's step check read the grid after linearize, always 10 ns, so it could not fail, and the floor case stepped at 10 ns without xtrtol.
     - serious
     - The tone deck writes the simulator's own time points from the window start after its run, and the bench fails where a step reaching into the window exceeds the maximum of its .tran line. The floor case runs the tone bench's settings (steps of up to 50 ns written on a 10 ns grid, reltol 1e-3, Gear, xtrtol 7) and applies the same check. The agree bench uses the same check.
     - The step check's tests and the floor test in ``tests/`` (the floor case reads -130.3 dBc). Runs of the tone bench at 10 ns steps at slow and fast moved the fill-in gain by 0.005 and 0.14 dB against a tenth of the margin of 1.22 dB (design failure notes, Bench times).
   * - 17. The headroom bench at fast with vcm 1.0 V, and at fast with 3.0 V, finds no operating point, so the common-mode range is not crossed.
     - moderate
     - The headroom bench falls back to a transient operating point with Gear, as the buffer and noise benches do, and sat_margin runs at vcm 0.8 and 1.0 V at every corner. The headroom bench leaves devices within 150 mV of their vdsat, so the buffer's rows run at both ends too.
     - Row sat_margin at both ends (least 124.8 mV, at fast), and the project's rows buffer_pm_cm and buffer_gbw_cm.
   * - 18. main_amp, the integrator, cor_ota and the bias carry no estimated wire loads.
     - moderate
     - Every internal net of main_amp, the integrator, cor_ota, the bias, the gain network and amp_core carries an estimated wire load as the kit's cparasitic, 0.22 fF/um as the drawn core's extracted nets, with its length beside it. The benches that build the amplifier from its cells carry amp_core's loads.
     - Rows buffer_pm, int_pm, int_cmfb_pm, aux_cmfb_pm and aux_loop_pm at every corner. With the loads the buffer's phase margin at fast reads 60.6 deg against 61.8 before, and int_pm falls by about 4 deg.
   * - 19. Several coverage texts describe the benches wrongly, and the offset bench never judges its fit residual.
     - moderate
     - The texts are corrected (the core_offset row above, the headroom bench's comment on its closed loop, the f_x in the design failure notes). The start-up bench loads each bias output with the blocks it feeds, instantiated from their cells. The offset bench fails when its fit leaves the period means by over 2 uV rms, a tenth of the offset stretch row's 20 uV.
     - The offset bench's tests with a clean and a ringing record (``tests/test_benches.py``), and row startup with the fault startup_open.
   * - 20. Only the input pairs of the core are common-centroid, and intp and intn see unequal coupling.
     - moderate
     - Everything that carries the fill-in signal is mirrored about the axis between the channels: channel 2's multiplexer switches, dummy loads and centres are the mirror images of channel 1's, and the tail, bias and reference mirrors of both channels are interleaved over two rows as the input pairs are. intp and intn each map onto themselves under the mirror.
     - The project's rows coupled_charge and channel_ratio in the model bench, on the extraction that signoff hands it. At typ they read 4.11 fC and 39.9% on the drawing before and 0.24 fC and 1.8% after (design failure notes, Coupling of the clock lines into the signal path), with tests on records of known imbalance (``tests/test_coupling.py``).
   * - 21. The selector lines are unequal and s2 runs beside channel 1's output.
     - moderate
     - The selector's driver sits on the axis, s1 and s2 are mirror spines of equal length, a vss track runs between them and the signal tracks in the multiplexer's channel, and clock and selector nets keep 5 um from the signal nets on Metal3.
     - Row coupled_charge (s2 into o1 read 1.311 against 0.066 fF before, and 0 after) and row selector_skew.
   * - 22. A dummy centre capacitor sits over one device of a matched pair.
     - minor
     - The dummy centres' capacitors sit at the two sides above the folding sinks, over Metal3 wiring only, and the layout script stops if a capacitor would cover a device.
     - The script's check, and the layout picture.
   * - 23. The layout script repeats the schematic's sizes and holds hand-tuned coordinates.
     - serious for upkeep
     - ``layout/fillin_core.py`` reads each device's w, l and nets from ``cells/``, and holds only the finger counts, the devices split into units, the order of each row and the classes of nets. Dummies copy their neighbours, rows are placed from their widths, and spines and tracks are computed from the pins. The crossed-multiplexer fault is planted in the script's pin map.
     - LVS, the fault layout_mux_crossed, and ``tests/test_layout.py``, which compares the drawn devices' w, l, nets and fingers with the cells and fails on a wrong finger count or a missing device. A multiplexer switch at two fingers built and passed DRC and LVS with no coordinate typed (design failure notes, The core redrawn from its schematic).
   * - 24. Two builds of the layout at once fail, because the kit's PCell library writes a fixed file in the temporary folder.
     - moderate
     - Each PCell generation runs with a private temporary folder under ``build/``, and the layout script takes its output folder as an option.
     - A test that runs two builds of the layout at once (``tests/test_layout.py``).
   * - 25. The longest runs started last, after the offset bench's 24 runs.
     - minor
     - The locked file lists the tone, agree and model rows first, so signoff starts those benches first.
     - CI's time, in the design failure notes (Bench times).
   * - 26. A closed-loop noise band with static choppers reads the auxiliary channel's flicker at baseband.
     - serious
     - The band bench reads every generator's own density from the per-device summary of .noise. The auxiliary channel's generators are taken at their density at F_CH and carried to the output by the transfer from a current into the integrator's inputs, and every other generator counts as it is.
     - The band bench's tests (``tests/test_band.py``), whose record has an auxiliary flicker of about 600 nV/rtHz at 100 Hz.
   * - 27. Low-gm/ID or degenerated sinks do not fit the main amplifier's headroom at slow.
     - serious
     - Gate area at unchanged density, since sinks at gm/ID 9.5 left 69 mV at slow. nc is about 17 mV higher, and the budget of o1, nc and the folding nodes at slow and fast is in the cell's comments.
     - Rows sat_margin (132.5 mV at slow, 124.8 mV at fast, at xm6), buffer_pm and vn_band_nv.
   * - 28. The model bench, the agree bench and a model fault at a sampled row would break the CI budget.
     - serious
     - The model bench runs one copy of the extracted core for 127.6 us, whose sense source reverses once and whose selector runs fill-in, holds channel 1 and runs fill-in again within the run. The crossover comes from Gm_aux (the core's run), Gm_cor, gm1 and Cint (small-signal runs of the blocks alone), and the loop gain from an AC run of the main amplifier with its gain network and 20 pF, so the whole amplifier's operating point is never solved. The model fault is aimed at dummy_match, a row of the model bench without samples. CI is budgeted at about 50 minutes on 8 cores.
     - The model bench's crossover against the loops bench's, and its record at ten times tighter tolerance, in the design failure notes. CI's time there too, and the ci_budget row of ``signoff/pending``.
   * - 29. Paired-net ratios cannot see the coupling of a clock line into one side of a pair.
     - moderate
     - The model bench reads the extraction and prints the largest |C(line, p) - C(line, n)| times vdd over the twelve clock and selector lines and the seven differential pairs of the signal path, and the worst difference of a net's total between the channels.
     - The project's rows coupled_charge (at most 0.5 fC) and channel_ratio (at most 10%), with tests on a record of finding 29's case (4.1 fC) and one with c1p 20% over c2p.
   * - 30. A model fault in ``cells/fillin_core.spice`` moves nothing that the model bench simulates, because the drawn core is built from the layout script's own tables.
     - moderate
     - The model's planted fault narrows the integrator's input pair to a quarter of its width, a cell that the model bench simulates as a schematic, so the dummy loads no longer match the integrator's input.
     - The fault integrator_pair_narrow, aimed at row dummy_match.
   * - 31. The channels' Gm mismatch folds inputs near 2 F_CH at first order, so fill-in is worse than held at 2 F_CH + 1 kHz.
     - serious
     - The model takes each channel's Gm in each chopper state and both window lengths from the core and prints the Gm mismatch and the fill-in gain at 101 kHz. Both channels' tails xmt (12u/8u) mirror one reference branch, the cell aux_tail, through a shared gate line decoupled to vdd by two 0.86 pF MIM capacitors, and are drawn interleaved with the reference diode, so their ratio depends on the two xmt alone (0.27% at one sigma from the kit's mismatch).
     - The model's test of e/pi at 2 F_CH + 1 kHz, and the project's stretch row fillin_101 (fill-in no worse than held, 8 samples at each corner). On the extraction at typ the Gm mismatch over the samples went from -4.4 to 4.1% to -0.20 to 0.52%, and fillin_101 from -11.9 to 12.6 dB to 7.8 to 28.7 dB (design failure notes, One tail mirror for both channels). In the CI run of commit 34d9bd0, with the MIM decoupling, the Gm mismatch read -0.68 to 0.31% over the 24 samples and fillin_101 6.1 to 36.6 dB, met at all 24, against 18 of 24 missed in the CI run of 3a59dfd.

Found in use
------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - vlogic and en rising after vdd left the bias off (never at ff, 3.6 V, -40 C).
     - serious
     - en pulls a ratioed node that holds the enable latch disabled while en is low.
     - The start-up bench's late case, and row startup_fast_cold.
