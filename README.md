# wlpump: regulated word-line boost pump for IHP SG13G2

wlpump is a hard macro that raises the 1.2 V core supply of an SG13G2 microcontroller to VBOOT, the boosted rail of its embedded gain-cell DRAM word lines. VBOOT is 2.2 V with SEL low and 2.7 V with SEL high, and it supplies up to 200 uA into a 100 pF load from a supply of 1.08 to 1.32 V between -40 and 125 C.

A rhigh divider feeds a fraction of VBOOT to a continuous-time comparator with hysteresis, which compares it with the 0.8 V reference VREF. While the rail is low, the comparator output RUN starts a current-starved five-stage ring oscillator. Each ring tap drives a phase generator, and each phase generator drives one slice of a five-slice, two-stage cross-coupled pump. The taps are a tenth of a period apart, so the output receives ten small packets per period, and each phase generator freezes its slice as soon as RUN falls and resumes at its own tap's next matching level. In the 2.2 V range SEL parks one of the five slices. While EN is low the pump core holds each of its n-wells at VDD and pulls its flying-capacitor plates below them, so that the first edges after EN start with the wells ahead of the plates. The macro carries 200 pF of thick-oxide decoupling on VDD.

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

The datasheet, `doc/datasheet.rst`, gives every row with its minimum, typical and maximum, the supply current, the curves and the model. Every whole-circuit figure below comes from the schematic, in the sign-off run `signoff run signoff/pump.toml` that `.ci/run` made on a clean clone of revision 62ee061 (exit 0, SIGNOFF OPEN). The runs that `.ci/run` made on clean clones of 5178682 and 71f78d0, whose comparator bench raises the iteration limit of its dc sweep and whose circuits are those of 62ee061, gave the same figures and time points. The pump core is drawn and passes DRC, but the sign-off extraction cannot read its isolation boxes, so the whole-circuit benches simulate its schematic with the wire loads that Magic extracted from the core without its boxes (see the drawn pump core below); no whole-circuit figure comes from the extracted core. Every row that is unmet stands in `signoff/pending` with its reason.

| Row and figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt and function (works, SEL low / high) | min 1 | 1 / 1 | 1 / 1 | 0 / 1 |
| rating (stress_pct, SEL low / high) | max 100 % | 78.5 / 88.4 | 76.6 / 85.3 | 82.4 / 91.9 |
| startup (t_start_us, SEL high) | max 5 us | 0.284 | 0.738 | 0.159 |
| droop (droop_mv, SEL high) | max 120 mV | 36.2 | 30.2 | 49.7 |
| overshoot (vboot_peak_pct, SEL low / high) | max 5 % | 1.12 / 0.56 | -0.06 / -0.36 | 2.29 / 1.71 |
| well_forward (mV, SEL low / high) | max 300 mV | 251 / 173 | 163 / 154 | **350** / 273 |
| vboot_mean at 200 uA (%, SEL low / high) | -5 to 5 % | 0.325 / 0.166 | -0.137 / -0.226 | 0.479 / 0.177 |
| vboot_mean with no load (%, SEL low / high) | -5 to 5 % | 1.01 / 1.02 | 0.720 / 0.695 | 1.50 / 1.35 |
| standby, no load (uA, SEL low / high) | max 40 uA | 10.6 / 10.6 | 8.91 / 9.03 | 18.4 / 18.9 |
| ripple at 200 uA (mV, SEL low / high) | max 100 mV (stretch 50) | 65.9 / 62.9 | 44.4 / 45.4 | 88.1 / 91.4 |
| RUN's duty at 200 uA (%, SEL low / high) | | 16.4 / 19.7 | 46.3 / 54.4 | 11.1 / 14.8 |
| peak supply current at 200 uA (mA, SEL low / high) | | 7.73 / 6.93 | 4.03 / 3.77 | 10.8 / 10.2 |
| power at 200 uA, SEL low (mW) | max 1.8 mW, tt | 0.873 | | |
| efficiency at 200 uA, SEL low (%) | min 45 %, tt, stretch | 50.5 | | |
| tap_ramp, lowest tap reading on 1 to 15 mV/ns ramps (%) | min -0.25 % | 0.056 | -0.0001 | -0.094 |
| comparator_idle, comparator bench (uA) | max 8 uA | 6.1 | 5.07 | 7.81 |
| model_agreement, model against transistors at 200 uA (mV) | max 30 mV | 5.28 | 4.51 | 8.50 |

The output-referred sigma of the comparator and divider offset, from 30 fixed-seed mismatch samples of the trip bench at tt in the same run, is 0.571 % with SEL low and 0.587 % with SEL high (limit 1.667 %), and the goal vboot_mean_with_offset_pct reads 3.27 % (limit 5 %).

Every whole-circuit run finishes at every corner. The function and 200 uA regulate decks take steps of at most 0.1 ns, and the no-load regulate deck carries a time-step guard that holds the step to 0.1 ns across bursts and decisions and lets it grow to 10 ns between them; all run through `benches/rerun.py`, which reruns a deck that ngspice stops with a shorter busy step (see doc/failures/whole-circuit-timestep.rst). In this run one of eighteen, the function run at tt with SEL low, needed a second attempt. The function row misses only at ff_hot with SEL low, where the first burst after an idle forward-biases a p+ drain against its well by 350 mV; that case stands in the pending list with its recorded attempts (wider selectors, a well capacitor, slower plate edges). The no-load figures come from the last whole burst cycle in 18 us: at tt and ss_cold that is the first cycle after the start-up burst, and at ff_hot a later one.

Block benches, on the schematic, from `make BENCH CORNER=...` on the circuits of 34bb040, which this revision keeps:

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| pump_core, 200 uA, pump always running, VBOOT with SEL high / low | | 2.849 / 2.795 V | |
| comparator, delay on the rising / falling tap ramp | 5.70 / 14.48 ns | 5.49 / 13.95 ns | 6.45 / 14.76 ns |
| comparator, input hysteresis, idle current | 4.50 mV, 6.1 uA | 4.70 mV, 5.1 uA | 2.40 mV, 7.8 uA |
| phase, last edge after RUN falls, worst edge into 6 pF | 0.72 ns, 0.97 ns | 0.95 ns, 1.25 ns | 0.60 ns, 0.89 ns |
| phase, leakage of five phase generators and the parked ring | 2.0 uA | 2.1 uA | 6.9 uA |

The rising comparator delay misses its 4 ns target at every corner. A first stage with more current while RUN is high reached 4.4 to 4.8 ns and 70 to 77 mV of ripple at ff_hot, but at ff, 125 C and 1.08 V it squeezed the input pair under its cascodes and stopped deciding, so it was not kept; the attempts are in the failure note on the comparator rising delay (doc/failures/comparator-rising-delay.rst). The crossings of the corners (ss hot and ff cold at both supplies, ff hot at 1.08 V, passives against transistors) are recorded in doc/crossings.rst.

The whole-circuit runs of the sign-off run that `.ci/run` made on a clean clone of 71f78d0, whose circuits and decks are those of 5178682 and which gave the same figures and time points; each run is a single-threaded ngspice with eight runs sharing eight cores. The table gives the analysis time as ngspice reported it, summed over the attempts, and the accepted time points of the attempt that ran through:

| Run | tt, SEL low / high | ss_cold, SEL low / high | ff_hot, SEL low / high |
|---|---|---|---|
| function, 2.5 us | 6.8 min over two attempts, 36,357 / 4.1 min, 34,464 | 5.7 min, 37,357 / 6.6 min, 40,969 | 2.7 min, 29,052 / 3.1 min, 30,777 |
| regulate at 200 uA, 1.3 us | 1.8 min, 16,113 / 2.1 min, 17,484 | 3.2 min, 18,912 / 4.0 min, 21,222 | 1.9 min, 14,990 / 2.1 min, 15,849 |
| regulate with no load, 18 us, with the time-step guard | 0.7 min, 6,870 / 0.7 min, 6,948 | 1.0 min, 8,437 / 1.1 min, 8,781 | 1.3 min, 9,595 / 1.3 min, 9,856 |
| model bench, its two transistor-level regulate runs at 200 uA, 1.3 us | 2.6 min, 16,113 / 2.7 min, 17,484 | 3.7 min, 18,912 / 4.1 min, 21,222 | 2.0 min, 14,990 / 2.3 min, 15,849 |
| model bench, its two model runs of 20 us at 200 uA | 0.11 min, 213,605 / 0.12 min, 235,507 | 0.12 min, 203,436 / 0.12 min, 214,242 | 0.12 min, 215,914 / 0.12 min, 216,453 |

The time points are the same in every run of the same deck, but the analysis times vary by up to a third between sign-off runs with the machine's load: in the runs of 62ee061, 21c0a5e and 5178682 the function runs took 4.2 to 9.0, 2.9 to 7.4 and 3.2 to 7.2 minutes. The function runs at ss_cold and the one at tt with SEL low stay over the plan's 5 CPU minutes in all four runs (pending item whole_circuit_cpu_time). The whole sign-off run of `signoff/pump.toml` took 11.9 minutes on 8 cores, and the whole of `.ci/run` 12.9 minutes.

### Real-number model

`model/wlpump.sv` is a real-number SystemVerilog model of the regulated pump, compiled by Verilator (`make model`) and run inside ngspice through d_cosim as the subcircuit `wlpump_model` (`model/wlpump_model.spice`), with the same ports as `wlpump`. It exchanges VBOOT, VDD and its output currents with ngspice as 10-bit codes. The model bench (`benches/model.py`) fits its parameters at each corner to the block benches on the netlists that the sign-off passes it, and compares its mean VBOOT at 200 uA with a transistor-level regulate run in both ranges; the row model_agreement above holds the larger difference. Its equations, parameters and limits are in the datasheet, and its long load-profile records, from `make records`, in `doc/records.rst`.

### Planted faults

| Fault, a patch in `tests/faults/` applied to a copy | Caught by, in the same sign-off run |
|---|---|
| the divider's middle segment one unit short (`divider_segment_short.patch`), which moves the model's divider ratio | row tap_ramp: -0.58 to -1.27 % against -0.25 % at every corner, range and ramp |
| the comparator's idle and running tail sinks swapped (`comparator_tails_swapped.patch`) | row comparator_idle: 12.9 to 19.6 uA against 8 uA at every corner |
| the substrate tie beside the PARK inverter dropped from the pump core layout (`dropped_substrate_tie.patch`) | `make rules`, in `signoff/pump_core.toml`; see the drawn pump core below |

The comparator's cross-coupled loads drawn at the diodes' width was tried on a copy as a circuit fault and is not planted, because the comparator bench cannot measure such a comparator: at tt its two trip points coincide, which its measurement refuses as a comparator with no hysteresis, and at ff_hot its dc sweeps do not converge, so no row would catch the slip as a figure.

### Drawn pump core

`layout/pump_core.py` places the kit's PCells for the five slices, their isolation boxes, selectors, ties, flying capacitors, the PARK inverter, the precharge devices and six reservoir units, with room for two more, and wires them in a few lines of its own; `make layout` writes `build/gds/pump_core.gds`.

![pump core layout](doc/plots/pump_core_layout.png)

| Check, from the same `.ci/run` of 39e5829 unless stated | Result |
|---|---|
| area | 171,250 um2 |
| DRC, the kit's KLayout deck (`signoff run signoff/pump_core.toml`) | 0 errors |
| LU.b and wide-line spacing, the project's own script (`make rules`) | 0 violations; N+ at most 5.72 um from a substrate tie |
| LVS and PEX (`signoff run signoff/pump_core.toml`) | open: signoff cannot read the kit's isolation box (tool row in `signoff/pending`) |
| planted layout fault: the substrate tie beside the PARK inverter and the precharge devices dropped (`tests/faults/dropped_substrate_tie.patch`) | caught by the sign-off's fault check, through `make rules`, which fails on LU.b; the kit's DRC passes it |
| LVS and PEX without the isolation boxes (`make core-without-boxes`, run by hand on the core of cb495c7, which 34bb040 keeps) | match; extraction made |
| core_output and the margin rows on that extraction (run by hand before 7191abc, with a 4 um PARK pull-down) | met at the three corners; least 7.17 % (2.894 V) at ss_cold with SEL high and 28.4 % (2.825 V) with SEL low |

## Set-up

The project needs ngspice 45 with its XSPICE code models and its `vlnggen` script, Verilator 5, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest, matplotlib and the klayout module, KLayout, and `signoff`, the project's sign-off command, which must be installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

The main job, the function bench at the typical corner in both ranges with its figures printed:

    make function SEL=0 && make function SEL=1

Each run prints the bench's figures, among them `attempts`, `works`, `t_start_us` and `well_forward_mv`, with the rows that they meet or miss. In the sign-off run of 71f78d0 the two runs at tt took 6.8 (two attempts) and 4.1 minutes of analysis time with eight runs sharing eight cores, 7.2 and 4.8 minutes in that of 5178682, 7.4 and 4.6 minutes in that of 21c0a5e, and 9.0 and 6.1 minutes in that of 62ee061.

The tests of the measurements and of the model, which build the model first:

    python3 -m pytest -q tests

`bash .ci/run` installs what it uses, builds the model, runs the tests, builds the pump core layout and checks it with the project's own rule script, and then runs `signoff run` on every configuration in `signoff/` (`pump.toml` and `pump_core.toml`); it prints the open items, each configuration's checks and its last line, SIGNOFF OPEN for both at this revision, and took 13 to 16 minutes on 8 cores on clean clones of 62ee061, 21c0a5e, 5178682 and 71f78d0.

Outside CI, `make curves` runs the regulate bench at tt at five loads in both ranges for the datasheet's load curve, `python3 doc/plots/datasheet.py` draws the datasheet's curves from a sign-off run and those runs, and `make records` fits the model at tt and runs its long load profiles, which rewrites `doc/records.rst`.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits | one hand-written SPICE subcircuit per block, and `divider.py`, which types out the regular divider string |
| benches | plain ngspice decks, whole-circuit and per block, the time-step guard of the no-load regulate deck, `rerun.py`, which runs the whole-circuit decks for the sign-off and reruns one that ngspice stops, and `model.py`, the model bench |
| model | the real-number SystemVerilog model and its ngspice subcircuit |
| records | the long load-profile decks of the model and `run.py`, which runs them (`make records`) |
| measure | Python measurements run as the benches' post scripts |
| tests | pytest tests of the measurements on waveforms with known answers, of the model's equations, and the planted faults |
| signoff | the configuration, the locked limits and the pending list |
| layout | the pump core layout script, its plot and the project's LU.b and wide-line spacing script |
| doc | the datasheet and its plot script, the design review table, the crossings, the model's load-profile records and one note for each design failure met |
