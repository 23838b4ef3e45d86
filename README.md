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

The sequencer (rtl/sequencer.sv) takes the 200 kHz bench clock, en and hold, and drives ch1, ch2, sel, rst and ready. In the benches it runs inside ngspice through d_cosim and Icarus, with its outputs bridged at vlogic through the output resistance of a standard cell.

## Results

Every figure below is from the schematic (no layout is drawn yet), from the CI run of commit d391bb1 (`bash .ci/run` on a clean clone with an empty HOME, which passed 85 pytest tests and ran `signoff run signoff/senseamp.toml` in 21 minutes on 8 cores, ending SIGNOFF OPEN with every miss on the pending list). The corners are typ (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C, passives wcs) and fast (ff, 3.6 V, 105 C, passives bcs). The offset row draws 8 fixed mismatch seeds at each corner. The noise figure is an estimate from .noise with the choppers held static, because ngspice has no periodic noise analysis.

| Row | Limit | typ | slow | fast |
|---|---|---|---|---|
| fill-in gain on the 1 kHz tone, 20 mV peak at 199 kHz (function_typ, function_corners) | at least 20 dB | 27.8 dB | 25.4 dB | 29.3 dB |
| 1 kHz tone, selector held | | -46.9 dBc | -45.1 dBc | -48.8 dBc |
| 1 kHz tone, fill-in | | -74.7 dBc | -70.6 dBc | -78.1 dBc |
| input offset over 8 seeds (offset) | within 100 uV | -2.2 to 3.9 uV | -1.6 to 5.5 uV | -2.0 to 3.5 uV |
| unity-gain buffer phase margin (buffer_pm) | at least 55 deg | 63.9 deg | 65.2 deg | 61.6 deg |
| unity-gain frequency (buffer_gbw) | at least 1 MHz | 1.47 MHz | 1.24 MHz | 1.72 MHz |
| wake-up with a 5 mV main offset (wake_time) | at most 500 us | 294 us | 434 us | 214 us |
| supply current (supply_current) | at most 100 uA at typ | 88.0 uA | | |
| power-down current at 105 C (pd_current) | at most 200 nA | 3.4 nA | | |
| input white noise, estimate (noise) | at most 60 nV/rtHz | 50.1 | 45.8 | 54.3 |
| bias start-up (startup) | at most 50 us | 0.26 us | 0.24 us | 0.31 us |
| auxiliary CMFB phase margin, lower state (aux_cmfb_pm) | at least 45 deg | 53.6 deg | 58.5 deg | 49.2 deg |
| integrator CMFB phase margin (int_cmfb_pm) | at least 45 deg | 83.4 deg | 98.1 deg | 70.9 deg |
| integrator phase margin (int_pm) | at least 55 deg | 86.7 deg | 87.0 deg | 86.3 deg |
| selector delay skew between the channels (selector_skew) | at most 10 ns | 0.70 ns | 1.00 ns | 0.05 ns |
| selector break-before-make gap (selector_gap, selector_gap_max) | 5 to 20 ns | 12.2 to 13.0 ns | 12.0 to 13.0 ns | 14.0 ns |
| opening skew on the shared edge (handover) | at most 0.5 ns | 0.001 ns | 0.001 ns | 0.005 ns |
| dummy against integrator input impedance (dummy_match) | 0.9 to 1.1 | 0.989 | 0.970 | 0.979 |
| sequencer bench and reset test (seq_bench, seq_reset) | 0 | 0 failures, 0 unknown outputs | | |

The core bench also prints the equivalent widths that set the fill-in figure, in the same run:

| Width | typ | slow | fast |
|---|---|---|---|
| held delay tau_held | 35.1 ns | 37.1 ns | 33.2 ns |
| selector edge (step) | 0.11 ns | 0.07 ns | 0.20 ns |
| input kickback | 0.62 ns | 0.54 ns | 0.57 ns |

The supply current at the other corners, which no row holds, is 62.4 uA at slow and 122.7 uA at fast, where the bias current is 39% above typ.

Not built yet, and listed in signoff/pending: the model of the fill-in path and the rows on it (fillin_suppression, the stretch row tone_dbc, model_agreement), the sequencer's OpenROAD flow (seq_setup_slack, seq_hold_slack, seq_route), the drawn core with its configuration of kind analog, the layout and model faults, and the datasheet.

## Layout

fillin_core is drawn by layout/fillin_core.py, which places the kit's PCells (generated one at a time through KLayout's Python module) from a placement table and wires them from a wiring table on a fixed track grid, and writes build/gds/fillin_core.gds. The floor plan is mirrored about a vertical axis between the two channels. The input pairs sit in two interleaved rows in the middle (A1 B1 B2 A2 over A2 B2 B1 A1, with a dummy at each end), each channel's choppers beside its own pair, the multiplexer on the axis, the dummy loads and their centre capacitors below, and the three switch drivers in rows along the top, each input inverter's PMOS in an NWell of its own on vlogic. The cell is 168.4 um by 113.5 um. Every bench that holds fillin_core simulates its extraction (capacitance only), and signoff/fillin_core.toml signs off the drawn core on its own: DRC, LVS and the core's own input-referred offset over the mismatch set.

![fillin_core layout](doc/fillin_core_layout.png)

## Use

The project needs `signoff`, the sign-off command installed on the project's machines, with ngspice 45, Icarus Verilog and the IHP SG13G2 kit under $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off; SIGNOFF OPEN means that every failing item is on the list in signoff/pending, which also names every part not built yet.

On a fresh machine, two commands do all the set-up and the work:

```
make typ     # the whole circuit at the typical corner
make test    # the pytest tests and signoff run on every configuration in signoff/
```

`make corners` runs every bench at every corner with the mismatch set, `make wake` the wake-up bench at each corner, `make core` the layout of fillin_core, its own sign-off (DRC, LVS, extraction and the core offset over the mismatch set) and the core bench at each corner, and `make tables` the gm/ID and switch tables of sizing/ into build/sizing/. `make layout-png` redraws doc/fillin_core_layout.png from the layout. CI runs `bash .ci/run`, which installs what it uses and calls `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the levels fillin_core, amp_core and senseamp that join them |
| rtl/ | the sequencer and its co-simulation wrapper |
| benches/ | ngspice decks, the command benches and their scripts |
| measure/ | the measurement code (DFT, period averages, settling, loop gain, equivalent widths) |
| layout/ | the gdstk script that draws fillin_core from placement and wiring tables, and its picture's generator |
| sizing/ | the gm/ID and switch table sweeps |
| signoff/ | the configurations of the whole macro and of the drawn core, the copies of the locked limits and the pending list |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the design review table and the design failure notes |
