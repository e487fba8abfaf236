# wlpump: regulated word-line boost pump for IHP SG13G2

wlpump is a hard macro that raises the 1.2 V core supply of an SG13G2 microcontroller to VBOOT, the boosted rail of its embedded gain-cell DRAM word lines. VBOOT is 2.2 V with SEL low and 2.7 V with SEL high, and it supplies up to 200 uA into a 100 pF load from a supply of 1.08 to 1.32 V between -40 and 125 C.

A rhigh divider feeds a fraction of VBOOT to a continuous-time comparator with hysteresis, which compares it with the 0.8 V reference VREF. While the rail is low, the comparator output RUN starts a current-starved five-stage ring oscillator. Each ring tap drives a phase generator, and each phase generator drives one slice of a five-slice, two-stage cross-coupled pump. The taps are a tenth of a period apart, so the output receives ten small packets per period, and each phase generator freezes its slice as soon as RUN falls and resumes at its own tap's next matching level. In the 2.2 V range SEL parks one of the five slices. While EN is low the pump core holds each of its n-wells at VDD and pulls its flying-capacitor plates below them, so that the first edges after EN start with the wells ahead of the plates. The macro carries 200 pF of thick-oxide decoupling on VDD. The pump core is drawn; its isolation boxes and n-well junctions, which Magic does not extract, are in the schematic-only cell `core_wells` beside it.

```
 VREF ---------+
               v
 IBIAS --> +------------+  RUN   +----------+  T0..T4  +---------------+  P0/PB0..P4/PB4  +-----------+
 EN -----> | comparator |---+--->| ring_osc |--------->| phase_gen x 5 |----------------->| pump_core |--+--> VBOOT
           +------------+   |    +----------+          +---------------+                  +-----------+  |
               ^     NBIAS  +--------------------------> RUN     ^ SEL                         ^ EN      |
               | TAP    (NBIAS also to ring_osc)                                                         |
           +---------+                                                                                   |
 SEL ----->| divider |<----------------------------------------------------------------------------------+
           +---------+
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | core supply |
| VSS | ground | 0 V | ground and substrate |
| VBOOT | output | 2.2 or 2.7 V | boosted rail, 0 to 200 uA, 100 pF external load |
| VREF | input | 0.8 V | reference |
| IBIAS | input | 1 uA into the pin | bias current |
| EN | input | VDD logic, static | enables the pump |
| SEL | input | VDD logic, static | range select, low for 2.2 V, high for 2.7 V |

## Results

Every figure in this section comes from the sign-off run that `.ci/run` made on a clean clone of revision d2aa34c: `signoff run signoff/pump.toml` for the whole pump and the blocks, and `signoff run signoff/pump_core.toml` for the core rows. Every figure that is not the model's equals that of the sign-off run of 6f0bd1b, which the earlier documents quote. The Netlist column says what each row simulates: the extracted core is Magic's extraction of the drawn pump core (`layout/fingers.py` joins its fingers) with `core_wells` and the other blocks as schematics, and the trip, divider and comparator figures come from the schematics of those blocks. Where two figures share a cell they are SEL low / high. Bold figures miss their limit and stand in `signoff/pending`.

| Row and figure | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| function_tt and function (works, SEL low / high) | min 1 | 1 / 1 | **0** / **0** | **0** / 1 | extracted core |
| rating, function bench (stress_pct, SEL low / high) | max 100 % | 78.8 / 88.8 | 77 / 85.7 | 83.1 / 92.3 | extracted core |
| startup, 10 uA load from EN (t_start_us, SEL high) | max 5 us | 0.268 | 0.67 | 0.154 | extracted core |
| droop (droop_mv, SEL high) | max 120 mV | 39.9 | 29.4 | 26.7 | extracted core |
| overshoot after EN (vboot_peak_pct, SEL low / high) | max 5 % | 1.13 / 0.669 | 0.0229 / -0.269 | 2.17 / 1.63 | extracted core |
| well_forward, function bench (mV, SEL low / high) | max 300 mV | 272 / 230 | **382** / **401** | **364** / 297 | extracted core |
| vboot_mean at 200 uA, 0.3 to 1.3 us, divider not settled (%, SEL low / high) | -5 to 5 % | 0.359 / 0.237 | -0.106 / -0.149 | 0.468 / 0.18 | extracted core |
| vboot_mean with no load (%, SEL low / high) | -5 to 5 % | 0.956 / 0.708 | 0.634 / 0.389 | 1.55 / 0.998 | extracted core |
| ripple at 200 uA (mV, SEL low / high) | max 100 mV (stretch 50) | 66.1 / 65.2 | 44.6 / 43.5 | 85.1 / 87.5 | extracted core |
| standby, no load (uA, SEL low / high) | max 40 uA | 10.6 / 11.5 | 8.94 / 10.1 | 18.1 / 20.2 | extracted core |
| rating_regulate, 200 uA / no load (%, SEL low / high) | max 100 % | 79 / 89.2, 77.8 / 89.2 | 77.5 / 86.1, 75.4 / 86.2 | 83.1 / 92.5, 85.6 / **101.9** | extracted core |
| well_forward_regulate, 200 uA / no load (mV, SEL low / high) | max 300 mV | 222 / 168, **339** / 170 | 123 / 101, 228 / 109 | **322** / 237, **417** / **362** | extracted core |
| enable_back (t_back_us, SEL low / high) | max 2 us | 0.158 / 0.139 | 0.592 / 0.425 | 0.0978 / 0.0832 | extracted core |
| enable_overshoot (%, SEL low / high) | max 5 % | 1.31 / 1.1 | 0.281 / 0.379 | 2.05 / 1.6 | extracted core |
| rating_enable (%, SEL low / high) | max 100 % | 78.8 / 89 | 76 / 86 | 83.1 / 92.3 | extracted core |
| well_forward_enable (mV, SEL low / high) | max 300 mV | **466** / **366** | **426** / 269 | **551** / **442** | extracted core |
| pwell_dip_mv at 200 uA, printed (mV, SEL low / high) |  | 427 / 274 | 248 / 156 | 608 / 416 | extracted core |
| RUN's duty at 200 uA (%, SEL low / high) |  | 16.7 / 17.5 | 41.5 / 46.7 | 9.57 / 12.6 | extracted core |
| peak supply current at 200 uA (mA, SEL low / high) |  | 7.82 / 6.6 | 3.99 / 3.63 | 12 / 9.99 | extracted core |
| power at 200 uA, SEL low (mW) | max 1.8 mW, tt | 0.887 |  |  | extracted core |
| efficiency at 200 uA, SEL low (%) | min 45 %, tt, stretch | 49.8 |  |  | extracted core |
| tap_ramp, divider bench, schematic (%, lowest on 1 to 15 mV/ns ramps) | min -0.25 % | 0.0561 | -0.0001 | -0.0935 | schematic |
| comparator_idle, comparator bench, schematic (uA) | max 8 uA | 6.1 | 5.07 | 7.81 | schematic |
| model_agreement, mean VBOOT at 200 uA, model against transistors (mV, worse range) | max 30 mV | 8.41 | 3.31 | 14.2 | model against the extracted core |
| model_ripple, ripple at 200 uA, model against transistors (mV, worse range) | max 15 mV | 12.4 | 4.48 | 6.84 | model against the extracted core |
| model_droop, droop after the 10 to 200 uA step, model against transistors (mV, worse range) | max 15 mV | 5.48 | 5.92 | **33.2** | model against the extracted core |
| model_duty, RUN duty at 200 uA, model against transistors (points, worse range) | max 5 | 0.771 | 2.19 | 2.18 | model against the extracted core |
| model_supply, mean supply current at 200 uA, model against transistors (%, worse range) | max 10 % | 2.39 | 0.733 | 0.845 | model against the extracted core |
| core_output, core_margin_low and core_margin_high, the extracted core alone at 200 uA (%, SEL low / high) | min -5 %; margins min 8.18 / 3.33 % | 46.5 / 20.5 | 28.4 / 7.18 | 60.6 / 31.8 | extracted core alone |

The 200 uA means are taken before the divider has settled, and the settled mean lies higher at ff_hot; the datasheet's electrical characteristics give the window and its cause.

The output-referred sigma of the comparator and divider offset, from 30 fixed-seed mismatch samples of the trip bench at tt on the schematic, is 0.571 % with SEL low and 0.587 % with SEL high (limit 1.667 %), and the goal vboot_mean_with_offset_pct reads 3.31 % (limit 5 %).

The open items of `signoff/pending`, each with its figures and recorded attempts there:

| Item | What is open |
|---|---|
| pump:spec:function, well_forward, well_forward_regulate, well_forward_enable | a restarting stage takes a plate above its well, and at ss_cold a falling plate takes the n+ drain of its rest device below ground, by more than 300 mV (doc/failures/junctions-at-mode-changes.rst) |
| pump:spec:rating_regulate | a stage-2 plate reaches 3.36 V against its plate-rest device at ff_hot after an idle, 101.9 % of the rating |
| plate_rest | the plates rest on the p-well junction of their input switches while the pump is disabled |
| whole_circuit_cpu_time | function, enable and model-bench step runs take more than the plan's 5 CPU minutes at some corners |
| comparator_rising_delay, crossings | the comparator misses the plan's rising delay everywhere and its falling delay at three crossings |
| ripple_stretch | the stretch ripple row, 50 mV, is missed at tt and ff_hot |
| pump:spec:model_droop | at ff_hot the comparator's enable leaves the tap high at the step of the transistor-level deck, so the model's droop is 33.2 mV short (doc/failures/model-agreement.rst) |
| report_netlist_label | tool: the sign-off's report labels every whole-pump row as schematic, although the decks simulate the extracted core, as the Netlist column above says |

The provenance of earlier figures, the block-bench figures and the cost of each run are in `doc/runs.rst`.

### Real-number model

`model/wlpump.sv` is a real-number SystemVerilog model of the regulated pump, compiled by Verilator (`make model`) and run inside ngspice through d_cosim as the subcircuit `wlpump_model` (`model/wlpump_model.spice`), with the same ports as `wlpump`. VBOOT and VDD go into the model as 10-bit codes, with EN and SEL as bits; RUN and the pump's delivering state come out as bits, and the pump's current into VBOOT and the supply current as 10-bit codes, the supply's floating so that it resolves the idle current. The load stays in ngspice. The model bench (`benches/model.py`) takes every parameter from benches that it runs at the corner on the netlists that the sign-off passes it: the pump core driven by the ring and phase generators, the divider's response to a step, and the comparator's ramps at the slopes of the regulating loop. It then runs the model and the transistors through a load step from 10 to 200 uA in both ranges and prints the differences of the mean, ripple, droop, RUN duty and supply current, which the rows model_agreement, model_ripple, model_droop, model_duty and model_supply hold. The equations, parameters and agreement are in the datasheet, and the long load-profile records of `make records` in `doc/records.rst`.

### Planted faults

| Fault, a patch in `tests/faults/` applied to a copy | Caught by, in the same sign-off run |
|---|---|
| the divider's middle segment one unit short (`divider_segment_short.patch`), which moves the model's divider ratio | row tap_ramp: -0.58 to -1.27 % against -0.25 % at every corner, range and ramp |
| the comparator's idle and running tail sinks swapped (`comparator_tails_swapped.patch`) | row comparator_idle: 12.9 to 19.6 uA against 8 uA at every corner |
| the substrate tie beside the PARK inverter dropped from the pump core layout (`dropped_substrate_tie.patch`) | `make rules`, in `signoff/pump_core.toml`; see the drawn pump core below |

The comparator's cross-coupled loads drawn at the diodes' width was tried on a copy as a circuit fault and is not planted, because the comparator bench cannot measure such a comparator: at tt its two trip points coincide, which its measurement refuses as a comparator with no hysteresis, and at ff_hot its dc sweeps do not converge, so no row would catch the slip as a figure.

### Drawn pump core

`layout/pump_core.py` places the kit's PCells for the five slices, their isolation boxes, selectors, ties, flying capacitors, the PARK inverter, the precharge devices and six reservoir units, with room for two more, and wires them in a few lines of its own; `make layout` writes `build/gds/pump_core.gds`. The layout labels every port of `circuits/pump_core.spice`, V1 and the ten n-wells of the output switches among them. `make extraction` has the sign-off extract the core with Magic and `layout/fingers.py` join the fingers of each transistor, and both configurations simulate that netlist.

![pump core layout](doc/plots/pump_core_layout.png)

| Check, in the sign-off run of d2aa34c | Result |
|---|---|
| area | 171,250 um2 |
| DRC, the kit's KLayout deck (`signoff run signoff/pump_core.toml`) | 0 errors |
| LVS and extraction (`signoff run signoff/pump_core.toml`) | match; the joined extraction holds all of Magic's capacitance |
| LU.b and wide-line spacing, the project's own script (`make rules`) | 0 violations; N+ at most 10.54 um from a substrate tie |
| `core_wells` against the GDS (`make rules`) | 10 isolation boxes of 14 by 18 um on VDD and V1 as in `core_wells`; 11 n-wells on their nets, area and perimeter within 0.0 % |
| planted layout fault: the substrate tie beside the PARK inverter and the precharge devices dropped (`tests/faults/dropped_substrate_tie.patch`) | caught by the sign-off's fault check, through `make rules`, which fails on LU.b; the kit's DRC passes it |

## Set-up

The project needs ngspice 45 with its XSPICE code models and its `vlnggen` script, Verilator 5, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest, matplotlib and the klayout module, KLayout, and `signoff`, the project's sign-off command, which must be installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

The main job, the function bench at the typical corner in both ranges with its figures printed:

    make function SEL=0 && make function SEL=1

Each run builds the layout and its extraction first, and prints the bench's figures, among them `attempts`, `works`, `t_start_us`, `well_forward_mv` and `pwell_dip_mv`, with the rows that they meet or miss. In the sign-off run of d2aa34c the two runs at tt took 4.5 and 5.1 minutes of analysis time with eight runs sharing eight cores. `make enable SEL=1` runs the enable bench the same way.

The tests of the measurements and of the model, which build the model first:

    python3 -m pytest -q tests

`bash .ci/run` installs what it uses, builds the model, runs the tests, builds the pump core layout, checks it with the project's own rule script and extracts it, and then runs `signoff run` on every configuration in `signoff/` (`pump.toml` and `pump_core.toml`); it prints the open items, each configuration's checks and its last line, SIGNOFF OPEN for `pump.toml` and SIGNOFF PASS for `pump_core.toml` at this revision, and took 22.9 minutes on 8 cores on a clean clone of d2aa34c.

Outside CI, `make curves` runs the regulate bench at tt at five loads in both ranges for the datasheet's load curve, `python3 doc/plots/datasheet.py` draws the datasheet's curves from a sign-off run and those runs, and `make records`, after a sign-off run, runs the model's long load profiles at the three corners in both ranges with the parameters that the model bench fitted in that run, which rewrites `doc/records.rst` and its plots.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits | one hand-written SPICE subcircuit per block, `core_wells.spice`, the schematic-only junctions of the drawn core, and `divider.py`, which types out the regular divider string |
| benches | plain ngspice decks, whole-circuit (function, regulate, enable) and per block, the time-step guard of the no-load regulate deck, `rerun.py`, which runs the whole-circuit decks for the sign-off and reruns one that ngspice stops, and `model.py`, the model bench |
| model | the real-number SystemVerilog model and its ngspice subcircuit |
| records | the long load-profile decks of the model and `run.py`, which runs them (`make records`) |
| measure | Python measurements run as the benches' post scripts |
| tests | pytest tests of the measurements on waveforms with known answers, of the model's equations, and the planted faults |
| signoff | the configuration, the locked limits and the pending list |
| layout | the pump core layout script, its plot, `fingers.py`, which joins the fingers of Magic's extraction, and `rules.py`, the project's LU.b, wide-line spacing and `core_wells` check |
| doc | the datasheet and its plot script, the design review table, the runs and their cost, the crossings, the model's load-profile records and one note for each design failure met |
