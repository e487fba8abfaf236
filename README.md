# wlpump: regulated word-line boost pump for IHP SG13G2

wlpump is a hard macro that raises the 1.2 V core supply of an SG13G2 microcontroller to VBOOT, the boosted rail of its embedded gain-cell DRAM word lines. VBOOT is 2.2 V with SEL low and 2.7 V with SEL high, and it supplies up to 200 uA into a 100 pF load from a supply of 1.08 to 1.32 V between -40 and 125 C.

A rhigh divider feeds a fraction of VBOOT to a continuous-time comparator with hysteresis, which compares it with the 0.8 V reference VREF. While the rail is low, the comparator output RUN starts a current-starved five-stage ring oscillator. Each ring tap drives a phase generator, and each phase generator drives one slice of a five-slice, two-stage cross-coupled pump. The taps are a tenth of a period apart, so the output receives ten small packets per period, and each phase generator freezes its slice as soon as RUN falls and resumes at its own tap's next matching level. In the 2.2 V range SEL parks two of the five slices. While EN is low the pump core holds each of its n-wells at VDD and pulls its flying-capacitor plates below them, so that the first edges after EN never forward-bias a p+ diffusion against its well.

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

This is a first cut on transistors. Every figure below comes from the schematic, with the kit's junction areas and estimated wire loads, in the sign-off run `signoff run signoff/pump.toml` that `.ci/run` made on a clean clone of revision b1465e3, whose circuits, benches and sign-off options are those of this revision. A later `.ci/run` on a clean clone of 8a079f4 gave the same figures and the same counts of time points, with analysis times within 5 %. Nothing is drawn or extracted yet, and there is no model yet, so no figure comes from either. A cell that reads "stopped at" names the time at which ngspice gave up with "timestep too small" (each time on the stage-1 isolation box of slice 0); that run gave no figure. Every row that is unmet or unmeasured stands in `signoff/pending` with its reason.

| Row and figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt and function (works, SEL low / high) | min 1 | 1 / 1 | stopped at 1.46 us / 1 | 0 / 1 |
| rating (stress_pct, SEL low / high) | max 100 % | 83.0 / 95.2 | stopped at 1.46 us / 90.0 | 84.2 / 96.9 |
| startup (t_start_us, SEL high) | max 5 us | 3.90 | 3.43 | 3.03 |
| droop (droop_mv, SEL high) | max 120 mV | 139 | 94.5 | 69.1 |
| well_forward (mV, SEL low / high) | max 300 mV | 273 / 204 | stopped at 1.46 us / 174 | 321 / 256 |
| vboot_mean at 0 uA (%, SEL low / high) | -5 to 5 % | 0.587 / stopped at 0.044 us | stopped at 37.9 us / 0.341 | 0.155 / -0.410 |
| vboot_mean at 200 uA (%, SEL low / high) | -5 to 5 % | 0.031 / stopped at 0.035 us | stopped at 0.80 us / stopped at 0.50 us | 0.258 / 0.283 |
| ripple at 200 uA (mV, SEL low / high) | max 100 mV (stretch 50) | 56.2 / stopped at 0.035 us | stopped at 0.80 us / stopped at 0.50 us | 68.7 / 76.2 |
| standby (uA, SEL low / high) | max 40 uA | 11.3 / stopped at 0.044 us | stopped at 37.9 us / 11.1 | 28.0 / 45.4 |
| power at 200 uA, SEL low (mW) | max 1.8 mW, tt | 1.04 | | |
| efficiency at 200 uA, SEL low (%) | min 45 %, tt, stretch | 42.3 | | |

![VBOOT in the function bench at tt](doc/plots/function_tt.png)

The plot, drawn by `doc/plots/function_plot.py` from the same run, shows the main remaining fault of this cut: on start-up the pump runs on past its target, to 3.06 V with SEL high and 2.53 V with SEL low, and VBOOT then decays back into its band at the 10 uA load, so the pre-step mean with SEL high is 3.5 % high and the droop after the load step reads 139 mV. Regulation after the load step holds the band. At ff_hot with SEL low the wells forward-bias by 321 mV on the first burst after the pump has idled for about 4 us after its start-up overshoot, although the first edges after EN stay at 248 mV; at ff_hot with SEL high the standby current is 45.4 uA.

The output-referred sigma of the comparator and divider offset, from 30 fixed-seed mismatch samples of the trip bench at tt in the same run, is 0.596 % with SEL low and 0.582 % with SEL high (limit 1.667 %).

Block benches, on the schematic, from `make BENCH CORNER=...`:

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| pump_core, 200 uA, pump always running, VBOOT with SEL high / low | | 2.745 / 2.310 V | |
| comparator, delay on the rising / falling tap ramp | 5.70 / 14.48 ns | 5.49 / 13.95 ns | 6.45 / 14.76 ns |
| comparator, input hysteresis, idle current | 4.50 mV, 6.1 uA | 4.70 mV, 5.1 uA | 2.40 mV, 7.8 uA |
| ring, frequency and worst tap spacing error | 151.3 MHz, 1.0 % | 147.3 MHz, 0.2 % | 134.3 MHz, 1.6 % |
| phase, last edge after RUN falls, worst edge into 4.5 pF | 0.68 ns, 0.75 ns | 0.97 ns, 0.96 ns | 0.27 ns, 0.68 ns |
| phase, leakage of five phase generators and the parked ring | 2.0 uA | 2.1 uA | 7.0 uA |

The pump_core figures are of the core as it stands, with its well ties and plate pull-downs; the other block figures are of the blocks as they stand. The rising comparator delay misses its 4 ns target at every corner.

The whole-circuit runs take far longer than the plan's 5 CPU minutes. Each figure below is the analysis time that ngspice reported for one single-threaded run in the same sign-off run, with eight runs sharing eight cores, and the count of accepted time points:

| Run | tt, SEL low / high | ss_cold, SEL low / high | ff_hot, SEL low / high |
|---|---|---|---|
| function, 9 us | 14.4 min, 68,303 / 16.3 min, 77,502 | 3.8 min to its stop, 12,981 / 34.9 min, 125,584 | 11.3 min, 58,735 / 11.8 min, 63,134 |
| regulate at 200 uA, 3 us | 8.7 min, 29,718 / 8 s to its stop, 207 | 3.9 min to its stop, 12,891 / 2.7 min to its stop, 10,144 | 5.5 min, 23,941 / 6.0 min, 26,584 |
| regulate with no load, 50 us | 11.1 min, 100,949 / 13 s to its stop, 333 | 7.9 min to its stop, 76,623 / 10.0 min, 102,072 | 10.1 min, 101,157 / 10.5 min, 101,855 |

## Set-up

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest, and `signoff`, the project's sign-off command, which must be installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

The main job, the function bench at the typical corner in both ranges with its figures printed:

    make function SEL=0 && make function SEL=1

Each run takes 15 to 17 minutes on one core and prints the bench's figures, among them `works = 1`, `t_start_us` and `well_forward_mv`, with the rows that they meet or miss.

The tests of the measurements:

    python3 -m pytest -q tests

`bash .ci/run` installs what it uses, runs the tests and then `signoff run` on every configuration in `signoff/`.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits | one hand-written SPICE subcircuit per block, and `divider.py`, which types out the regular divider string |
| benches | plain ngspice decks, whole-circuit and per block |
| measure | Python measurements run as the benches' post scripts |
| tests | pytest tests of the measurements on waveforms with known answers |
| signoff | the configuration, the locked limits and the pending list |
| doc | the design review table and one note for each design failure met |
