# sawfill-senseamp

sawfill-senseamp is a chopper-stabilized current-sense amplifier macro on IHP SG13G2, built from the kit's thick-oxide devices (sg13_hv_nmos, sg13_hv_pmos), rppd and rhigh resistors and cap_cmim capacitors. It amplifies the voltage across a sense resistor by a non-inverting gain of 10 into 20 pF, for the power telemetry of an accelerator chip. A Miller two-stage main amplifier carries the signal, and a slow auxiliary loop removes its offset and 1/f noise. The auxiliary transconductor is doubled and run with the fill-in technique (Rooijers et al., "A Fill-In Technique for Robust IMD Suppression in Chopper Amplifiers", IEEE JSSC 2021, Section III): the two channels chop at 50 kHz in quadrature, and a multiplexer passes to the integrator only the channel that has settled, switching midway between its chopping edges. The pulses after each chopping edge therefore never reach the integrator, and fast ripple on the sensed current does not fold into the averaged reading. The main figure is the 1 kHz tone left by a 199 kHz input.

## Block diagram

```
 clk en hold (vlogic)                                        vdd vss vlogic
   |                                                          |
 sequencer (rtl/) --ch1 ch2 sel rst--+                      bias: beta multiplier on rppd,
   |                                 |                      start-up, power-down, 1 uA to each block
 ready                               v
            +----------------------- fillin_core ---------------------------+
 inp -+---->| chopper -> aux_ota -> chopper -+                              |
 inn -+---->| chopper -> aux_ota -> chopper -+-> fillin_mux -> intp, intn --+--> integrator -> cor_ota --+
      |     | switch_driver x3 (vlogic to vdd)     \-> rppd dummy loads      |    (2 x 30 pF)            |
      |     +---------------------------------------------------------------+                          |
      +-----------------------------> main_amp (folded cascode, CS output, Miller) <--- correction -----+
 inn <-- gain_network (rppd, 90 kOhm from out, 10 kOhm to ref) <---------------- out --> 20 pF
```

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vss | supply | 0 V | ground |
| vlogic | supply | 1.08 to 1.32 V | logic rail of the sequencer and the level shifters |
| en | input | vlogic | enable; low powers the macro down |
| ch1, ch2 | input | vlogic | chopper clocks of the two channels, from the sequencer |
| sel | input | vlogic | selector, low for channel 1, from the sequencer |
| rst | input | vlogic | integrator reset, high while held, from the sequencer |
| inp | input | analog | sense input, common mode 0.8 to 1.0 V |
| ref | input | analog | reference at the input common mode, return of the gain network |
| out | output | analog | ref + 10 (inp - ref) into 20 pF |

The sequencer (rtl/sequencer.sv) takes the 200 kHz bench clock, en and hold, and drives ch1, ch2, sel, rst and ready. In the benches it runs inside ngspice through d_cosim and Icarus, with its outputs bridged at vlogic through the output resistance of a standard cell. flow/run.py takes it through the kit's stock OpenROAD flow (ORFS) on ihp-sg13g2 with the slow and fast Liberty corners, and times the routed design at each corner alone with a 5% derate. Routed, it is 64 standard cells (15 flip-flops) and 617 fill cells in a core of 3402 um2 on a die of 9090 um2.

## Model

The model (model/fillin.py) writes the auxiliary path's current into the integrator as Gm e(t) w(t), with e the error at the pins and w a weight that repeats every chopping period. Each imperfection is a piece of w: each channel's chopping edge (its input chopper's gap, which holds the old sign, the output chopper's overlap and the exponential settling after them), each channel's Gm in each chopper state over its own selector windows, whose lengths come from the drivers, the loss at each window's start (the selector step and the multiplexer's charge), and the loss of the selected channel at the other channel's chopping edges. The input kickback is a second weight on the pins' own voltage. A tone at f_t from an input at f_in comes from the Fourier coefficients of w at the harmonics that land there, through the offset-correction loop's transfer f_x / (f_x + j f_t) for what a channel makes, and through the closed loop as an input for the kickback. For a delay of 1 ns at 20 kHz it gives the pulse model's 20 log(4 T_delay F_CH) = -81.9 dB (Rooijers et al., Section II).

The model bench (benches/model.py) takes every parameter from simulations at the corner and mismatch sample that signoff gives. One copy of the drawn core's extraction, with its drivers and the integrator's transistor input, runs for 127.6 us while the sense source reverses once and the selector runs fill-in, holds channel 1 and runs fill-in again (benches/model_core.sp). Losses are read from the integrating capacitors' voltage, as the part that changes sign with the input. A second deck (benches/model_blocks.sp) gives gm1, Gm_cor, Cint, the main path's closed-loop error and gain against frequency, and one channel's noise at F_CH with the choppers static. The crossover is f_x = Gm_aux Gm_cor / (2 pi Cint gm1). The bench also prints the core's figures (tau_held_ns, kickback_ns, the selector's gap, skew and handover, the dummy's ratio, each channel's Gm and offset). The agree bench (benches/agree.py) runs the whole circuit with the selector held at 105 kHz beside the model's own decks, and compares the 5 kHz tones.

## Results

The corners are typ (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C, passives wcs) and fast (ff, 3.6 V, 105 C, passives bcs). Every figure in the table below is from one run: `bash .ci/run` on a clean clone of commit 34d9bd0 with an empty HOME, the fill-in core redrawn from its schematic with one tail mirror for both channels (Layout, below), which took 46.7 minutes of wall time and 323 minutes of CPU on 8 cores. 224 tests passed, `signoff run signoff/fillin_core.toml` ended SIGNOFF PASS, and `signoff run signoff/senseamp.toml` ended SIGNOFF PASS with its 32 rows met and its three planted faults caught. The bias's enable level shifter changed after that run, so the start-up rows and the supply current are from `signoff sim signoff/senseamp.toml startup` and `amp` at commit 4c6c1ab, which reran pd, buffer, loops, noise, headroom and band at one corner each with the figures of that run. Three stretch rows of the specification and two of the project's own are printed: offset_stretch, vn_band_nv and fillin_101 are met, and tone_dbc is missed at all 24 samples (below). The last column says what the figure comes from: the drawn core's extraction (capacitance only), the schematic, the model (whose parameters come from the extraction), or the RTL. signoff's own table marks every row of the macro "on the schematic", since the macro's other cells are not drawn. The noise figures are estimates from .noise with the choppers held static, because ngspice has no periodic noise analysis; the band figure counts the auxiliary channel's generators at their density at F_CH. The buffer, noise, band, headroom and start-up benches at some corners reach their operating point through ngspice's transient fallback, which signoff notes; the node voltages it gives were checked against a plain operating point started from them at slow (Design failures and open limits, Crossings of the specification's ranges).

| Row | Limit | typ | slow | fast | From |
|---|---|---|---|---|---|
| fill-in gain on the 1 kHz tone, 20 mV peak at 199 kHz, model over 8 seeds (fillin_suppression) | at least 20 dB | 26.22 to 29.18 dB | 26.52 to 30.70 dB | 26.93 to 29.30 dB | model |
| fill-in gain on the same tone, transistors (function_typ, function_corners) | at least 20 dB | 28.4 dB | 29.0 dB | 29.4 dB | extracted core |
| 1 kHz tone, selector held / fill-in, transistors | | -45.5 / -73.9 dBc | -43.3 / -72.4 dBc | -47.5 / -76.9 dBc | extracted core |
| 1 kHz tone, selector held / fill-in, model without mismatch | | -45.8 / -73.9 dBc | -43.8 / -72.9 dBc | -47.8 / -76.2 dBc | model |
| 1 kHz tone with fill-in over 8 seeds (stretch row tone_dbc) | at most -80 dBc | -74.8 to -72.5 dBc | -74.2 to -70.8 dBc | -77.0 to -75.0 dBc | model, 24 of 24 missed |
| model less transistors, 5 kHz tone from 105 kHz, selector held (model_agreement) | within 3 dB | -0.55 dB | -0.54 dB | -0.49 dB | model and extracted core |
| 5 kHz tone at 105 kHz, held, model / transistors | | -54.2 / -53.7 dBc | -54.3 / -53.8 dBc | -54.7 / -54.2 dBc | model and extracted core |
| fill-in gain at 101 kHz over 8 seeds, fill-in no worse than held (stretch row fillin_101) | at least 0 dB | 6.7 to 36.6 dB | 6.1 to 28.7 dB | 7.6 to 31.0 dB | model, none missed |
| input offset over 8 seeds (offset; offset_stretch within 20 uV) | within 100 uV | -1.70 to 2.22 uV | -2.66 to 2.35 uV | -1.48 to 2.24 uV | extracted core |
| core's own input-referred offset over 8 seeds (core_offset at typ, core_offset_corners at slow and fast, in the drawn core's sign-off) | within 100 uV | -3.68 to 0.32 uV | -3.20 to 0.95 uV | -4.38 to -0.27 uV | extracted core |
| unity-gain buffer phase margin (buffer_pm; buffer_pm_cm at vcm 0.8 and 1.0 V) | at least 55 deg | 63.4 deg | 64.6 deg | 60.6 deg | extracted core |
| unity-gain frequency (buffer_gbw; buffer_gbw_cm at vcm 0.8 and 1.0 V) | at least 1 MHz | 1.46 MHz | 1.23 MHz | 1.72 MHz | extracted core |
| wake-up with a 5 mV main offset (wake_time) | at most 500 us | 234 us | 314 us | 154 us | extracted core |
| supply current (supply_current) | at most 100 uA at typ | 93.2 uA | | | extracted core, commit 4c6c1ab |
| power-down current at 105 C (pd_current) | at most 200 nA | 6.5 nA | | | extracted core |
| output in power-down, out - ref (pd_output) | within 10 mV | 0.26 mV | | | extracted core |
| input white noise, estimate (noise) | at most 60 nV/rtHz | 37.4 | 35.0 | 39.8 | extracted core |
| largest input density from 100 Hz to 50 kHz, loop closed, estimate (stretch row vn_band_nv) | at most 60 nV/rtHz | 51.2 | 51.9 | 50.2 | extracted core |
| bias start-up after a supply ramp, an enable edge, or vlogic and en rising after vdd (startup) | at most 50 us | 6.11 us | 7.99 us | 4.64 us | schematic (the bias is not drawn), commit 4c6c1ab |
| the same at ff, 3.6 V, -40 C, bcs passives, a crossing of the ranges (startup_fast_cold, the project's own) | at most 50 us | | | 5.33 us | schematic, commit 4c6c1ab |
| least vds - vdsat in the signal path, worse of vcm 0.8 and 1.0 V (sat_margin) | at least 100 mV | 154.8 mV | 132.5 mV | 124.8 mV | schematic by design (the bench probes devices) |
| selector break-before-make gap (selector_gap, selector_gap_max) | 5 to 20 ns | 14.8 to 14.9 ns | 14.5 to 14.6 ns | 15.9 to 16.0 ns | extracted core, the model bench's run |
| selector skew between the channels (selector_skew) | at most 10 ns | 1.50 ns | 3.35 ns | 0.94 ns | extracted core, the model bench's run |
| handover skew on the shared edge (handover) | at most 0.5 ns | 0.0008 ns | 0.0010 ns | 0.0007 ns | extracted core, the model bench's run |
| dummy load against the integrator's input (dummy_match) | 0.9 to 1.1 | 0.990 | 0.970 | 0.980 | extracted core, the model bench's run |
| charge coupled differentially from a clock or selector line into the signal path, worst line and pair (coupled_charge, the project's own) | at most 0.5 fC | 0.24 fC | 0.22 fC | 0.26 fC | extracted core, s1 into c1 |
| channel 1 against channel 2, worst net's total capacitance (channel_ratio, the project's own) | at most 10% | 1.8% | 1.8% | 1.8% | extracted core, a1n and a2n |
| auxiliary CMFB, integrator CMFB and integrator phase margins, offset-correction loop (aux_cmfb_pm, int_cmfb_pm, int_pm, aux_loop_pm) | at least 45, 45, 55 and 55 deg | 57.1, 89.7, 82.8 and 86.9 deg | 62.6, 101.3, 83.1 and 87.7 deg | 52.0, 75.9, 82.5 and 85.4 deg | the offset-correction loop's copy on the extracted core, the others on the cells; f_x of 5.58, 3.42 and 9.87 kHz |
| sequencer bench and reset test (seq_bench, seq_reset) | 0 | 0 failures, 0 unknown outputs | | | RTL |
| sequencer setup and hold slack at slow and fast with a 5% derate, worse corner (seq_setup_slack, seq_hold_slack) | at least 0 | 49.17 ns, 0.130 ns | | | routed sequencer (ORFS) |
| sequencer routing violations (seq_route) | 0 | 0 | | | routed sequencer (ORFS) |

The model bench in the same run, without mismatch, read tau_held of 40.9, 44.3 and 38.8 ns, an input kickback of 0.66, 0.62 and 0.64 ns, a loss at the selector edges of 0.18, 0.27 and 0.22 ns on average (0.60, 0.68 and 0.57 ns in magnitude), a loss of the selected channel at the other channel's chopping edges (cross_ns) of 0.35, 0.43 and 0.33 ns, and f_x of 5.58, 3.42 and 9.87 kHz at typ, slow and fast, against 5.58, 3.41 and 9.87 kHz from the loops bench. The model's held tones agree with the tone bench's within 0.5 dB, and its fill-in tones read 0.0 dB, 0.5 dB below and 0.7 dB above the transistors'. The model holds neither the main path's own product nor the clock's coupling into it (Design failures and open limits, The model against the transistors). Over the mismatch seeds the channels' Gm differ by -0.58 to 0.24%, -0.68 to 0.31% and -0.50 to 0.21% at typ, slow and fast, since both channels' tails mirror one reference branch, and fill-in is at least 6.1 dB better than held for inputs at 2 F_CH + 1 kHz at every seed (Design failures and open limits, One tail mirror for both channels). The whole-circuit tone, agree and amp benches at every corner run in CI on the extracted core. Outside CI, each block's shortest bench was run once at the four crossings of the specification's ranges (slow and hot, fast and hot at 3.0 V, and ss or ff devices with the other passives) on an earlier drawing of the core, and every one met its limits; the table of those runs is in Design failures and open limits, Crossings of the specification's ranges. Open items are in signoff/pending.

The redraw moved the fill-in gain at 199 kHz from 33.3 to 28.4 dB on transistors at typ and from 31.7 to 40.5 dB to 26.2 to 30.7 dB in the model over the 24 seeds (the CI runs of 3a59dfd and 34d9bd0), still above row fillin_suppression's 20 dB, and the stretch row tone_dbc, missed at 6 of 24 seeds before, is now missed at all 24. The model puts the difference in the selector steps of channel 2's windows, which start with about 0.8 ns less loss than channel 1's, so the mean step no longer offsets the kickback and the other losses as it did by chance on the drawing before; the schematic core reads about the same as the redrawn one. What shifts channel 2's step has not been run down (Design failures and open limits, Fill-in gain on the redrawn core).

## Layout

fillin_core is drawn by layout/fillin_core.py, which reads every device's w, l and nets from the cells under cells/ and places the kit's PCells (generated one at a time through KLayout's Python module) into build/gds/fillin_core.gds. The script holds only what the drawing adds: each device's finger count, the devices split into units, the order of the devices in each row, and the classes of nets that set the order of the tracks. Row positions follow from the devices' widths, and the Metal3 spines and Metal2 tracks are computed from the pins, so a change of size or fingers in a cell needs no coordinate typed by hand. tests/test_layout.py compares the drawn devices, their w and l, nets and finger counts with the cells, because LVS does not compare fingers.

The floor plan is mirrored about a vertical axis, with channel 1 to the left and channel 2 to the right. From the bottom up it holds the dummy loads, the multiplexer on the axis with the cascodes beside it, the folding sinks and CMFB pairs, the nmos bias mirrors, the input pairs with each channel's choppers beside them, the tail devices with the shared reference diode, the loads, the pmos bias mirrors, and the three switch drivers, the selector's on the axis. The input pairs, the two tails with the reference diode, and both channels' bias mirrors are each interleaved over two rows as A1 B1 B2 A2 over A2 B2 B1 A1, so a linear gradient cancels within each pair and between the channels. Each driver's input inverter has its PMOS in an NWell of its own on vlogic. The dummy centres' capacitors sit at the two sides above the folding sinks, beyond every device of the rows they cover, with their via stacks on the sinks' tracks, and the two halves of the tail line's decoupling capacitor sit likewise at the sides above the loads.

The clock and selector nets keep 5 um from the signal nets on Metal3 and run above a supply track on Metal2, and both nets of each differential pair rise to the same height beside the switches' gates. The model bench reads two figures from the extraction that signoff hands it. The largest difference of coupling from a clock or selector line to the two nets of a differential pair, times vdd, is 0.24 fC at typ (s1 on c1p and c1n, row coupled_charge, at most 0.5 fC), against 4.11 fC (s2 on o1) before the redraw. The total capacitance of every named net of channel 1 is within 1.8% of its mirror in channel 2 (a1n, row channel_ratio, at most 10%), against 39.9% (d1n) before. Both are from `signoff sim signoff/senseamp.toml model --corner typ` at commit a339a01; counting the internal nets too, the CMFB tail ct differs most, by 4.5%.

The cell is 207.6 um by 152.9 um (31,735 um2), against 168.4 um by 113.5 um (19,113 um2) before the redraw, which held the schematic's sizes and about 70 spine positions in tables of its own. The extra height comes from the second rows of the interleaved devices and the blank tracks beside the nets that cross the axis, and the extra width from the decoupling capacitors at the sides. Every bench that holds fillin_core simulates its extraction (capacitance only), and signoff/fillin_core.toml signs off the drawn core on its own: DRC, LVS and the core's own input-referred offset over the mismatch set.

![fillin_core layout](doc/fillin_core_layout.png)

## Use

The project needs `signoff`, the sign-off command installed on the project's machines, with ngspice 45, Icarus Verilog, KLayout, Yosys, OpenROAD with ORFS in $FLOW_HOME, and the IHP SG13G2 kit under $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off; SIGNOFF OPEN means that every failing item is on the list in signoff/pending, which also names every part not built yet.

On a fresh machine, two commands do all the set-up and the work:

```
make typ     # the whole circuit at the typical corner
make test    # the pytest tests and signoff run on every configuration in signoff/
```

`make corners` runs every bench at every corner with the mismatch set, `make wake` the wake-up bench at each corner, `make core` the layout of fillin_core and its own sign-off (DRC, LVS, extraction and the core offset over the mismatch set), `make model` the model bench at each corner with the 8 mismatch samples and then the largest intermodulation tone below 5 kHz against input frequency from 1 to 400 kHz, held and with fill-in, with the samples' spread, into build/model/imd_CORNER.csv, `make flow` the sequencer through ORFS into build/flow/, and `make tables` the gm/ID and switch tables of sizing/ into build/sizing/. `make layout-png` redraws doc/fillin_core_layout.png from the layout. CI runs `bash .ci/run`, which installs what it uses and calls `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the levels fillin_core, amp_core and senseamp that join them |
| rtl/ | the sequencer and its co-simulation wrapper |
| benches/ | ngspice decks, the command benches and their scripts |
| measure/ | the measurement code (DFT, step check, period averages, settling, loop gain, equivalent widths) and the composition of command benches' decks |
| model/ | the model of the fill-in path, its parameters from the core's run, and the input-frequency sweep |
| flow/ | the sequencer's ORFS configuration, SDC and flow script, and its report parsing |
| layout/ | the gdstk script that draws fillin_core from its cells, its row order and finger counts, and its picture's generator |
| sizing/ | the gm/ID and switch table sweeps |
| signoff/ | the configurations of the whole macro and of the drawn core, the copies of the locked limits and the pending list |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the design review tables and the design failure notes |
