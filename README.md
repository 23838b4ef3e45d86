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

The corners are typ (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C, passives wcs) and fast (ff, 3.6 V, 105 C, passives bcs). Every figure in the table below is from one run: `bash .ci/run` on a clean clone of commit 7ce6580 with an empty HOME, which took 30.2 minutes of wall time and 217 minutes of CPU on 8 cores. Its `signoff run signoff/senseamp.toml` ended SIGNOFF OPEN with 23 of 28 rows met and the other five on the pending list, and `signoff run signoff/fillin_core.toml` ended SIGNOFF PASS. The CI run of commit 3ea83a2, a commit of an earlier try with the same cells and decks that did not land (Design failures and open limits, Bench times), gave the same figures. The last column says whether the bench's deck held the drawn core's extraction (capacitance only) or the schematic; signoff's own table marks every row of the macro "on the schematic", since the macro's other cells are not drawn. The noise figure is an estimate from .noise with the choppers held static, because ngspice has no periodic noise analysis. The buffer and noise benches at some corners reach their operating point through ngspice's transient fallback, which signoff notes; the node voltages it gives were checked against a plain operating point started from them at slow (Design failures and open limits, Crossings of the specification's ranges).

| Row | Limit | typ | slow | fast | Netlist |
|---|---|---|---|---|---|
| fill-in gain on the 1 kHz tone, 20 mV peak at 199 kHz (function_typ, function_corners) | at least 20 dB | 31.7 dB | 32.2 dB | 32.2 dB | extracted core |
| 1 kHz tone, selector held / fill-in | | -46.5 / -78.1 dBc | -44.3 / -76.5 dBc | -48.6 / -80.7 dBc | extracted core |
| input offset over 8 seeds (offset; offset_stretch within 20 uV) | within 100 uV | -4.64 to -1.21 uV | -5.39 to -1.53 uV | -3.46 to -0.52 uV | extracted core |
| core's own input-referred offset over 8 seeds (core_offset at typ, core_offset_corners at slow and fast, in the drawn core's sign-off) | within 100 uV | -4.12 to -1.99 uV | -3.45 to -1.21 uV | -4.85 to -2.66 uV | extracted core |
| unity-gain buffer phase margin (buffer_pm) | at least 55 deg | 64.6 deg | 65.7 deg | 61.8 deg | extracted core |
| unity-gain frequency (buffer_gbw) | at least 1 MHz | 1.53 MHz | 1.27 MHz | 1.81 MHz | extracted core |
| wake-up with a 5 mV main offset (wake_time) | at most 500 us | 234 us | 334 us | 154 us | extracted core |
| supply current (supply_current) | at most 100 uA at typ | 90.7 uA | | | extracted core |
| power-down current at 105 C (pd_current) | at most 200 nA | 4.8 nA | | | extracted core |
| output in power-down, out - ref (pd_output) | within 10 mV | 0.15 mV | | | extracted core |
| input white noise, estimate (noise) | at most 60 nV/rtHz | 36.8 | 34.4 | 39.1 | extracted core |
| bias start-up (startup) | at most 50 us | 0.26 us | 0.24 us | 0.31 us | schematic (the bias is not drawn) |
| least vds - vdsat in the signal path (sat_margin) | at least 100 mV | 149.1 mV | 129.3 mV | 135.9 mV | schematic by design (the bench probes devices) |
| selector break-before-make gap (selector_gap, selector_gap_max) | 5 to 20 ns | 13.0 to 14.2 ns | 13.0 to 14.0 ns | 14.1 to 15.7 ns | extracted core, the core bench |
| selector skew between the channels (selector_skew) | at most 10 ns | 0.69 ns | 2.12 ns | 0.73 ns | extracted core |
| auxiliary CMFB, integrator CMFB and integrator phase margins, offset-correction loop (aux_cmfb_pm, int_cmfb_pm, int_pm, aux_loop_pm) | at least 45, 45, 55 and 55 deg | 56.5, 86.2, 86.7 and 87.0 deg | 62.3, 99.2, 87.0 and 87.8 deg | 51.3, 73.2, 86.3 and 85.6 deg | the offset-correction loop's copy on the extracted core, the others on the cells; f_x of 5.37, 3.30 and 9.49 kHz |
| sequencer bench and reset test (seq_bench, seq_reset) | 0 | 0 failures, 0 unknown outputs | | | RTL |

The core bench in the same run gave tau_held of 38.8, 41.6 and 36.5 ns and an input kickback of 0.66, 0.69 and 0.68 ns at typ, slow and fast. The whole-circuit tone, amp and core benches at every corner run in CI on the extracted core. Outside CI, each block's shortest bench was run once at the four crossings of the specification's ranges (slow and hot, fast and hot at 3.0 V, and ss or ff devices with the other passives), and every one met its limits; the table of those runs is in Design failures and open limits, Crossings of the specification's ranges. Open items are in signoff/pending.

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
