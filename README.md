# wlpump: regulated word-line boost pump for IHP SG13G2

wlpump is a hard macro that raises the 1.2 V core supply of an SG13G2 microcontroller to VBOOT, the boosted rail of its embedded gain-cell DRAM word lines. VBOOT is 2.2 V with SEL low and 2.7 V with SEL high, and it supplies up to 200 uA into a 100 pF load from a supply of 1.08 to 1.32 V between -40 and 125 C.

A rhigh divider feeds a fraction of VBOOT to a continuous-time comparator with hysteresis, which compares it with the 0.8 V reference VREF. While the rail is low, the comparator output RUN starts a current-starved five-stage ring oscillator. Each ring tap drives a phase generator, and each phase generator drives one slice of a five-slice, two-stage cross-coupled pump. The taps are a tenth of a period apart, so the output receives ten small packets per period, and each phase generator freezes its slice as soon as RUN falls and resumes at its own tap's next matching level. In the 2.2 V range SEL parks two of the five slices.

```
 VREF ---------+
               v
 IBIAS --> +------------+  RUN   +----------+  T0..T4  +---------------+  P0/PB0..P4/PB4  +-----------+
 EN -----> | comparator |---+--->| ring_osc |--------->| phase_gen x 5 |----------------->| pump_core |--+--> VBOOT
           +------------+   |    +----------+          +---------------+                  +-----------+  |
               ^     NBIAS  +--------------------------> RUN     ^ SEL                                   |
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

RESULTS

## Set-up

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest, and `signoff`, the project's sign-off command, which must be installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

The main job, the function bench at the typical corner in both ranges with its figures printed:

    make function SEL=0 && make function SEL=1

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
