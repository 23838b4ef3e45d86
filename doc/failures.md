# Design failures and open limits

Each entry gives what failed, its cause and the fix. Figures name the run that gave them: a `signoff sim` run of a bench at a corner, on the schematic.

## The deselected channel's common-mode loop oscillated

The loops bench (`signoff sim signoff/senseamp.toml loops`) read the auxiliary CMFB phase margin as -2.7 deg at typ, -2.1 deg at slow and -3.1 deg at fast, in the deselected state, crossing near 14 MHz. A transient common-mode kick on channel 2 left a 170 mV peak-to-peak ring at 12.6 MHz. The cause is the dummy load: its rppd pair has a floating centre, so a deselected channel's outputs carry almost no common-mode capacitance, while the selected state carries the integrator's 30 pF. A 1 pF cap_cmim from each dummy centre to vss adds common-mode load only. The same bench then read 53.6 deg at typ and 49.2 deg at fast (the lower of the two states), and the selected state was unchanged.

## Operating points of the whole circuit

A deck that started the whole circuit with en high found no operating point, and one that started powered down found none either, because many nodes float with the bias off (integrator inputs, channel outputs, dummy islands). The whole-circuit benches now ramp the supplies from zero, where the operating point is trivial, and raise en after the ramp through the bias's own start-up (the ramp itself is described under the start-up of the transients below). They also set `rshunt=1e12`, which moves no figure that they print (1.4 pA into a 1.4 V node, equal on both sides of every differential pair). The loop-gain benches keep a plain operating point, because rshunt stopped the buffer's from converging.

## One co-simulation a run

A deck with four copies of the sequencer failed: ngspice holds one Icarus co-simulation a run, and the other three instances came up with no ports ("mismatched XSPICE/co-simulator input counts: 3/0"). The core bench now runs one sequencer for its four copies of the core, and its held copies take sel from a fixed low level through the same output resistance.

## Saved vectors

The first core bench saved every node of four cores and reached ngspice's 4 GB data limit. Every transient bench now saves only the vectors that it writes.

## Run time of the whole-circuit benches

At reltol 1e-5 with gear integration, one tone run (1.25 ms at a step of at most 10 ns) took over 17 minutes of CPU at typ, and the amp bench over 14 minutes for 1.1 ms, against the cap of 10 minutes a run. The amp and offset benches then moved to reltol 1e-4 (their present settings are under Bench times). The fill-in tone run needed three more attempts:

| Attempt | Fill-in run, CPU | Fill-in gain at typ | Outcome |
|---|---|---|---|
| reltol 1e-4, step at most 10 ns | 632 s in the CI run of 3a328bc (624 s slow, 629 s fast) | 27.66 dB | over the cap |
| reltol 1e-4, step at most 50 ns, with a breakpoint every 10 ns in the window only | 480 s (465 s slow, 469 s fast) | 25.64 dB | rejected: ngspice restarts at first order at every breakpoint, and the figure moved by 2 dB |
| reltol 1e-3, step at most 10 ns | 397 s on a lightly loaded machine | 27.77 dB | kept |

Each convergence record below is one netlist run at the bench's own reltol and again at ten times tighter tolerance, with everything else equal. The tone bench runs at reltol 1e-3: at typ it read 27.774 dB, against 27.663 dB at reltol 1e-4 in the CI run of 3a328bc, so it moved by 0.11 dB against a tenth of the margin of 0.77 dB. The simulator-floor test then read -124 dBc at reltol 1e-3 with 10 ns steps and without xtrtol; it now runs the tone bench's own settings (steps of up to 50 ns written on a 10 ns grid, reltol 1e-3, Gear, xtrtol 7) with the same check of the simulator's own steps, and reads -130.3 dBc (`ngspice -b tests/cases/floor.sp`, commit 1ac3b70). The rows below are the earlier steps, from 1e-4 to 1e-5:

| Bench, corner | Figure | reltol 1e-4 | reltol 1e-5 | Moved | Tenth of the margin |
|---|---|---|---|---|---|
| tone, typ, before the supply ramp was lengthened | fillin_gain_db | 27.838 dB | 27.852 dB | 0.014 dB | 0.78 dB |
| offset, typ, sample 6 | vos_uv | -3.008 uV | -2.891 uV | 0.12 uV | 9.7 uV (1.7 uV on the stretch row) |
| amp, typ | t_wake_us | 294.25 us | 294.25 us | 0 | 20.6 us |
| amp, typ | idd_ua | 88.033 uA | 88.033 uA | 0.000 uA | 1.2 uA |

The tone figures are from `signoff sim signoff/senseamp.toml tone --corner typ` and from the same deck bodies run by benches/tone.py at reltol 1e-5 in a scratch folder. The offset figures are from `signoff sim signoff/senseamp.toml offset --corner typ` (sample 6) and from that sample's own deck at reltol 1e-5, and the amp figures likewise from `signoff sim signoff/senseamp.toml amp --corner typ` and its deck at reltol 1e-5.

## Start-up of the transients

The first whole-circuit transients started with `uic`, and the core bench then stopped at 10 ps with a timestep too small at the slow and fast corners. A 2 us supply ramp stopped the amp bench at the slow corner, and a 10 us ramp with the input common mode already up stopped it at typ, both near the node ref. The benches now ramp vdd, vlogic and the input common mode together over 10 us, and raise en at 12 us.

The start-up bench, once its bias fed the blocks' own inputs and the bias and main amplifier carried their wire loads, stopped at slow in the CI run of commit 92cccc0 with a timestep too small at 157 us of its slow supply ramp, at the enable input ens behind its 2 kOhm source (`signoff sim signoff/senseamp.toml startup --corner slow` gave the same). The earlier run at slow, before the wire loads and the larger main amplifier, read 0.236 us. The enable input carried no capacitance of its own, so the level shifter's gate-drain coupling met only the 2 kOhm resistor. Each case's enable net now carries 10 fF of wire (the kit's cparasitic, about 45 um of metal2 from the pin to the bias), and the bench reads t_on_us 0.316, 0.236 and 0.334 us at typ, slow and fast (65, 188 and 66 s of CPU). The planted fault startup_open still reads 330 us at typ with it.

## Start-up with vlogic after vdd

With vdd up first and vlogic and en rising together afterwards (the start-up bench's late case, en from 50 to 60 us), the bias of commit 320148d started 2.98 us after en at typ and 160.6 us after it at fast, and never at ff, 3.6 V, -40 C, where 0.00002 uA flowed at the end of the run. At slow it already ran 0.715 uA before en rose (`signoff sim signoff/senseamp.toml startup`, commit cc94c52). While vlogic was at 0 V, both pull-downs of the enable latch had 0 V on their gates, the latch powered up with enh at vdd, and en's later rise gave the start-up capacitor no edge, so the multiplier left its zero-current state only through leakage. The vlogic inverter that drove the latch's second pull-down is replaced by a node, enw, that en pulls low against a weak PMOS to vdd, so en low holds the latch disabled whether or not vlogic is up, and en's rise drives both sides of the latch as before. The weak PMOS draws 0.09 to 0.24 uA while enabled. The bench's enable case also ramps its supply from zero now, because with vdd up at time zero and the bias off no operating point was found (gmin and source stepping and the transient operating point, at vdde).

The repairs tried first drove enh and enhb from the ratioed node through inverters. Rows marked "outside signoff" are the bench's own decks from signoff's run folders, run with ngspice and the kit's .spiceinit with only the bias edited.

| Level shifter | Run | Result |
|---|---|---|
| enw, inverter to enh, second inverter to enhb, pull-up four 0.3u/100u PMOS in series | `signoff sim` startup at typ, slow and fast | no operating point at any corner (transient operating point, trouble at ene) |
| the same with one 0.3u/200u pull-up | outside signoff, typ, slow, fast and fast at -40 C | late case 9.0, 3.7 and 7.6 us at typ, fast and fast at -40 C; at slow st rose only to 1.86 V, because enhb fell after enh and its pull held st, and the bias stayed off (300 us) |
| enhb taken from enw, one inverter to enh | outside signoff, the same corners | late case never started at typ and fast, since the slow fall of enhb held st as enh rose |
| three inverters, so enhb falls one stage before enh rises | `signoff sim` startup, and outside signoff at typ, slow and fast at 27 and -40 C | started at every corner that ran (5.26, 6.74 and 3.82 us), but timestep too small as the chain switched: typ at 55 us (xbl.enw), slow at 157 us (ens), fast at -40 C at 20 us (ene) |
| the same with cshunt 1e-16, abstol 1e-11, vntol 1e-5, itl4 100, maxord 2, trapezoidal, klu or pivrel 1e-2; inverters at l=1u; an ideal 20 MOhm pull-up; positive feedback from the first inverter onto enw | outside signoff, from two to six of the decks each | each stopped with a timestep too small at one or more decks, most often fast at -40 C |
| enw on the gate of the latch's second pull-down (kept) | `signoff sim` startup at typ, slow and fast, commit 4c6c1ab | met at every corner, below |

With positive feedback on enw, at fast and -40 C, the late case alone ran, while the late case beside any one of the other cases stopped, so the trouble followed the run's timestep history rather than one device. The kept latch, the cell's own from before, switches under drive from both sides and ran in every deck.

| Corner | t_on_us (late case) | t_enable_us | Bias before en | Run time |
|---|---|---|---|---|
| typ | 6.11 | 0.32 | 0.9 pA | 122 s |
| slow | 7.99 | 0.24 | off | 258 s |
| fast | 4.64 | 0.33 | 59 pA | 118 s |
| fast at -40 C (row startup_fast_cold) | 5.33 | 0.24 | 6 pA | 161 s |
| typ at -40 C | 6.48 | 0.27 | 0.08 pA | 300 s |

These are `signoff sim signoff/senseamp.toml startup --corner CORNER` at commit 4c6c1ab, with seven other runs beside them (wall time of each run folder; the case before took 65 to 188 s of CPU). The fast ramp reads 0.14 to 0.19 us and the slow ramp 0 us, as before. On the same commit buffer at slow (64.6 deg, 1.229 MHz), loops at slow, noise at typ (37.4 nV/rtHz), headroom at fast (124.8 mV), band at slow (51.9 nV/rtHz) and pd at typ and 105 C (6.56 nA, 0.26 mV) read the figures of the CI run of 34d9bd0.

## Operating point of the loop-gain benches

The buffer bench lost its operating point at the slow corner and then at typ after unrelated changes in the cells, with ngspice reporting trouble at the enable input. The bias's enable level shifter is a latch, and its enabled state is not the only DC solution. The buffer and loops benches now give it a `.nodeset` towards the enabled state, and the bench checks that each bias output carries about 1 uA.

## Bench times

ngspice cuts trtol from 7 to 1 in every deck that holds XSPICE devices, which here means every deck with the sequencer ("Reducing trtol to 1 for xspice 'A' devices" in each log). A profile of the offset deck over its first 150 us at typ on the extracted core counted 26,178 accepted time points in 189 s of CPU at reltol 1e-4 and trtol 1. With `set xtrtol=7`, the variable that restores ngspice's default, it took 16,456 points and 131 s, and at reltol 1e-3 with xtrtol=7 10,261 points and 71 s. trtol=25 in the options line and itl4=40 changed nothing, and trapezoidal integration saved 17%. The amp, offset, tone and core decks now set xtrtol=7, the amp and offset decks run at reltol 1e-3, the core deck at 1e-4 with steps of up to 10 ns, and the tone deck with steps of up to 50 ns written out on its 10 ns grid. Each setting was run against a tighter one on the same cells (this round's, those of commit afac0a2), at typ on the extracted core:

| Bench | Figure | Bench's setting | Tighter setting | Moved | Tenth of the margin |
|---|---|---|---|---|---|
| offset, no mismatch | vos_uv | -1.953 uV (reltol 1e-3) | -1.819 uV (1e-4) | 0.13 uV | 1.7 uV (stretch row) |
| amp | t_wake_us | 234.25 us (reltol 1e-3) | 234.25 us (1e-4) | 0 | 26.6 us |
| amp | idd_ua | 90.741 uA | 90.743 uA | 0.002 uA | 0.93 uA |
| core | sel_skew_ns | 0.69 ns (reltol 1e-4, 10 ns steps) | 0.98 ns (1e-5, 2 ns) | 0.29 ns | 0.90 ns |
| core | gap_ns | 13.02 ns | 13.19 ns | 0.17 ns | 0.82 ns |
| core | gap_max_ns | 14.23 ns | 14.24 ns | 0.01 ns | 0.58 ns |
| core | handover_ns, dummy_ratio | 0.0005 ns, 0.9895 | 0.0005 ns, 0.9895 | 0 | 0.05 ns, 0.0095 |
| tone | fillin_gain_db | 31.67 dB (50 ns steps) | 31.71 dB (10 ns), 31.64 dB (20 ns) | 0.04 dB | 1.17 dB |
| tone | tone_fillin_dbc | -78.15 dBc | -78.17 dBc (10 ns) | 0.03 dB | |
| tone | fillin_gain_db | 31.71 dB (xtrtol 7, 10 ns steps) | 31.77 dB (trtol 1, 10 ns, the bench before this round) | 0.05 dB (0.10 dB from the bench's setting) | 1.17 dB |

The tone runs with xtrtol=7 took 179,000 and 197,000 time points (held and fill-in) at 10 ns steps, 105,000 and 125,000 at 20 ns and 62,000 and 82,000 at 50 ns; with trtol 1 the held run took 207,000, and the two runs 2425 and 3529 s of CPU. The simulator-floor case reads -123, -132 and -130 dBc at steps of 10, 20 and 50 ns. The core bench's tau_held and kickback, which are not rows, read 38.81 and 0.66 ns at its setting against 38.96 and 0.59 ns at the tighter one.

With the offset and amp benches shortened as described under their own headings, one run of each bench takes, in CPU on this machine with eight to twelve runs side by side:

| Bench | Simulated | Netlist | CPU a run | Runs in signoff run | Before this round |
|---|---|---|---|---|---|
| offset | 0.32 ms | extracted | 400 s at slow, twelve runs side by side | 24 | 14 to 16 minutes (0.6 ms) |
| tone, held and fill-in | 1.5 ms | extracted | 1040 and 1613 s at typ | 3 | 21 to 29 minutes each |
| amp | 0.7 ms | extracted | 718 s at slow | 3 | 33.8 minutes (1.1 ms) |
| core | 55 us, four cores | extracted | 617 s at typ | 3 | 28.0 minutes |
| core_offset | 111 us, one core | extracted | about 190 s at typ | 24 (fillin_core) | 92 s on a quieter machine |
| loops | operating points and AC | one copy extracted | 288, 513 and 363 s at typ, slow and fast | 3 | no operating point on the drawn core (3.0, 13.5 and 2.8 minutes on the schematic) |

xtrtol left core_offset unchanged (it has bench clocks, no sequencer). One run of `bash .ci/run` on a clean clone of commit f0d45d1 with an empty HOME took 4017 s (67 minutes) of wall time and 481 minutes of CPU on this machine's 8 cores, against about 110 minutes for the round before. Its signoff run of the whole macro took 3667 s, and the drawn core's 225 s. The tone runs took 1164 to 1231 s held and 1754 to 1792 s in fill-in, and they started only after the offset bench's 24 runs, so they set the wall time. That is half of the round before, but the plan's budget of 200 core-minutes and 30 minutes is still not met. The offset bench's 24 runs and the tone bench's 6 are the largest shares, and the model of the next issue is to take over the core bench.

Commits 4e7e85a, e5271ea and 3ea83a2, named below and in the pages that cite this section, were made by a try of this round whose machine was shut down before its work landed, so they are not in the history; their changes land together in the commit that adds this paragraph, with this page's notes on them. 3ea83a2 held the cells and bench decks of that commit (the noise deck's two option lines were joined in one afterwards, with the same options), and the runs named by these hashes were made on them. A last CI run of that try, on the sources of the commit that adds this paragraph but for this paragraph, was green in 1647 s of wall time and 195 minutes of CPU: the drawn core's sign-off passed with the same core offsets, and the whole macro's ended SIGNOFF OPEN with the same 23 of 28 rows met.

One run of `bash .ci/run` on a clean clone of commit 3ea83a2 with an empty HOME took 2052 s (34.2 minutes) of wall time and 247 minutes of CPU (user and system, from `/usr/bin/time` around the whole run) on the 8 cores of the machine of this round. The drawn core's sign-off ran first and took about 400 s, 388 s of it the 24 runs of core_offset and core_offset_corners; the whole macro's rows then took 1571 s. Each run below is timed from its command line to the end of its log in the run folders of that CI run, with eight runs side by side; every ngspice run is single-threaded, so these are close to its CPU:

| Bench | Simulated | Netlist | Runs | Each run | All runs |
|---|---|---|---|---|---|
| tone, held and fill-in side by side | 1.5 ms each | extracted | 3 of two | held 747 to 770 s, fill-in 996 to 1019 s | 88.1 min |
| offset | 0.25 ms | extracted | 24 | 149 to 199 s | 67.7 min |
| core_offset and core_offset_corners (fillin_core) | 111 us, one core | extracted | 24 | 102 to 146 s | 49.7 min |
| amp | 0.7 ms | extracted | 3 | 499 to 536 s | 25.9 min |
| core | 55 us, four cores | extracted | 3 | 390 to 490 s | 21.4 min |
| loops | operating points and AC | one copy extracted | 3 | 285 to 434 s | 17.0 min |
| noise | operating point and .noise | extracted | 3 | 35 to 329 s (typ goes through the transient operating point) | 6.9 min |
| buffer | operating point and AC | extracted | 3 | 16 to 186 s (slow goes through the transient operating point) | 3.7 min |
| startup, headroom, pd, seq_tb | | schematic or RTL | 10 | 20 s or less | 1.3 min |

The runs add up to about 282 minutes against 247 minutes of CPU, since eight runs side by side share the machine's memory and caches. The CI run of commit 4e7e85a, an hour earlier on the same machine, held the same decks except core_offset_corners and core_offset's step limit, gave the same figures, and took 1416 s of wall time and 167 minutes of CPU: each of its runs was 1.2 to 1.6 times shorter (tone held 604 to 620 s, fill-in 840 to 865 s, offset 112 to 122 s, amp 424 to 441 s), so the same machine varies by that much from run to run. Both machines of this round's runs were faster than that of the round before, whose CI run of 9d12f4a took 3519 s (tone held about 1410 s and amp about 1020 s on the same decks). Against the plan's budget (Verification: about 200 core-minutes and 30 minutes of wall time on 8 cores, no single run over 10 minutes), the run of 3ea83a2 misses all three: 247 core-minutes, 34.2 minutes, and each tone run 12.5 to 17.0 minutes (amp 8.9 minutes, the longest of the rest). On a machine of the same kind 2 to 4 times slower, as the plan warns of, the same run would take about 70 to 140 minutes of wall time, the upper end past the 120 minutes at which a CI run does not land. The plan's own reduction, the model bench taking over the core bench's figures, comes with the model. The budget stays on the pending list.

The CI run of commit 7ce6580, which holds these decks, took 1815 s (30.2 minutes) of wall time and 217 minutes of CPU on 8 cores, with the same figures for every row of both sign-offs. Its runs, timed the same way: tone held 655 to 700 s and fill-in 928 to 939 s, offset 125 to 145 s, core_offset and core_offset_corners 96 to 121 s (the drawn core's rows 330 s in all), amp 444 to 451 s, core 351 to 495 s, loops 284 to 386 s, noise 36 to 343 s and buffer 14 to 181 s.

The tone bench now checks the simulator's own steps inside its window. Its 50 ns setting was run against 10 ns steps at slow and fast on the cells of 7ce6580 (`signoff sim` on a scratch configuration whose tone body differs from the bench's only in `.tran 10n 1.5m 0 10n`); the largest step inside each window was 10.0 ns, and the runs took 928 and 1215 s of CPU at slow and 959 and 1175 s at fast (held and fill-in) on a shared machine:

| Corner | Figure | 50 ns (CI run of 7ce6580) | 10 ns | Moved | Tenth of the margin |
|---|---|---|---|---|---|
| slow | fillin_gain_db | 32.23 dB | 32.235 dB | 0.005 dB | 1.22 dB |
| slow | tone_held_dbc / tone_fillin_dbc | -44.3 / -76.5 dBc | -44.281 / -76.516 dBc | 0.02 / 0.02 dB | |
| fast | fillin_gain_db | 32.17 dB | 32.307 dB | 0.14 dB | 1.22 dB |
| fast | tone_held_dbc / tone_fillin_dbc | -48.6 / -80.7 dBc | -48.557 / -80.864 dBc | 0.04 / 0.16 dB | |

The CI run of commit 453c80d, the first with the model, agree and flow benches and without the core bench, took 2675 s (44.6 minutes) of wall time and 299 minutes of CPU (user and system, from `/usr/bin/time` around the whole run) on 8 cores. The drawn core's sign-off took about 330 s. The macro's rows took 1972 s and its three faults 293 s more, the narrow-pair fault's three model runs among them. The tone, agree and model benches started first, as the locked file now lists them. Each run is timed from its command line to the last file of its run folder, with eight runs side by side, and the bench's own figures give the CPU of its ngspice runs:

| Bench | Simulated | Netlist | Runs | Each run | All runs | CPU of the ngspice runs |
|---|---|---|---|---|---|---|
| tone, held and fill-in side by side | 1.5 ms each | extracted | 3 of two | 964 to 978 s | 48.6 min | held 471 to 482 s, fill-in 709 to 720 s |
| model, core and blocks side by side | 127.6 us of one core, operating points, AC and .noise | extracted core | 27 | 119 to 239 s | 70.7 min | core 116 to 169 s, blocks 4 to 7 s |
| offset | 0.25 ms | extracted | 24 | 134 to 170 s | 61.0 min | |
| agree, whole circuit beside the model's decks | 1.1 ms held, and the model's runs | extracted | 3 of three | 549 to 573 s | 28.1 min | held 364 to 370 s, model core 132 to 149 s |
| amp | 0.7 ms | extracted | 3 | 372 to 382 s | 18.9 min | |
| loops | operating points and AC | one copy extracted | 3 | 215 to 313 s | 12.4 min | |
| noise, buffer | operating point, .noise and AC | extracted | 6 | 17 to 250 s | 8.3 min | |
| core_offset and core_offset_corners (fillin_core) | 111 us, one core | extracted | 24 | 86 to 110 s | 40.2 min | |
| seq_flow | ORFS to a routed sequencer, timing at slow and fast | RTL | 1 | 64 s | 1.1 min | |
| startup, headroom, pd, seq_tb | | schematic or RTL | 8 | 18 s or less | 0.9 min | |

The CI run of commit 2c7dbed, which differs from 453c80d by doc changes and unused imports and tests alone, gave the same figures for every row of both sign-offs and took 3050 s (50.8 minutes) of wall time and 354 minutes of CPU on 8 cores (macro rows 2288 s, faults 265 s), so the same kind of machine varies by about 1.2 times from run to run. Against the plan's budget of about 50 minutes on 8 cores, the run of 453c80d took 44.6 minutes and that of 2c7dbed 50.8; on a machine of the same kind twice as slow it would take about 90 minutes, and four times as slow about 180, past the 120 minutes at which a CI run does not land. The 30-minute aim is out of reach with the model and agree benches (design review, finding 28), and each tone run is 16 minutes of wall time against the plan's 10 for a single run.

The CI run of commit 92cccc0, with the band bench, sat_margin and the buffer rows at both ends of the common-mode range, and the start-up bench loading the bias with its blocks, took 4266 s (71.1 minutes) of wall time and 347 minutes of CPU on 8 cores, with other simulations beside it for most of the run (load average about 20), so it does not measure the budget. The drawn core's sign-off took 631 s for its 24 core_offset runs, and the macro's rows 3254 s. Each run, timed from its command line to the last file of its run folder:

| Bench | Runs | Each run | All runs |
|---|---|---|---|
| tone, held and fill-in side by side | 3 of two | 1896 to 1912 s | 95.1 min |
| model | 27 | 130 to 517 s | 132.8 min |
| offset | 24 | 147 to 380 s | 81.3 min |
| agree | 3 | 1150 to 1175 s | 58.0 min |
| amp | 3 | 374 to 393 s | 19.1 min |
| loops | 3 | 226 to 300 s | 12.6 min |
| buffer (both ends of the common-mode range), noise | 12 | 17 to 235 s | 18.0 min |
| band | 3 | 18 to 141 s | 3.0 min |
| startup, headroom (both ends), pd, seq_tb, seq_flow | 12 | 85 s or less | 7.6 min |

The start-up bench stopped at slow in that run (Start-up of the transients), so its fault could catch nothing and the run ended SIGNOFF FAIL. The CI run of commit 3a59dfd, with the enable inputs' wire load, ended SIGNOFF PASS in both sign-offs with the same figures and start-up at 0.316, 0.236 and 0.334 us, in 3572 s (59.5 minutes) of wall time and 348 minutes of CPU, again with other simulations beside it (load average about 10).

The drawn core's own sign-off on the redrawn core (`signoff run signoff/fillin_core.toml`, commit 03ceabf) passed in 1011 s of wall time and 3442 s of CPU (user, from `/usr/bin/time`), with the machine's load average near 20 from a CI run and two other work trees beside it:

| Check | Runs | Each run | Figures |
|---|---|---|---|
| drc, lvs, pex | 1 each | 22, 2 and 2 s | area 31,686 um2 |
| core_offset and core_offset_corners | 24 | 249 to 397 s (timed from each run folder's first to last file) | -2.67 uV worst at typ (8 values from -2.67 to 1.88), -3.51 uV worst at fast (16 values at slow and fast from -3.51 to 2.70) |
| faults (layout_mux_crossed) | 1 | 4 s | caught by lvs |

The drawing of commit 43d2e07, with the capacitors moved, was not put through the whole sign-off again. Its DRC, LVS, extraction and fault passed (`signoff run signoff/fillin_core.toml --only lock,drc,lvs,pex,faults`, 6, 2, 2 and 3 s), and `signoff sim signoff/fillin_core.toml core_offset --corner typ` read 8 values from -3.23 to 1.22 uV in 388 s of wall time and 1327 s of CPU for its 8 runs, against -2.67 to 1.88 uV on the drawing of 03ceabf.

The runs of core_offset took 86 to 110 s in the CI run of 453c80d on a quieter machine; the extraction now holds 1240 capacitors and 294 devices against 1082 capacitors before the redraw, so part of the rise may be the netlist and part the load, which this run does not separate.

### Where the time goes

A profile of the offset deck at typ on the extracted core (perf, 25 us of the run) put about 60% of the CPU in the PSP model's evaluation and its maths library calls, and 3% in the matrix solution. The extraction holds 371 PSP devices and 1,110 capacitors against 295 and 28 with the schematic core, since the wide devices are drawn as fingers. The same deck without the extracted capacitors took the same time, so the cost is the devices. One time point takes 2.6 to 3.2 Newton iterations of 3.7 to 4.5 ms each. Every edge of the 200 kHz clock moves one driver of the core, and the drivers' switching and the settling behind it take about 85 time points over 130 ns, so 8 edges a chopping period give about 680 of its 900 points, the step limit most of the rest. The pulse train of the start-up takes 7,200 points in the first 20 us. Tolerances, the step limit and the start-up were tried against these counts this round, each on the bench's own deck from the CI run of 9d12f4a, run outside signoff with the kit's .spiceinit:

| Change | Run | Figures | CPU | Outcome |
|---|---|---|---|---|
| xtrtol 25 in place of 7 | offset, typ sample 1 | stopped at 31.3 us, timestep too small at node ref | | rejected |
| chgtol 1e-13 | offset, typ sample 1 | stopped at 31.3 us, timestep too small at node ref | | rejected |
| both, with itl4 100, or with 10 pF on ref | offset, typ sample 1 | stopped at 31.3 and 41.3 us at node ref | | rejected |
| xtrtol 25 with ref held by the source without its 100 ohm | offset, typ sample 1, and slow sample 6 | typ ran past 60 us, slow stopped at 5.7 us in the supply ramp | | rejected |
| ref held by the source, no pulse train, xtrtol 7 or 25 | offset, typ sample 1 and slow sample 6 | stopped at 2.7 to 3.8 us in the supply ramp at node en | | rejected |
| the gain network's rppd as ideal resistors, xtrtol 25 (to find the cause only) | offset, typ sample 1 | stopped at 26.3 us at node ref | | not the resistor model |
| start-up pulse train at 25 ns in place of 12.5 ns | offset, typ sample 1, 320 us | vos_uv -1.80231 uV, as the bench | 321 s against 343 s | not taken: 7% against the risk at slow sample 6, which stopped with a shorter train |
| step limit 200 ns in place of 100 ns | offset, typ sample 1, 320 us | -1.81238 uV (0.01 uV moved) | 333 s | not taken: 3% |
| step limit 200 ns in place of 50 ns | tone, typ (`signoff sim` on a scratch configuration with that deck) | fillin_gain_db 24.64 dB against 31.67, tone_fillin_dbc -71.36 against -78.15 | 859 and 1459 s | rejected: the fill-in tone depends on the step above 50 ns |
| the macro biased and enabled from the operating point, integrator in reset, sequencer started at 12 us, no ramp and no pulse train, nodesets on the latches | offset, 250 us, typ sample 1, then `signoff sim signoff/senseamp.toml offset --corner slow` | typ -1.800 uV against -1.802; at slow sample 5's operating point failed (gmin and source stepping, then the transient operating point at node ref), samples 1 and 8 moved by 0.30 and 0.37 uV | 210 s at typ, against 343 s for the bench's 320 us from power-up | rejected: the operating point fails at slow |
| fit window 110 to 250 us in place of 160 to 320 us | the records of the CI run of 9d12f4a and of the 600 us runs at slow, fitted again | at most 0.23 uV from the CI reading (slow sample 5), and 0.27 uV from the 600 us run's settled value, against a tenth of the stretch margin of 1.7 uV | 22% less simulated time | taken |

Node ref is held by the bench's 100 ohm reference and returns the gain network. Every failure above was reported there or at en, both nodes behind a resistor from a source, while the loosened runs took longer steps through the drivers' edges. The start-up of the three power-up benches stopped at the same node before the pulse train was added.

## Open design notes

These were found on the way and are not limits of the specification. They stay open for the polishing of the blocks.

- On the redrawn core channel 2's windows start with about 0.8 ns less selector-step loss than channel 1's, which takes about 6 dB off the fill-in gain at 199 kHz (Fill-in gain on the redrawn core).
- The auxiliary input pair (40u/0.5u a side) carries about 34 fF of gate capacitance a pin, against the 15 fF that the kickback share of the stretch budget allows (see the fill-in residual below).
- One auxiliary channel's white noise at typ is about 34 nV/rtHz against 32 in the noise budget.
- The chopper cell is four NMOS switches with no dummies, used at the inputs and at the outputs. The plan has transmission gates at the outputs and dummies on every switch. At the outputs' 1.4 V common mode the switch is 2.7 kOhm, against the channel's high output impedance.
- cor_ota's degeneration is rhigh (969 kOhm), since rppd would need 3,700 squares. Its Gm is 1.34 uS, against about 1.1 uS in the plan.
- The auxiliary Gm is about 55 uS against the plan's 40, so f_x is higher than planned (3.3 kHz at slow, 5.3 kHz at typ, 9.4 kHz at fast, on the schematic) and the wake-up shorter.
- In power-down the main amplifier's output PMOS is off because its mirror carries no current, and its NMOS is pulled off by a hold that senses the reference current, since main_amp has no enable port.

## Wake-up read too early

A shorter amp run, with the sense step at 600 us instead of 700 us, read the slow corner's wake-up as 414 us instead of 434 us. The final value is the mean of the five periods before the step, and at the slow corner the output is still moving by a few tens of microvolts at 600 us, so the shorter run judged against a value that was not yet final. The step stays at 700 us.

## Tone window opened on a settling tail

At the slow corner the fill-in run's output, averaged over 20 whole carrier periods, still read -87 uV at 0.25 ms and -13 uV at 0.35 ms, against a fill-in tone of about 23 uV amplitude, so the 1 ms window from 0.25 ms read part of the offset loop's settling tail as tone. One run of the tone bench to 2.0 ms at slow (`signoff sim` of the tone bench with the run lengthened, on the schematic core of commit 0d05dc8) read the same 1 ms window from four starts:

| Window start | Held | Fill-in | Fill-in gain |
|---|---|---|---|
| 0.25 ms | -45.12 dBc | -70.56 dBc | 25.44 dB |
| 0.50 ms | -45.24 dBc | -73.67 dBc | 28.43 dB |
| 0.75 ms | -45.24 dBc | -73.53 dBc | 28.29 dB |
| 1.00 ms | -45.24 dBc | -73.53 dBc | 28.29 dB |

The window now opens at 0.5 ms and the run ends at 1.5 ms. The window 0.5 ms later reads the fill-in gain 0.14 dB lower, against a tenth of the margin of 0.84 dB. That run took 1109 s of CPU held and 1568 s in fill-in for 2 ms, on a machine shared with seven other runs.

## Selector gap stretched by the layout

The core bench on the extracted core at typ (`signoff sim signoff/senseamp.toml core --corner typ`, commit 6d699b0) read the selector's break-before-make gap as 19.0 to 21.9 ns, against 12.2 to 13.0 ns on the schematic, so the row selector_gap_max (at most 20 ns) missed. The extraction puts 10 to 23 fF of wiring on the driver's delay-line nets (da1 and db1 about 10 fF, fba and fbb 16 to 23 fF), which outweighs the gates of the 0.5 um wide long-channel devices that drive them. The two devices on the gap's path in each delay line (the PMOS that raises da1 or db1, and the NMOS that lowers fba or fbb) are now 1 um wide at the same length, so their pins keep their places in the layout. A short deck of one extracted core with bench clocks read the gap as 13.1 to 14.8 ns at typ, 13.0 to 14.8 ns at slow and 14.2 to 15.7 ns at fast, with the handover under 0.001 ns, in a scratch work tree of commit 6d699b0 with the new sizes. The first such deck started from a plain operating point, which the new sizes broke (gmin and source stepping failed), so the deck ramps its supplies from zero as the whole-circuit benches do.

## What makes up the fill-in residual

The fill-in residual at typ was taken as about 1.4 ns (tau_held of 35.1 ns over the 27.8 dB fill-in gain) against listed widths that add to about 0.7 ns. The gap is in the accounting. The core bench's tau_held is the area of signal lost at each of the held channel's chopping edges, which is twice the delay because the output swings to the opposite sign for the length of the delay, and those edges recur at 2 F_CH. The residual widths recur at 4 F_CH, at every selector edge or chopping edge. The held tone is therefore 2 F_CH tau_held against the error, and the residual is tau_held / (2 x 10^(gain/20)), 0.72 ns for the figures above. The same holds for the plan's rule of tau_held / 10 for 20 dB, which with tau_held as the core bench measures it reads tau_held / 20. Widths at selector edges also count against widths at chopping edges, because the two sets of edges are half a 200 kHz period apart.

Whole-circuit tone runs at typ on the extracted core of commit 7f950ec, with the cells of commit b587c89, each switching one mechanism off, gave the parts below (widths at 4 F_CH, positive in step with the held tone). The plain run read -77.63 dBc with fill-in and 33.15 dB of fill-in gain, so the residual was 0.50 ns.

| Part | Width | Run |
|---|---|---|
| outside the integrator | +0.65 ns | integrator held in reset, so no auxiliary current reaches it (-75.32 dBc) |
| input kickback, within the above | +0.41 to +0.58 ns | source of 10 kOhm instead of 1 kOhm (-72.84 dBc); core bench |
| selector-edge step | -0.32 ns | choppers held still with the selector running (-81.46 dBc) |
| selected channel disturbed at the other channel's chopping edges | +0.17 ns | the fill-in run less the two above |
| unexplained, outside the integrator | +0.09 to +0.25 ns | |

The change made by the 10 kOhm source sits 14.0 deg ahead of the held tone. A disturbance at the pins would sit atan(1 kHz / f_x) ahead, 10.5 deg with f_x at 5.37 kHz as the loops bench reads it at typ (14.0 deg would need f_x at 4.0 kHz), and the difference was not run down. Each of these runs took 21 to 29 minutes on a loaded machine. The main path's own product, clock coupling and the multiplexer's signal-dependent charge were not run on their own.

The kickback misses its 0.15 ns share. The input pair is now 40u/0.5u a side (shorter and wider than the first cut's 20u/1u, for lower noise), with a kickback of 0.53 ns for one channel on the schematic and 0.56 ns on the extraction. Sizing runs of one channel (kickback from a transient, noise from .noise at 50 kHz with the choppers static, both on the schematic at typ) gave:

| Pair | Chopper switch | Kickback | Channel noise, typ | Channel noise, slow at 105 C |
|---|---|---|---|---|
| 40u/0.5u (drawn) | 1u | 0.525 ns | 41.9 nV/rtHz | 50.3 nV/rtHz |
| 20u/0.5u | 1u | not run | 49.6 | 58.9 |
| 10u/0.5u | 1u | 0.107 ns | 62.4 | 73.3 |
| 10u/0.5u | 0.5u | 0.112 ns | 62.8 | 74.3 |
| 10u/0.5u, twice the pair current | 1u | not run | 53.0 | 62.8 |

A 10u/0.5u pair would meet the kickback share with the wiring's 0.03 ns, but the channel alone would then exceed the 60 nV/rtHz noise row at slow and 105 C, and its Gm would fall by 29%, which lowers f_x and lengthens the wake-up at the slow corner. The input pair therefore stays at 40u/0.5u, and the kickback stays above its share. The stretch row tone_dbc waits for the model.

## Wake-up reference

The amp bench takes the final value as the mean of the five chopping periods before the sense step at 700 us. One run of the same bench with the step at 1000 us and the run to 1.4 ms, at slow on the drawn core (cells of commit 65de9a1, in a scratch work tree), read t_wake_us = 334.25, the same as the bench itself on the same tree (334.25 us). It moved by less than 0.01 us against a tenth of the margin of 16.6 us. The runs took 33.8 and 41.3 minutes.

The amp bench now steps at 450 us and ends at 700 us. Its final value is the settled value of the period means in the 200 us before the step, extrapolated from their geometric decay as in the offset bench, and the gain is read from 150 us after the step. At slow on the extracted core it read t_wake_us = 334.25 again, in 718 s of CPU against 33.8 minutes (`signoff sim signoff/senseamp.toml amp --corner slow`, this round's cells).

## Saturation margins of the signal path

The first headroom run (the cells before the re-bias) read the least vds - vdsat of the saturated devices as 7.2 mV at typ, 13.6 mV at slow and 2.2 mV at fast, worst at the main amplifier's folding sink xm4. The auxiliary sinks sat 32 to 35 mV over vdsat, and the integrator's xm9 92 mV at slow. The cause was low cascode gate levels over strongly inverted sinks. The auxiliary cascode gate diode is longer (the folding nodes sit at 0.50 V instead of 0.29 V at typ), the main amplifier's sinks and cascodes run near weak inversion below an output gate lifted by a narrower output device, and the nulling resistor is larger to keep the phase margin. The headroom bench then read 149.1 mV at typ, 129.3 mV at slow and 135.9 mV at fast on the schematic (`signoff sim` of the headroom bench, commit 2103e97). On the way, the auxiliary CMFB tail came to 69 mV at fast after its mirror lengthened. A 0.5u/4u tail was 42% high in current at fast, and a wider CMFB pair (8u with xm12 16u, then 6u with 12u) cost aux_cmfb_pm (48.0 and 48.7 deg at fast), so the mirror family is 1.5u/8u (138 mV and 51.3 deg). A shorter auxiliary cascode bias diode (4u) dropped xm9 to -4 mV at slow, and a longer one (16u) stopped the loops bench's operating point at slow, so it is 12u. With the main amplifier's output device at 40u and the old nulling resistor the buffer's phase margin was 52.5 deg at fast, and at 100u/2u 49.8 deg; with 40u/1u and 5.3 kOhm it is 61.8 deg.

## Noise at slow and 105 C

The crossing of ss, 3.0 V, 105 C and wcs passives read vn_nv = 61.4 nV/rtHz against the specification's 60, of which 57.3 was the auxiliary channel. Per-device .noise put the input pair's thermal noise and the flicker noise of the folding sinks and the pair on top. The pair is now short and wide in weak inversion (40u/0.5u, the same gate area) and the sinks are twice as long (6u/8u). The same crossing then read 45.8 nV/rtHz, 41.9 of it the auxiliary channel (`signoff sim ... noise --corner slow --at temp=105`, schematic, commit 2103e97).

## Output in power-down

With en low the first-stage output floated near 0.45 V at 105 C and out sat 178.5 mV below ref at typ and 105 C. A hold on the output device's gate, sensing the reference current, pulls it to vss in power-down, and the pd bench reads out - ref as 0.146 mV at typ, 0.148 mV at slow and 0.222 mV at fast, all at 105 C, with idd_na of 4.65, 3.30 and 12.1 nA (schematic, commit 2103e97). A second pull on the output PMOS's gate left operating points unsolved in the headroom and buffer benches, so it was dropped.

## Operating points with the choppers static

The benches that hold the circuit at an operating point with the clocks static (buffer, noise, loops) lost their operating points once the core was drawn and its drivers re-sized, at some corners each: "singular matrix: check node xfill.xmux_m1", then failed gmin and source stepping. With the clocks static, the selected channel's dummy load and its centre capacitor hang on switches that are off and have no DC path, and the switch drivers are latches with more than one DC state. Nodesets on the drivers' latch nodes (by the extraction's flat names, xfill.xd1_lt, as well as the schematic's) and rshunt=1e12 let the noise bench converge at every corner (36.8, 34.4 and 39.1 nV/rtHz at typ, slow and fast on the drawn core, the noise deck of commit 717e81e). The buffer bench at slow needed more: its fallback is a transient operating point with the supplies ramped from zero over 20 us (ngspice's optran, 300 us at 10 ns steps), used only where the iterations fail, which gave 65.7 deg and 1.27 MHz, the schematic's figures. A 60 us optran seemed to leave the bias unsettled (2.05 uA on the main output against 0.72) and failed the bench's bias check; that reading was later found to be the ringing of trapezoidal steps in the ammeters, not the bias (Crossings of the specification's ranges), and the bench now runs 60 us with Gear. The core offset bench ramps its supplies from zero instead of starting from an operating point, which failed at fast with the supplies up. The loops bench, which now also closes the offset-correction loop through a second copy of the circuit, takes 13.5 minutes at slow against 30 s before, because every operating point goes through slow gmin stepping with the second copy present.

## Loops bench on the drawn core

The loops bench found no operating point once the core was drawn. Run on its own, the copy that closes the offset-correction loop through the extracted core went to NaN ("trouble with node en"), and with the core built from its cells it stopped on a singular matrix at a dummy load's centre. Its switch drivers are latches, and the noise bench's nodesets point them at ch1 and ch2 high, while here every clock is low. The bench now points every driver of both copies at the state of its inputs (the schematic names, which signoff maps onto the extraction) and sets rshunt=1e12, and that copy then converged in 10 s. The operating point with its integrator released still diverged on the dummy loads' centres (vmax warnings on the dummy resistors of both copies), and nodesets on the centres at the settled dummy level fixed it. The last operating-point check also read as passed when a failed operating point had left its vectors undefined, so it is written as a pass condition. The bench then read the figures below (`signoff sim signoff/senseamp.toml loops`, this round's cells and commit 969461a's other decks), in 288, 513 and 363 s of CPU. Its twelve operating points take most of that. noopiter, KLU and itl1=500 did not shorten them.

| Corner | aux_cmfb_pm | int_cmfb_pm | int_pm | aux_loop_pm | f_x |
|---|---|---|---|---|---|
| typ | 56.5 deg | 86.2 deg | 86.7 deg | 87.0 deg | 5.37 kHz |
| slow | 62.3 | 99.2 | 87.0 | 87.8 | 3.30 |
| fast | 51.3 | 73.2 | 86.3 | 85.6 | 9.49 |

## Crossings of the specification's ranges

Each block's shortest bench was run once, outside CI, at the four crossings that the ranges allow. The two hot crossings that keep a corner's passives were run at the slow or fast corner with `--at`. The other two need corners that the locked limits do not hold, so they were run on scratch copies of the configurations in build/scratch/x/ (not committed), whose limits carry two more corners, ss_bcs (ss, 3.0 V, -40 C, bcs passives) and ff_wcs (ff, 3.6 V, 105 C, wcs passives), each with the vlogic and vcm of its device corner. core_offset ran once at each crossing without mismatch (`--samples 0`) and is read against the specification's offset limit of 100 uV either way. The runs on commit d6a37d6 were made in a worktree of that commit with `-j 1` and a separate `--out` folder each, and the time given is the CPU time of the whole command, extraction included.

| Crossing | Bench | Figure | Run |
|---|---|---|---|
| ss, 3.0 V, 105 C, wcs passives | buffer | pm_deg 67.27, gbw_mhz 1.266, met | `signoff sim signoff/senseamp.toml buffer --corner slow --at temp=105`, commit d6a37d6, extracted core, 34 s |
| ss, 3.0 V, 105 C, wcs passives | loops | aux_cmfb_pm 60.7 deg, int_cmfb_pm 97.5, int_pm 87.0, aux_loop_pm 86.9, f_x 4.53 kHz, met | `signoff sim signoff/senseamp.toml loops --corner slow --at temp=105`, commit d6a37d6, one copy extracted, 356 s |
| ss, 3.0 V, 105 C, wcs passives | startup | t_on_us 0.358, met | `signoff sim signoff/senseamp.toml startup --corner slow --at temp=105`, commit d6a37d6, bias alone, 17 s |
| ss, 3.0 V, 105 C, wcs passives | core_offset | vos_uv -2.09 without mismatch, met | `signoff sim signoff/fillin_core.toml core_offset --samples 0 --corner slow --at temp=105`, commit d6a37d6, extracted core, 227 s |
| ss, 3.0 V, 105 C, wcs passives | noise | vn_nv 45.8 nV/rtHz (auxiliary 41.9), met | schematic, commit 2103e97 |
| ss, 3.0 V, 105 C, wcs passives | headroom | sat_margin_mv 162.1, met | schematic, commit 4ad9c73 |
| ff, 3.0 V, 105 C, bcs passives | buffer | pm_deg 61.68, gbw_mhz 1.776, met | `signoff sim signoff/senseamp.toml buffer --corner fast --at vdd=3.0 --at temp=105`, commit d6a37d6, extracted core, 32 s |
| ff, 3.0 V, 105 C, bcs passives | loops | aux_cmfb_pm 52.3 deg, int_cmfb_pm 74.7, int_pm 86.3, aux_loop_pm 85.7, f_x 9.31 kHz, met | `signoff sim signoff/senseamp.toml loops --corner fast --at vdd=3.0 --at temp=105`, commit d6a37d6, one copy extracted, 355 s |
| ff, 3.0 V, 105 C, bcs passives | startup | t_on_us 0.277, met | `signoff sim signoff/senseamp.toml startup --corner fast --at vdd=3.0 --at temp=105`, commit d6a37d6, bias alone, 20 s |
| ff, 3.0 V, 105 C, bcs passives | core_offset | vos_uv -2.63 without mismatch, met | `signoff sim signoff/fillin_core.toml core_offset --samples 0 --corner fast --at vdd=3.0 --at temp=105`, commit d6a37d6, extracted core, 220 s |
| ff, 3.0 V, 105 C, bcs passives | noise | vn_nv 39.8 nV/rtHz (auxiliary 36.9), met | `signoff sim signoff/senseamp.toml noise --corner fast --at vdd=3.0 --at temp=105`, commit d6a37d6, extracted core, 59 s |
| ff, 3.0 V, 105 C, bcs passives | headroom | sat_margin_mv 131.4, met | schematic, commit 4ad9c73 |
| ss, 3.0 V, -40 C, bcs passives | buffer | no figure, stopped by the bench's bias check | `signoff sim build/scratch/x/senseamp.toml buffer --corner ss_bcs`, commit d6a37d6, extracted core, 432 s |
| ss, 3.0 V, -40 C, bcs passives | buffer | pm_deg 59.61, gbw_mhz 1.705, bias 0.888 uA on every output, met | the same command with the bench's transient operating point on Gear integration (below), on a scratch configuration of the same form, on d6a37d6 with that change, extracted core, about 7.5 min of wall time with four runs side by side |
| ss, 3.0 V, -40 C, bcs passives | loops | aux_cmfb_pm 55.9 deg, int_cmfb_pm 80.8, int_pm 86.2, aux_loop_pm 86.8, f_x 6.70 kHz, met | `signoff sim build/scratch/x/senseamp.toml loops --corner ss_bcs`, commit d6a37d6, one copy extracted, 489 s |
| ss, 3.0 V, -40 C, bcs passives | startup | t_on_us 0.160, met | `signoff sim build/scratch/x/senseamp.toml startup --corner ss_bcs`, commit d6a37d6, bias alone, 21 s |
| ss, 3.0 V, -40 C, bcs passives | core_offset | vos_uv -2.39 without mismatch, met | `signoff sim build/scratch/x/fillin_core.toml core_offset --samples 0 --corner ss_bcs`, commit d6a37d6, extracted core, 251 s |
| ss, 3.0 V, -40 C, bcs passives | noise | vn_nv 31.8 nV/rtHz (auxiliary 29.5), met | `signoff sim build/scratch/x/senseamp.toml noise --corner ss_bcs`, commit d6a37d6, extracted core, 68 s |
| ss, 3.0 V, -40 C, bcs passives | headroom | sat_margin_mv 143.8, met | `signoff sim build/scratch/x/senseamp.toml headroom --corner ss_bcs`, commit d6a37d6, schematic, 16 s |
| ff, 3.6 V, 105 C, wcs passives | buffer | pm_deg 68.06, gbw_mhz 1.349, met | `signoff sim build/scratch/x/senseamp.toml buffer --corner ff_wcs`, commit d6a37d6, extracted core, 36 s |
| ff, 3.6 V, 105 C, wcs passives | loops | aux_cmfb_pm 57.9 deg, int_cmfb_pm 92.4, int_pm 87.1, aux_loop_pm 86.9, f_x 4.73 kHz, met | `signoff sim build/scratch/x/senseamp.toml loops --corner ff_wcs`, commit d6a37d6, one copy extracted, 454 s |
| ff, 3.6 V, 105 C, wcs passives | startup | t_on_us 0.428, met | `signoff sim build/scratch/x/senseamp.toml startup --corner ff_wcs`, commit d6a37d6, bias alone, 17 s |
| ff, 3.6 V, 105 C, wcs passives | core_offset | vos_uv -4.02 without mismatch, met | `signoff sim build/scratch/x/fillin_core.toml core_offset --samples 0 --corner ff_wcs`, commit d6a37d6, extracted core, 218 s |
| ff, 3.6 V, 105 C, wcs passives | noise | vn_nv 42.4 nV/rtHz (auxiliary 38.5), met | `signoff sim build/scratch/x/senseamp.toml noise --corner ff_wcs`, commit d6a37d6, extracted core, 64 s |
| ff, 3.6 V, 105 C, wcs passives | headroom | sat_margin_mv 151.2, met | `signoff sim build/scratch/x/senseamp.toml headroom --corner ff_wcs`, commit d6a37d6, schematic, 12 s |
| ff, 3.6 V, 105 C, bcs passives | pd | idd_na 12.1, pd_out_mv 0.222, met | schematic, commit 2103e97 |

Every run met its limits except one at first. The buffer bench gave no figure at ss, 3.0 V, -40 C with bcs passives. Its plain operating point failed (a singular matrix at the bias resistors xr2 and xr3, then gmin and source stepping), and the bench's 300 us transient operating point ended with 2.10 uA on the bias's main output and 1.05 to 1.13 uA on the others, so the bench's bias check stopped the run. The startup bench reads 0.888 uA on every output at that crossing. One run of the same deck outside signoff with a 1.2 ms transient operating point (1594 s of CPU) still read 1.33 uA on the main output and 0.95 to 1.01 uA on the others, with the start-up node discharged, and a loop gain of 1.4e-8 at 10 Hz, so the amplifier was not at a working operating point there either. No cell or limit was changed.

The cause was the reading, not the circuit. Printing every node and branch after the 300 us transient operating point at slow, in a copy of the bench's deck run outside signoff, gave node voltages that a plain operating point started from them as nodesets reproduced within 0.1 mV in 0.9 s of CPU, except the floating nodes of the deselected channel's dummy load, while the branch currents differed: 1.92 uA on the main output and 0.87 to 0.94 uA on the others against 0.715 uA on every output, 11 uA through the loop-breaking source against nothing, and 178 uA from the supply against 64 uA. Trapezoidal integration leaves a ringing capacitor current in each step that does not decay, and the transient operating point hands its last step to the ammeters. The same copy with `.option method=gear` read 0.7152 uA on every output and 64.08 uA from the supply. The buffer deck has no transient of its own, so the method serves only its transient operating point; it now sets Gear. At slow the bench then reads 0.715 uA on every output and the same pm_deg 65.744 and gbw_mhz 1.2709 as before (`signoff sim signoff/senseamp.toml buffer --corner slow`), since the ac analyses' own operating points had the right node voltages; the CI figures at slow were right, and only the bias check had read them through the ringing. At ss, 3.0 V, -40 C with bcs passives the bias check now reads 0.888 uA on every output, as the startup bench does, and the bench is met (row above). The earlier 1.2 ms run's loop gain of 1.4e-8 was not looked into further.

The 300 us had been chosen because a 60 us transient operating point failed the bias check at slow (see Operating points with the choppers static), which was the same ringing. With Gear, a 60 us transient operating point read the same figures to the last printed digit at slow (65.744 deg, 1.2709 MHz, 0.715 uA) and at ss, 3.0 V, -40 C with bcs passives (59.608 deg, 1.7047 MHz, 0.888 uA), in 120 and 126 s of wall time against 441 s with 300 us (`signoff sim` on a scratch configuration holding the 60 us deck, on d6a37d6 with these changes), so the bench now runs 60 us. typ and fast need no transient operating point and read 64.595 deg and 1.5267 MHz, and 61.835 deg and 1.8057 MHz, as before.

The noise bench had the other half of this. Under `signoff sim --schematic` it first stopped on its nodesets by the extraction's flat names (xfill.xd1_lt), which signoff writes itself from the schematic's names when the deck holds the extraction, so those lines were taken out. Its 60 us transient operating point then stopped at typ on the schematic core with "timestep too small" and NaN on every node from en on. With Gear it ran: vn_nv 37.44 nV/rtHz at typ on the schematic core against 36.82 on the extraction. On the extraction the deck with Gear reads 36.822, 34.446 and 39.123 nV/rtHz at typ, slow and fast, against 36.828 with trapezoidal steps at typ (`signoff sim signoff/senseamp.toml noise --corner CORNER`, and `--schematic` at typ, on d6a37d6 with these changes).

The rows from older commits were not run again. The whole-circuit transient benches (amp, offset, tone and core) were not run at any crossing, and pd only at ff, 3.6 V, 105 C.

## Core offset drawn at the typical corner only

The locked row core_offset gives 8 samples and no corners, and signoff draws a row's samples at the typical corner unless the row lists its corners, so every CI run of the drawn core's sign-off so far read the core's offset at typ alone (8 values from -4.12 to -1.99 uV in the CI run of 4e7e85a), where the plan holds it at every corner with 8 samples. The locked file is a copy and is not changed. A row of the project's own, core_offset_corners, runs the same bench and limits at slow and fast with the same 8 samples. At slow it read 8 values from -3.449 to -1.211 uV, met, in about 100 s a run with the eight side by side (`signoff sim signoff/fillin_core.toml core_offset --corner slow`, commit 4e7e85a with that row).

At fast, sample 2 stopped at 77.5 us, on a selector edge, with "timestep too small" at inp; the CI run of e5271ea failed on it. That run's deck, copied out of its run folder and run alone with the kit's .spiceinit, finished with each of these changes, and was read by the bench's own script:

| Change | vos_uv, fast sample 2 | CPU |
|---|---|---|
| step limit 50 ns (the bench before) | stopped at 77.5 us | 77 s to there |
| step limit 40 ns | -2.663 uV | 109 s |
| step limit 20 ns | -2.668 uV | 115 s |
| trapezoidal integration in place of Gear | -2.664 uV | 85 s |
| reltol 1e-5 in place of 1e-4 (ten times tighter) | -2.627 uV | 181 s |
| abstol 1e-14 and chgtol 1e-16 | -2.615 uV | 211 s |
| 100 fF on inp (not taken: it changes the circuit's kickback) | -3.008 uV | 109 s |

The bench now limits its steps to 40 ns. With it, `signoff sim signoff/fillin_core.toml core_offset --corner CORNER` read all 24 runs: typ -4.118 to -1.995 uV, slow -3.448 to -1.210 uV and fast -4.854 to -2.663 uV, every one met, against -4.1185 to -1.9944 and -3.449 to -1.211 uV with 50 ns at typ and slow (at most 0.001 uV moved). The ten times tighter run of fast sample 2 moved by 0.04 uV, against a tenth of the margin of 100 uV.

## Offset bench started near its settled state

The offset bench simulated 600 us from enable in each of its 24 runs. A first attempt replaced the sequencer by bench pulse clocks, settled the two static chopper states (ch1 and ch2 both low, both high) each in a 400 us transient from the integrator's reset, and started a 301.5 us chopped run from the mean of the two (`.ic` on the integrator's nodes). At typ sample 6 it read 1.904 uV against 2.052 uV for the bench on the same cells, 0.15 uV apart against a tenth of the stretch margin of about 1.8 uV, in 251 s of CPU against 761 s. At slow it did not settle: the mean of the two static states starts 250 to 760 uV from the settled state, the error falls only to about 0.66 of itself each chopping period (a time constant of about 48 us), and sample 1 read 3.99 uV with its period averages still drifting by 0.4 uV a period at 301 us. Sample 2's reset operating point failed at slow. Settling at slow would take about 450 us, most of the 600 us that the bench simulates, so that attempt was dropped (schematic, scratch runs outside the configuration, on a snapshot of the cells taken while the re-bias was in progress, which is no commit).

The same slow decay is what shortens the bench now. Past about 150 us from enable the offset-correction loop is linear and settles with one dominant pole, so each chopping period's mean error is a fixed ratio of the one before (0.63 to 0.67 at slow, 0.49 at typ). The bench runs to 320 us, and the post-processing fits c + A r^k to the eight period means from 160 us on and prints c, the settled value, with the last period mean, the ratio and the fit's rms residual beside it. The old bench's mean over the last 200 us of 600 us still held part of the tail at slow. One run of the new deck extended to 600 us, at slow with all 8 samples on the extracted core (this round's cells, which are those of commit afac0a2), read each sample three ways:

| Sample | Old reading, mean 400 to 600 us | New reading, fit 160 to 320 us | Fit 300 to 600 us | Ratio a period |
|---|---|---|---|---|
| 1 | -1.528 uV | -1.561 uV | -1.563 uV | 0.643 |
| 2 | -2.782 | -2.781 | -2.779 | 0.645 |
| 3 | -1.363 | -1.742 | -1.728 | 0.669 |
| 4 | -2.269 | -2.138 | -2.146 | 0.629 |
| 5 | -2.859 | -3.417 | -3.380 | 0.649 |
| 6 | timestep too small at 13.2 us | | | |

The new reading agrees with the settled value of the long run within 0.04 uV, and differs from the old reading by at most 0.56 uV (sample 5), which was the old bench's own error, against a tenth of the stretch margin of about 1.7 uV. Windows from 120 us and 100 us read sample 3 0.07 and 0.20 uV off, so the fit starts at 160 us. Sample 6 stopped near the node ref 1.2 us after enable. The pulse train that holds the step to 12.5 ns through the supply ramp ended at 13 us. It now runs to 20 us, and the 320 us bench at slow with 6 samples then read samples 1 to 5 as the long run did (to 0.001 uV) and sample 6 as -5.351 uV, in 400 s of CPU a run with twelve runs side by side (`signoff sim signoff/senseamp.toml offset --corner slow --samples 6`).

The fit window was then moved to 110 to 250 us, and the bench ends at 250 us, since the period means are geometric from about 100 us on at every corner (ratio 0.49 at typ, 0.27 at fast, 0.63 to 0.65 at slow). The same records fitted over the new window read every sample of the 600 us run at slow within 0.27 uV of its settled value (sample 5, -3.650 against -3.380 uV, next sample 3 at 0.09 uV), and every sample of the CI run of 9d12f4a at all three corners within 0.23 uV of that run's reading, against a tenth of the stretch margin of about 1.7 uV. The new bench's figures are in the CI run listed under Bench times.

## The model's run of the core

The model bench runs one copy of the drawn core with its drivers into the integrator's transistor input for 127.6 us. The sense source reverses once, at 87.6 us, and the selector runs fill-in, holds channel 1 and runs fill-in again, so every edge of one polarity has a twin of the other polarity a whole number of chopping periods later. A loss at an edge is read from the straight lines of the integrating capacitors' voltage before and after the edge, and only the part that scales with the signal is kept. Three things went wrong on the way, each in a `signoff sim` run of the model's deck at typ on the extracted core, on the cells of commit 0f20cfa, before the deck was committed:

| Attempt | What it read | Cause | Fix |
|---|---|---|---|
| twins alone, one fill-in period at each polarity | the selector-edge width of one phase read 0.69 and 0.94 ns from two edges 20 us apart, the same at reltol 1e-4 and 1e-5 (within 0.003 ns) | what does not scale with the signal (about 120 to 140 uV of the capacitors' voltage a selector edge) moves by up to 1.3 uV over the 74 mV that the integrator drifts in a period | fill-in runs two periods at +vd, so each selector edge comes at two levels of one polarity, and the width is fitted together with a term in the integrator's level |
| the first selector edge, 3.5 us after the integrator's reset is released | -84.5 uV against -118.5 uV at the same phase 20 us later | the core and the integrator still settling | the record is read from 21 us on, and fill-in at +vd runs from 22.5 to 62.5 us |
| mismatch samples 1 and 2 at typ | selector-edge widths of 24 and 26 ns, and later "the edges are all of one polarity" | the integrator's output also holds its input nodes' voltage, about 20 kOhm times the current, which steps at every change of channel; with a Gm mismatch of 4% that step no longer cancels between twins (20 kOhm times 30 pF times 4% is about 24 ns). The channels' unchopped offsets (2 to 3 mV) exceed the 2 mV test signal, so the slope's sign does not give the input's polarity | the losses are read on the capacitors' own voltage, the output plus the input nodes' difference, and the polarity comes from the timeline; the same samples then read 0.58 and 0.57 ns |

The final deck at reltol 1e-4 against the same deck at reltol 1e-5, at typ without mismatch (114 and 176 s of CPU), with the small-signal blocks of the same run:

| Figure | reltol 1e-4 | reltol 1e-5 | Moved | Tenth of the margin |
|---|---|---|---|---|
| fillin_gain_db | 34.857 dB | 34.911 dB | 0.054 dB | 1.49 dB |
| tone_held_dbc | -46.641 dBc | -46.637 dBc | 0.003 dB | |
| tone_fillin_dbc | -81.498 dBc | -81.549 dBc | 0.051 dB | |
| held 5 kHz tone at 105 kHz (the agree bench's model half) | -55.215 dBc | -55.209 dBc | 0.006 dB | 0.3 dB |
| tau_held_ns, step_ns, kickback_ns, cross_ns | 38.92, 0.652, 0.598, 0.398 | 38.94, 0.650, 0.599, 0.393 | at most 0.02 ns | |
| gap_ns, gap_max_ns, sel_skew_ns | 13.153, 14.695, 1.245 | 13.149, 14.686, 1.237 | at most 0.009 ns | 0.82, 0.53, 0.88 ns |
| dummy_ratio, gm_mismatch_pct | 0.9904, 0.0001 | 0.9904, 0.0005 | | |

The crossover is f_x = Gm_aux Gm_cor / (2 pi Cint gm1), with Gm_aux from the core's run, Gm_cor and gm1 from the small-signal deck of the blocks alone, and Cint from one integrating capacitor. It read 5.368, 3.30 and 9.49 kHz at typ, slow and fast (`make model`, commit 92bfd95, without mismatch), against 5.37, 3.30 and 9.49 kHz from the loops bench, which closes the offset-correction loop through the whole amplifier (CI run of 7ce6580).

The planted fault integrator_pair_narrow, applied to a copy of the project at commit d907d2d, moved the model bench at typ to dummy_ratio 0.661 (against 0.990), step_ns 1.41 (0.65) and tau_held_ns 50.4 (38.9), so row dummy_match catches it.

## The model against the transistors

The model's held tones agree with the tone bench's within 0.3 dB, while its fill-in tone reads 2.6 to 4.8 dB below the tone bench's. The model's figures are from `make model` on commit 92bfd95 without mismatch, the tone bench's from the CI run of 7ce6580 (the cells are the same):

| Corner | Held, model | Held, tone bench | Fill-in, model | Fill-in, tone bench | Fill-in gain, model | Fill-in gain, tone bench |
|---|---|---|---|---|---|---|
| typ | -46.64 dBc | -46.5 dBc | -81.50 dBc | -78.1 dBc | 34.86 dB | 31.7 dB |
| slow | -44.55 | -44.3 | -81.30 | -76.5 | 36.75 | 32.2 |
| fast | -48.72 | -48.6 | -83.33 | -80.7 | 34.61 | 32.2 |

At typ the model's fill-in tone is made of the kickback, which alone would read -77.0 dBc, and the channels' own losses, which alone would read -84.6 dBc. The losses at the selector edges (0.14 to 1.17 ns, larger in one chopper state than the other) sit half a 200 kHz period from the chopping edges, so they partly cancel the kickback and the losses at the other channel's chopping edges (0.34 to 0.51 ns). The tone bench's run with the integrator held in reset read -75.3 dBc (What makes up the fill-in residual), 0.65 ns at 4 F_CH outside the integrator, of which the model holds the kickback's 0.60 ns. The rest, which the runs behind that note did not separate (the main path's own product, clock coupling into it), is not in the model. Whether it makes up the gap between the two fill-in tones was not run down; the model's residual at typ is about 0.35 ns at 4 F_CH against the tone bench's 0.50 ns. The specification's fill-in row is the model's, and every sample of it is met with at least 11.9 dB to spare. The stretch row tone_dbc reads the model's optimistic fill-in tone, so its figure is noted beside the tone bench's in the README.

The agree bench compares the held 5 kHz tone at 105 kHz, which the transistors and the model read as -54.864 and -55.215 dBc at typ (error -0.35 dB, `signoff sim signoff/senseamp.toml agree --corner typ`, commit 2ac4aaf). The transistor run's window opens at 0.3 ms. A run of the same deck to 2 ms at slow, the corner that settles slowest, read the tone from several window starts, with the tail as the output's mean over the first 200 us of the window less its settled mean over 1.2 to 2.0 ms (-16.5 uV), against a tenth of the 290 uV tone:

| Window start | 5 kHz tone | Moved against the window from 1.2 ms | Tail over 20 us | Tail over 200 us |
|---|---|---|---|---|
| 0.15 ms | -54.90 dBc | 0.10 dB | 267 uV | 76 uV |
| 0.20 ms | -54.78 dBc | 0.22 dB | 92 uV | 26 uV |
| 0.25 ms | -55.01 dBc | 0.01 dB | 33.5 uV | 9.1 uV |
| 0.30 ms | -55.02 dBc | 0.03 dB | 10.9 uV | 3.1 uV |
| 0.50 ms | -55.00 dBc | 0 | 0.05 uV | 0.01 uV |

At typ and fast the tail at 0.3 ms was 1.7 and 2.0 uV. The deck with steps of at most 10 ns read -54.873 dBc at typ against -54.864 dBc at 50 ns, 0.009 dB against a tenth of the 3 dB margin (693 s of CPU against 341 s). These runs were made with a scratch command bench of the same deck on the cells of 0f20cfa.

## Gm mismatch between the channels

Over the 8 mismatch samples the model reads the channels' Gm mismatch as -4.4 to 4.1% at typ, -5.7 to 5.0% at slow and -3.3 to 3.2% at fast, and the fill-in gain at 2 F_CH + 1 kHz (101 kHz) as -11.6, -13.2 and -9.5 dB at worst (`make model`, commit 92bfd95). Fill-in is then worse than held there, as the design review's finding 31 found on the transistors (fill-in 11 dB worse with two samples at typ), and the project's stretch row fillin_101 misses at 18 of its 24 samples. Each channel's tail comes from its own bias chain. The fix, both tails mirrored from one reference branch through a pair of large devices drawn common-centroid, is made with the core's redraw (One tail mirror for both channels, below).

## One tail mirror for both channels

Both channels' tail devices xmt (12u/8u, 4.8 uA) now mirror one reference branch, the cell aux_tail, through the shared gate line tg. Its PMOS diode xmd (5u/8u, 2 uA) takes one NMOS copy of each channel's 1 uA diode, so the branch maps onto itself under the mirror between the channels, and the ratio of the two tails depends on the two xmt alone. Each channel's own chain (xmb, xmbt, xmpt) still biases its folding cascodes and its common-mode loop. At 0.4 uA/um both xmt run at gm/ID 4.0 with a vdsat of 0.33 V (typ, an operating point of the devices alone outside signoff). The kit's mismatch for the hv PMOS then gives the ratio of the tails, and with it the channels' Gm mismatch, at one sigma:

| Term in the kit's model | Per device | Ratio of the two tails |
|---|---|---|
| delvto, 4.5 mV um over the root of 96 um2, times gm/ID 4.0 | 0.46 mV, 0.18% | 0.26% |
| factuo, 0.4% um over the root of 96 um2 | 0.041% | 0.058% |
| width and length, 3 nm each on 12 um and 8 um | 0.025% and 0.038% | 0.035% and 0.053% |
| all four | | 0.27% |

The threshold term falls with the tail's length at a given current, not with its width, so the length of 8 um sets it and the width sets vdsat. The tail keeps at least 684 mV over vdsat (slow, vcm 1.0 V), and the least margin of the signal path is unchanged. The nominal Gm is 1.4% lower than before at typ (53.88 against 54.62 uS), 0.7% at slow and 1.9% at fast, since 2.4 times the diode's 2 uA gives 4.81 uA against 4.89 uA from the former 5:1 mirror.

### The shared gate line

tg carries each channel's tail kick at its chopping edges into the other channel while that one is selected. It was first decoupled to vdd by xmc, a 20u/20u hv PMOS used as a gate capacitor (1.7 pF), chosen for its density of about three times a cap_cmim's; that device stopped three benches' transients (The gate capacitor on tg stops the transients, below), and tg is now decoupled by two cap_cmim of 24u by 24u (0.86 pF each) mirrored about the axis. With the gates of xmd and both xmt, tg carries 2.5 pF, and the diode's 8.0 uS sets a time constant of 0.31 us.

At a chopping edge of channel 2 its input chopper moves the tail node by 63 mV at peak. xmt's gate-drain capacitance of 2.2 fF, mostly overlap, puts 0.14 fC onto tg, which moves it by 2.2 fF x 63 mV / 2.5 pF = 56 uV and channel 1's tail by gm/ID x 56 uV = 0.022% at peak. xmt's gate-source capacitance ends on vdd, which does not move, so it loads the line and adds no charge. The tail node returns within 20 ns and the charge flows back through the same capacitance, so the dip on tg is followed by a rise of 1.5 uV that decays with the line's 0.31 us. Each of the two parts alone is about 0.5 uV us, an equivalent width of 0.002 ns in the other channel, and together they leave 0.005 uV us or less over the model's reading window (up to 2.4 us after the edge), about 0.00002 ns. The model's width for the selected channel disturbed at the other's chopping edges (cross_ns) read 0.40 ns on the extracted core in the CI run of 92cccc0, 0.17 ns in the design review's reading of an earlier drawing, and 0.008 ns on the schematic (typ, no mismatch). xmc does not change that integral, and it holds the peak to a third of what the gates alone would allow. Note that it does not help against a step coupled onto tg from another line either. Such a step settles within the model's window and costs both channels a width of its charge over the diode's 2 uA, independent of the line's capacitance, for example 0.17 ns for 0.1 fF to a 3.3 V clock or selector line. tg must therefore be routed shielded and away from those lines. The 63 mV, the 56 uV on tg and the integral come from a nominal run of the model's core deck at typ on the schematic (40 us, with tg and both tail currents recorded, 34 s of CPU), in which the hand estimate of the peak came within 1% of the simulated one.

### Before and after

Each figure is from `signoff sim` of the model bench on the schematic core with the row fillin_101's 8 mismatch samples, through a scratch configuration (build/scratch/senseamp_schematic.toml, not committed) whose model bench runs without `--drawn fillin_core` and lists aux_tail among its cells, with `--schematic --samples 8 -j 1`. Before is the cells of commit 92cccc0, after is those of branch wt-tail at commits f77cd19 to 1d65da7, which differ in comments only. The samples use the same seeds but not the same draws of the tails, because the netlists differ. At typ:

| Sample | Gm mismatch, before | Gm mismatch, after | fillin_gain_101_db, before | fillin_gain_101_db, after | Fill-in 101 kHz tone, before / after |
|---|---|---|---|---|---|
| 1 | 2.65% | -0.09% | -9.7 dB | 19.6 dB | -46.2 / -75.3 dBc |
| 2 | 0.52% | -0.16% | 5.0 dB | 15.1 dB | -60.2 / -70.2 dBc |
| 3 | -0.36% | 0.10% | 8.3 dB | 18.9 dB | -63.2 / -74.0 dBc |
| 4 | 3.22% | -0.17% | -11.0 dB | 14.5 dB | -44.1 / -69.8 dBc |
| 5 | 0.50% | 0.37% | 5.1 dB | 8.1 dB | -60.2 / -62.9 dBc |
| 6 | 0.44% | 0.08% | 6.1 dB | 21.3 dB | -61.7 / -76.9 dBc |
| 7 | -5.05% | -0.22% | -14.8 dB | 12.8 dB | -40.1 / -67.5 dBc |
| 8 | -0.44% | 0.31% | 6.7 dB | 9.3 dB | -61.4 / -64.2 dBc |

The same runs at every corner, over the 8 samples unless named:

| Corner | Figure | Before | After |
|---|---|---|---|
| typ | Gm mismatch, 8 samples | -5.05 to 3.22% (rms 2.34%) | -0.22 to 0.37% (rms 0.21%) |
| typ | fillin_101 met | 5 of 8 | 8 of 8 |
| typ | fillin_gain_101_db, least / median | -14.8 / 5.1 dB | 8.1 / 14.8 dB |
| typ | held 101 kHz tone | -55.8 to -54.7 dBc | -55.8 to -54.6 dBc |
| typ | fill-in 101 kHz tone | -63.2 to -40.1 dBc | -76.9 to -62.9 dBc |
| typ | fillin_gain_db (199 kHz) | 25.34 to 28.18 dB | 26.70 to 28.41 dB |
| typ | cross_ns, samples / nominal | -0.048 to 0.070 / 0.0080 ns | -0.004 to 0.032 / 0.0107 ns |
| typ | Gm of a channel, nominal | 54.62 uS | 53.88 uS |
| typ | CPU of the command, 9 runs | 853 s | 875 s |
| slow | Gm mismatch, 8 samples | -6.53 to 3.83% (rms 2.91%) | -0.31 to 0.39% (rms 0.25%) |
| slow | fillin_101 met | 5 of 8 | 8 of 8 |
| slow | fillin_gain_101_db, least / median | -16.4 / 4.9 dB | 8.0 / 12.6 dB |
| slow | held 101 kHz tone | -54.1 to -52.7 dBc | -54.1 to -52.6 dBc |
| slow | fill-in 101 kHz tone | -63.2 to -36.5 dBc | -76.0 to -61.0 dBc |
| slow | fillin_gain_db (199 kHz) | 25.90 to 28.89 dB | 27.02 to 29.01 dB |
| slow | cross_ns, samples / nominal | -0.017 to 0.106 / 0.0258 ns | 0.015 to 0.067 / 0.0280 ns |
| slow | Gm of a channel, nominal | 48.41 uS | 48.09 uS |
| slow | CPU of the command, 9 runs | 881 s | 904 s |
| fast | Gm mismatch, 8 samples | -3.82 to 2.59% (rms 1.85%) | -0.14 to 0.37% (rms 0.19%) |
| fast | fillin_101 met | 5 of 8 | 8 of 8 |
| fast | fillin_gain_101_db, least / median | -13.0 / 4.4 dB | 7.4 / 16.5 dB |
| fast | held 101 kHz tone | -57.7 to -56.9 dBc | -57.7 to -56.8 dBc |
| fast | fill-in 101 kHz tone | -64.4 to -44.0 dBc | -77.6 to -64.5 dBc |
| fast | fillin_gain_db (199 kHz) | 25.87 to 29.05 dB | 27.50 to 28.96 dB |
| fast | cross_ns, samples / nominal | 0.007 to 0.100 / 0.0488 ns | 0.041 to 0.063 / 0.0492 ns |
| fast | Gm of a channel, nominal | 61.15 uS | 59.98 uS |
| fast | CPU of the command, 9 runs | 843 s | 891 s |

Fill-in is no worse than held at 2 F_CH + 1 kHz in every sample at every corner after the change, at 7.4 dB or more, where before it was up to 16.4 dB worse. The residual Gm mismatch of 0.19 to 0.25% rms over the samples is near the 0.27% estimated from the tails alone. The selected channel's width at the other's chopping edges and the fill-in gain at 199 kHz moved by no more than their spread over the samples. These runs are on the schematic core. On the redrawn core's extraction, with the two xmt interleaved beside xmd and xmc, `signoff sim signoff/senseamp.toml model --corner typ` at commit a339a01 (1608 s of CPU for its 9 runs, three at a time beside a CI run) read:

| Figure at typ | Drawing before (CI run of 92cccc0) | Redrawn core |
|---|---|---|
| Gm mismatch, 8 samples | -4.40 to 4.09% | -0.20 to 0.52% |
| fillin_gain_101_db, 8 samples | -11.9 to 12.6 dB, 6 missed | 7.8 to 28.7 dB, none missed |
| fill-in 101 kHz tone, nominal | -118.0 dBc | -86.0 dBc |
| cross_ns, nominal / 8 samples | 0.398 / 0.371 to 0.467 ns | 0.354 / 0.324 to 0.416 ns |
| Gm of a channel, nominal | 55.29 uS | 54.52 uS |

The extracted tg couples 0.054 fF to each of p1xb and p2xb, which by the estimate above costs about 0.09 ns of width in each channel; its largest coupling to a switching line.

The operating-point benches on the same cells (`signoff sim signoff/senseamp.toml BENCH --corner C --schematic -j 1`, before from a copy of commit 92cccc0, after on branch wt-tail at commits f77cd19 to 1d65da7):

| Bench | Corner | Before | After | CPU, before / after |
|---|---|---|---|---|
| headroom, least sat_margin of vcm 0.8 and 1.0 V | typ | 154.78 mV (xmain.xm4) | 154.78 mV (xmain.xm4) | 57 / 57 s |
| headroom | slow | 132.53 mV (xmain.xm4) | 132.53 mV (xmain.xm4) | 18 / 12 s |
| headroom | fast | 124.76 mV (xmain.xm6) | 124.77 mV (xmain.xm6) | 61 / 52 s |
| headroom, xmt's margin, least of vcm 0.8 and 1.0 V | typ / slow / fast | 984 / 732 / 1235 mV | 922 / 684 / 1153 mV | |
| headroom, aux_tail's least margin (xmd) | typ / slow / fast | | 816 / 895 / 731 mV | |
| loops | typ | no operating point (transient operating point, timestep too small) | aux_loop_pm 86.87 deg, f_x 5.51 kHz, aux_cmfb_pm 57.06 deg, int_cmfb_pm 89.71 deg, int_pm 82.79 deg | 257 / 140 s |
| startup | typ | not run | t_on 0.316 us, every bias output 1.001 uA | 84 s (after) |

The loops bench on the schematic of commit 92cccc0 lost the released loop's operating point at typ (gmin and source stepping, then the transient operating point with a timestep too small), while the same deck found it on the new cells. The bench's nodesets were set on the drawn core, and why the schematic of the old cells failed was not run down. The bench was not run at slow or fast.


### The gate capacitor on tg stops the transients

The CI run of commit a312aa6, the first with aux_tail on the redrawn core, took 51.9 minutes of wall time and 363 minutes of CPU and ended SIGNOFF FAIL. The drawn core's sign-off passed (core_offset -3.23 to 1.22 uV at typ, core_offset_corners -2.80 to 1.99 uV at slow and -3.88 to 0.53 uV at fast), and every row of the macro that gave a value was met, but three benches stopped with a timestep too small: the offset bench at typ sample 2 (133.8 us) and slow samples 2 and 7, the start-up bench's slow supply ramp at ens (156.7 us), and the loops bench's transient operating point at typ and fast. The planted fault startup_open then had nothing to catch. Main was left at commit 3a59dfd.

| Attempt | Run | Outcome |
|---|---|---|
| 20 fF of wire on the macro's enable (cells/senseamp.spice), on each enable of the start-up bench and on the loops bench's enable | `signoff sim` of startup at slow, offset at typ with 2 samples and at slow with 7, loops at typ and fast | start-up met at slow (0.240 us), offset slow samples 2 and 7 and loops at fast ran, but offset typ sample 2 stopped at the same 133.767 us, offset slow sample 5 stopped at 6.19 us, and loops at typ still found no operating point; not kept |
| the two 10u/20u fingers of xmc in the extraction replaced by two 0.85 pF linear capacitors from tg to vdd, everything else as in the failing run | the failing run's own deck and cells run again with ngspice in a scratch folder, offset typ sample 2 and loops typ | both ran through: the offset run to 250 us, and loops read aux_cmfb_pm 57.06, int_cmfb_pm 89.71, int_pm 82.79 and aux_loop_pm 86.83 deg and f_x 5.58 kHz at typ |
| xmc replaced in aux_tail by two cap_cmim of 24u by 24u from tg to vdd, mirrored about the axis at the sides above the loads (kept) | `signoff sim` of startup at slow, offset at typ with 2 samples and at slow with 7, and loops at typ and fast, on the redrawn extraction | every run gave its figure: startup 0.236 us at slow, offset 1.06 to 2.22 uV at typ and -2.66 to 2.35 uV at slow, aux_cmfb_pm 57.06 and 52.05, int_cmfb_pm 89.71 and 75.95, int_pm 82.79 and 82.50, aux_loop_pm 86.83 and 85.32 deg at typ and fast |

So the 20u/20u hv PMOS used as a gate capacitor on tg, and not the rest of the change, stops the transients. The decoupling is now two cap_cmim halves placed off the matched devices as the dummy centres' capacitors are, which widens the cell to 207.6 um. The CI run of that drawing (commit 96b04b1) then stopped in the drawn core's own sign-off: core_offset at typ sample 4 stopped at 67.5 us with a timestep too small at node inp, while the 7 other samples and the 16 of core_offset_corners gave their figures, so the macro's rows were not run. The same bench had run all 24 samples on the drawing with the gate capacitor. The failing run's own deck and cells, rerun with ngspice in a scratch folder, stopped at the same 67.5 us, and ran through to 111 us with the two cap_cmim on tg replaced by linear 0.86 pF capacitors. The kit's cap_cmim puts 55 mOhm in series with its plate (capacitors_mod.lib), a time constant of about 47 fs at 0.86 pF; the dummy centres' capacitors carry the same resistor and did not stop any run. What makes that internal node stop the step control at this sample was not run down.

The stop is at 67.5 us, the selector's edge that hands the integrator to channel 2, and ngspice reports a step of 5e-20 s there, which is what is left of a step cut eight times over by Newton iterations that do not converge. The failing run's deck was run again in scratch folders with one option changed at a time, each with ngspice alone outside signoff (six to eight runs side by side, so the times are longer than a quiet run's):

| Change to the bench's options or its .tran line | Outcome at typ sample 4 |
|---|---|
| itl4=50, or itl4=100 with itl3=8 | stopped at 67.5 us |
| gmin=1e-13 | stopped at 67.5 us |
| abstol=1e-13 and vntol=1e-7 | stopped at 67.5 us |
| chgtol=1e-16 | stopped at 67.5 us |
| first step 10 ns instead of 20 ns | stopped at 67.5 us |
| trtol=3 | ran to 111 us, 197 s |
| cshunt=1e-16 (0.1 fF on every node) | ran to 111 us, 173 s |
| steps of at most 30 ns instead of 40 ns | ran to 111 us, 176 s |
| steps of at most 20 ns | ran to 111 us, 151 s |

The bench now takes steps of at most 30 ns, a change of the bench's numerics alone, as the 40 ns limit before it was for fast sample 2. All 24 samples then ran (`signoff sim signoff/fillin_core.toml core_offset --samples 8` at typ, slow and fast, commit 38f0d71): -3.68 to 0.32 uV at typ, -3.20 to 0.95 uV at slow and -4.38 to -0.27 uV at fast, in 1385, 1361 and 1241 s of CPU for the eight runs of each corner (eight and four at a time), about 170 s a run against 102 to 146 s in the CI run of 3ea83a2.

The CI run of commit 38f0d71, with that step limit, passed the drawn core's sign-off and every row of the macro but the four of the loops bench, which found no operating point for its released offset-correction loop at slow (gmin and source stepping failed, then the transient operating point stopped at en). It took 65.1 minutes of wall time and 464 minutes of CPU (user and system). The released loop's only dc path through its integrator is the loop itself, so the operating point hangs on the loop's whole gain. Each change below was run on that loop alone, the bench's deck with its other loops left out (ngspice outside signoff, scratch folders), and then as the bench:

| Change | Outcome |
|---|---|
| a nodeset on tg from the settled transient | slow: no operating point |
| the same and 10 fF of wire on en, as in the start-up bench | slow, typ and fast found it on the loop alone; as the whole bench (`signoff sim signoff/senseamp.toml loops`) typ and fast then lost it |
| nodesets on tg and on the core's channel nodes a1, a2, o1 and o2 from the settled transient, with and without the wire on en | slow and fast found it, typ lost it (the gain network's self-heating node went to NaN) |
| 1 GOhm beside each integrating capacitor of the released copy, as the other copy has (kept) | found by the first Newton iteration at every corner, on the loop alone and as the whole bench, with the decks of 38f0d71 and with the nodeset and wire above |

So which corner failed moved with the netlist's order rather than with the circuit. The resistors are about 900 times the 30 pF capacitors' impedance at 5 kHz, so they leave the loop gain near f_x as it was: `signoff sim signoff/senseamp.toml loops --corner C` read aux_loop_pm 86.88, 87.73 and 85.35 deg at typ, slow and fast with f_x 5.58, 3.41 and 9.87 kHz, against 86.83 and 85.32 deg at typ and fast without them on the same drawing, and aux_cmfb_pm 57.06, 62.60 and 52.05, int_cmfb_pm 89.71, 101.26 and 75.95 and int_pm 82.79, 83.11 and 82.50 deg, in 228, 273 and 204 s of CPU.

The CI run of commit 34d9bd0, with the resistors, passed both sign-offs: 224 tests, SIGNOFF PASS for fillin_core and for senseamp with its 32 rows met and its three faults caught, in 46.7 minutes of wall time and 323 minutes of CPU (user and system) on 8 cores, with no other simulation beside it. Its tone runs took 507 to 523 s held and 770 to 806 s in fill-in, the agree bench's transistor runs 384 to 391 s, and each model core run 148 to 156 s (the benches' own timers).

## The main path's noise above f_x

Above f_x the offset-correction loop no longer corrects the main amplifier, so its own noise, flicker included, is the macro's input noise up to its flicker corner. The band bench (`signoff sim signoff/senseamp.toml band`, a .noise of the whole amplifier at its gain of 10 with the loop closed and the choppers static, the auxiliary channel's generators taken at their density at F_CH) read the largest input-referred density from 100 Hz to 50 kHz as 74.8, 80.0 and 67.8 nV/rtHz at typ, slow and fast on the extracted core, peaking near f_x, with the main amplifier of commit 0dd6bd1 and this round's other cells. With its choppers static the auxiliary chain itself reads 546 to 666 nV/rtHz at 100 Hz, which the chopped circuit moves to F_CH. The per-device densities put the folding sinks xm3 and xm4 on top (44 nV/rtHz each at 3.2 kHz at slow), then the input pair (29 each), with the sinks' flicker corner above 40 kHz. o1 and the folding nodes leave the sinks no room for a lower gm/ID (design review, finding 27), so the fix is gate area at the same density. Each attempt was run first on the band deck's circuit alone, outside signoff with the kit's .spiceinit and the schematic core (the study deck), then on the band and headroom benches:

| Attempt | Band peak, typ / slow / fast | Least sat margin, typ / slow / fast | Outcome |
|---|---|---|---|
| before: pair 30u/1u, sinks 40u/2u | 75.3 at 5.0 kHz (study deck, typ) | 149 / 129 / 136 mV | row missed |
| 1: pair 60u/2u, sinks 80u/4u, the sinks' bias mirror at 4u | 51.2 / 52.0 / 50.1 (study deck) | 134 / 115 / 153 mV (sinks at slow) | kept, less the sinks' margin at slow |
| 2: as 1 with sinks 48u/8u (gm/ID 9.5 at typ) and the mirror's xm9 and xm10 6u/6u | 44.0 / 43.8 / not run (study deck) | 81 / 69 mV at the sinks | rejected: sat_margin under 100 mV |
| 3: as 1 with xmnc 0.7u (nc about 17 mV higher) and the cell's wire loads | 50.8 / 51.6 / 49.8 (band bench, extracted core) | 154.8 / 132.5 / 124.8 mV (headroom bench, worst of vcm 0.8 and 1.0 V) | kept |

With attempt 3 the loops bench lost the released offset-correction loop's operating point at typ and fast (gmin and source stepping failed, then the transient operating point with a timestep too small at xbias.enlb), where the same nodesets had served the smaller amplifier. The presettle transient now also hands the main amplifier's o1, da, tail and nz to that operating point as nodesets, and the bench then read aux_loop_pm 86.8 and 85.2 deg and f_x 5.66 and 10.06 kHz at typ and fast (`signoff sim signoff/senseamp.toml loops`, commit 8f8ede5).

Attempt 3 leaves the sinks at 24.6 nV/rtHz each at the peak at typ and the pair at 15.3, and puts the buffer's phase margin at fast at 60.6 deg with the wire loads (buffer bench, both ends of the common-mode range), against 61.8 deg before.

## The core redrawn from its schematic

The design review of the drawn core (findings 20 to 23) found that only the input pairs were common-centroid, that channel 2's multiplexer switches were shifted copies of channel 1's, that s1 and s2 were of unequal length with the s2 spine 2 um from o1n, and that the MIM plate of channel 1's dummy centre covered one folding sink. The layout script repeated the schematic's sizes and held about 70 hand-typed spine positions, so a multiplexer switch at two fingers aborted the build on a Metal3 clash. Finding 29 showed that a ratio of totals cannot see a line that couples into one side of a pair, and finding 31 asked for both tails to be drawn common-centroid with their reference diode.

The script now reads each device's w, l and nets from the cells, flattened to names such as a1.m1, and holds only the finger counts, the devices split into units, the order of each row and the classes of nets. Rows are centred on the axis from their widths, with channel 2's side to the right and channel 1's mirrored to the left. Each spine is placed at the free column nearest its pins that clears every stub of the rows it crosses, and a net and its mirror are placed as a pair. Tracks are packed in each row's channel with the signal and bias nets lowest, then the supplies, then the clock and selector nets. Both matching figures were read from build/extracted/fillin_core.spice after `signoff extract signoff/fillin_core.toml fillin_core`, by a short script outside the repository:

| Drawing | Largest \|C(line, p) - C(line, n)\| x 3.3 V | Largest channel 1 to channel 2 difference of a net's total | Cell |
|---|---|---|---|
| before (commit 92cccc0) | 4.11 fC, s2 on o1 (1.311 and 0.066 fF) | 39.9%, d1n and d2n (2.91 and 4.06 fF) | 168.4 x 113.5 um, script of 902 lines |
| mirrored floor plan, first build | 1.10 fC, p1sb on c1 (1.188 and 1.521 fF) | 189%, the dummy centres m1 and m2 | 160.4 x 189.5 um |
| pair stubs to one height, dummy loads turned with their side | 0.86 fC, p2s on o2 (0.291 and 0.031 fF) | 20.0%, the CMFB tails ct | 160.4 x 188.5 um |
| clock nets 5 um from signal nets on Metal3 | 0.24 fC, s1 on c1 (0.841 and 0.768 fF) | 20.7%, ct | 160.4 x 190.5 um |
| mirrored nets that overlap between blank tracks (5489773) | 0.24 fC, s1 on c1 | 5.3%, ct (23.19 and 24.41 fF) | 160.4 x 197.5 um, 31,686 um2 |
| capacitors over the sides above the sinks (43d2e07) | 0.24 fC, s1 on c1 (0.840 and 0.767 fF) | 4.5%, ct (26.43 and 25.24 fF) | 160.4 x 166.4 um, 26,704 um2, script of 928 lines |

Three causes stood out. The dummy loads of channel 1 were drawn with the schematic's pin order, not turned, so m1 reached the middle and m2 the far end. A clock gate's stub between two switch pins runs beside each pin's stub up to that pin's track, so a pair whose nets sit on different tracks couples unequally into every gate line; both stubs of a pair now rise to the higher of the two tracks. In the interleaved rows each channel's bias nets cross the axis and overlap their mirrors, so the two take neighbouring tracks of different neighbours; they now sit between two blank tracks, and the lower one alternates between the two rows of a pair. The remaining 0.24 fC is the s1 gate stubs of the multiplexer against the c1 tracks, about half the 0.5 fC limit.

A multiplexer switch drawn with two fingers (mux.s1p in the script's record, a scratch copy of 5489773) built without a coordinate typed, passed DRC and LVS, and its extraction held two 1 um devices from c1p to intp. The first try, before 5489773, failed DRC (Act.b and pSD.d) because the left side of a row was placed as the mirror of the right side's widths; each side is now placed from its own. The same copy with the cells' xs1p at 3 um and xm3 and xm4 of aux_ota at 8 um passed DRC and LVS too, at 160.4 x 198.5 um. The script's spine centres were once summed over a set of rows, whose order follows Python's string hashing, so two builds at once wrote different GDS; the two-builds test caught it and the rows are now sorted.

The crossed-multiplexer fault now lands the pins of channel 2's integrator switches on each other's nets in the script's pin map. The drawing stays DRC-clean, and LVS reports channel 2's input pair wired differently on a2p and a2n, because the path from the multiplexer back to the pair is symmetric in p and n (`signoff run signoff/fillin_core.toml --only faults`, 5 s).

The dummy centres' capacitors first sat in a row of their own at the bottom. They now sit at the two sides above the folding sinks, over Metal3 spines and tracks only, which took 31 um off the height; their bottom plates on vss shield the spines below them from the top plates. The script stops if a capacitor would cover a device.

The cells give no finger count (ng) for any device of the core, so the layout test compares the drawn fingers with the script's own record there, and with the cell's ng where one is given. The cell grew from 19,113 to 26,704 um2, from the second rows of the interleaved devices and the blank tracks, and to 31,735 um2 (207.6 by 152.9 um) once the tail line's decoupling became two MIM capacitors at the sides above the loads.

### Fill-in gain on the redrawn core

The redrawn core's fill-in gain at 199 kHz is lower than the drawing's before it, and close to the schematic core's. At typ the tone bench read 28.49 dB on transistors (held -45.5, fill-in -74.0 dBc; `signoff sim signoff/senseamp.toml tone --corner typ`, commit a339a01, 1644 s of CPU for both runs) against 33.29 dB in the CI run of 3a59dfd, and the model bench 25.8 to 28.3 dB over the 8 samples and 28.0 dB without mismatch, against 31.7 to 36.9 and 34.6 dB; the schematic core reads 26.7 to 28.4 dB (One tail mirror for both channels). Row fillin_suppression (at least 20 dB) is met, and the stretch row tone_dbc (at most -80 dBc) now misses at every sample at typ, against 6 of 24 before.

The model's parameters of the two drawings at typ without mismatch show where the difference lies. Loaded back from each run's model.json and recomputed with one group of widths changed at a time:

| Change | Drawing before (CI run of 3a59dfd) | Redrawn core (commit a339a01) |
|---|---|---|
| none | 34.6 dB | 28.0 dB |
| loss of the selected channel at the other's chopping edges set to zero | 44.0 dB | 32.6 dB |
| input kickback set to zero | 37.4 dB | 41.4 dB |
| every window's selector step set to 0.65 ns | 34.6 dB | 34.9 dB |
| every window's selector step set to 0.18 ns | 27.4 dB | 28.0 dB |
| every window's selector step set to zero | 25.7 dB | 26.3 dB |

The kickback and the losses at the other channel's edges are about the same in both drawings (0.55 to 0.70 ns and 0.25 to 0.52 ns), and only their mean counts. The selector steps differ: before, each channel's two windows started with a loss of about 1.16 and 0.14 ns (mean 0.65 ns), and on the redrawn core channel 1's read 1.18 and 0.00 ns but channel 2's 0.38 and -0.83 ns (mean 0.18 ns). The difference between a channel's two chopper states is about 1.2 ns in both channels of both drawings, so channel 2's windows start with 0.8 ns less loss than channel 1's. The mean step partly cancels the kickback and the other losses in the tone, so the cancellation that the drawing before had by chance is gone. What in the redrawn multiplexer or selector shifts channel 2's step was not run down; the selector's skew rose from 1.25 to 1.52 ns at typ. It stays an open design note.

The CI run of commit 34d9bd0, the redrawn core with the tail line's MIM decoupling, read the same picture at every corner: 28.36, 29.03 and 29.39 dB on transistors at typ, slow and fast, 26.22 to 30.70 dB in the model over the 24 samples, and tone_dbc -77.0 to -70.8 dBc, missed at all 24 (the drawing before: 33.29 to 34.38 dB, 31.70 to 40.49 dB, and missed at 6 of 24 in the CI run of 3a59dfd). The model without mismatch read the selector steps as 0.18, 0.27 and 0.22 ns on average and 0.60, 0.68 and 0.57 ns in magnitude at typ, slow and fast.

## Coupling of the clock lines into the signal path

The model bench reads two figures from the capacitors of fillin_core in its netlist, the drawn core's extraction, before it starts its runs. The coupled charge is the largest |C(line, p) - C(line, n)| times vdd over the twelve clock and selector lines (s1, s2, s1b, s2b and the eight chopper phases) and the seven differential pairs of the signal path (o1, c1, d1, o2, c2, d2 and int). Every one of these lines swings from vss to vdd, because the switch drivers level-shift to vdd. The channel ratio compares the total capacitance of each net of channel 1 that keeps its name in the flat extraction with that of its mirror in channel 2 (a, o, c and d on both sides, the four chopper phases, s and sb), and is printed as the larger total over the smaller, less one, in percent. That figure is the same whichever channel is the heavier, so a mirror image of the drawing reads the same, whereas a band of 0.9 to 1.1 on C1/C2 would allow 11% one way round and 10% the other. Parallel capacitors between two nets are summed, and both figures count the extracted wiring capacitors only, not the dummy loads' cap_cmim devices. A named net that no capacitor reaches, or a capacitor line other than 'name net net value', fails the bench. The bench names the line, pair and nets behind both figures in its output and writes the whole table to coupling.txt in its run folder. Rows coupled_charge (at most 0.5 fC, about 2 uV of chopped offset) and channel_ratio (at most 10%) hold them (design review, finding 29).

Today's drawing misses both rows. `signoff sim signoff/senseamp.toml model --corner typ` on the layout of commit 92cccc0, with the bench of the commit that adds this section (less its checks of a zero swing and of a net with no capacitance, added after the run), read 4.109 fC and 39.88% at typ, the same in the nominal run and its 8 mismatch samples, since all nine read one extraction. The same figures were read from build/extracted/fillin_core.spice of that layout at each corner's vdd, with no simulation (`python3 -m measure.coupling build/extracted/fillin_core.spice --vdd 3.3 --table`, and 3.0 and 3.6):

| Corner | vdd | Coupled charge | Line and pair | Channel ratio | Nets |
|---|---|---|---|---|---|
| typ | 3.3 V | 4.109 fC | s1 into o2 (0.066 fF to o2p, 1.311 fF to o2n), and s2 into o1 alike | 39.88% | d1n 2.906 fF, d2n 4.065 fF |
| slow | 3.0 V | 3.735 fC | the same | 39.88% | the same |
| fast | 3.6 V | 4.482 fC | the same | 39.88% | the same |

At typ six more line and pair combinations exceed 0.5 fC, all from the output choppers' gate lines, which reach the n side more than the p side: p2xb into c2 (1.146 fC), p1xb into c1 (1.139), p2sb into c2 and p1sb into c1 (0.990 and 0.989), and p2sb into o2 and p1sb into o1 (0.520 and 0.506). Three mirrors exceed 10%: d1n against d2n, s1 against s2 (57.0 and 42.9 fF, 32.7%) and s1b against s2b (14.0 and 18.5 fF, 32.3%). d1p against d2p (9.9%) and a1p against a2p (9.3%) are just within. o1n against o2n reads 0.7%, so a ratio of totals alone would have passed the selector's coupling into the channel outputs. The core's redraw mirrored the multiplexer and ran s1 and s2 as a pair with a vss track between them and the signal tracks. On its extraction the same bench read 0.239 fC (s1 into c1, 0.840 and 0.767 fF) and 1.82% (a1n and a2n, 26.75 and 26.27 fF) at typ, with every line and pair under 0.5 fC (`signoff sim signoff/senseamp.toml model --corner typ`, commit a339a01); at fast's 3.6 V the same extraction gives 0.261 fC (`python3 -m measure.coupling build/extracted/fillin_core.spice --vdd 3.6`).

The model run took 8 minutes 11 s of wall time and 1337 s of CPU (user and system, from `/usr/bin/time` around the command), on a machine shared with a CI run, for nine runs side by side (the nominal run and the 8 samples of the rows with samples). Each run's ngspice took 140.5 to 142.4 s for the core and 5.4 to 6.6 s for the blocks. Reading the extraction takes about half a second.
