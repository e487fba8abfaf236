.subckt wlpump_model VDD VSS VBOOT VREF IBIAS EN SEL capacitance=51p divider_resistance=3.4meg
+ library="build/model/wlpump.so"
* library is the model that make model builds, as a path from ngspice's working folder; the model reads its
* parameter file from the path in the environment variable WLPUMP_PARAMETERS.

* reservoir and divider
* 50 pF of reservoir and an estimated 1 pF of core and wiring; the divider string is 189 units of 18 kOhm with SEL high
* and 209 with SEL low.
creservoir VBOOT VSS {capacitance}
rdivider VBOOT VSS {divider_resistance}

* reference and bias pins
* 500 kOhm holds IBIAS at 0.5 V with its 1 uA, where 1 GOhm would leave the bias source at a kilovolt.
rreference VREF VSS 1g
rbias IBIAS VSS 500k

* input codes, rounded to the nearest step and clamped to 10 bits
* The bridges work against ground, so every code and bit level inside is a node voltage.
bvboot_code vboot_code 0 v=max(0, min(1023, floor(v(VBOOT, VSS)/3.2m + 0.5)))
bvdd_code vdd_code 0 v=max(0, min(1023, floor(v(VDD, VSS)/2m + 0.5)))

* input bits, EN and SEL against half the supply
ben_level en_level 0 v=v(EN, VSS) > v(VDD, VSS)/2 ? 1 : 0
bsel_level sel_level 0 v=v(SEL, VSS) > v(VDD, VSS)/2 ? 1 : 0
bvdd_level9 vdd_level9 0 v=floor(v(vdd_code)/512)-2*floor(v(vdd_code)/1024)
bvdd_level8 vdd_level8 0 v=floor(v(vdd_code)/256)-2*floor(v(vdd_code)/512)
bvdd_level7 vdd_level7 0 v=floor(v(vdd_code)/128)-2*floor(v(vdd_code)/256)
bvdd_level6 vdd_level6 0 v=floor(v(vdd_code)/64)-2*floor(v(vdd_code)/128)
bvdd_level5 vdd_level5 0 v=floor(v(vdd_code)/32)-2*floor(v(vdd_code)/64)
bvdd_level4 vdd_level4 0 v=floor(v(vdd_code)/16)-2*floor(v(vdd_code)/32)
bvdd_level3 vdd_level3 0 v=floor(v(vdd_code)/8)-2*floor(v(vdd_code)/16)
bvdd_level2 vdd_level2 0 v=floor(v(vdd_code)/4)-2*floor(v(vdd_code)/8)
bvdd_level1 vdd_level1 0 v=floor(v(vdd_code)/2)-2*floor(v(vdd_code)/4)
bvdd_level0 vdd_level0 0 v=floor(v(vdd_code)/1)-2*floor(v(vdd_code)/2)
bvboot_level9 vboot_level9 0 v=floor(v(vboot_code)/512)-2*floor(v(vboot_code)/1024)
bvboot_level8 vboot_level8 0 v=floor(v(vboot_code)/256)-2*floor(v(vboot_code)/512)
bvboot_level7 vboot_level7 0 v=floor(v(vboot_code)/128)-2*floor(v(vboot_code)/256)
bvboot_level6 vboot_level6 0 v=floor(v(vboot_code)/64)-2*floor(v(vboot_code)/128)
bvboot_level5 vboot_level5 0 v=floor(v(vboot_code)/32)-2*floor(v(vboot_code)/64)
bvboot_level4 vboot_level4 0 v=floor(v(vboot_code)/16)-2*floor(v(vboot_code)/32)
bvboot_level3 vboot_level3 0 v=floor(v(vboot_code)/8)-2*floor(v(vboot_code)/16)
bvboot_level2 vboot_level2 0 v=floor(v(vboot_code)/4)-2*floor(v(vboot_code)/8)
bvboot_level1 vboot_level1 0 v=floor(v(vboot_code)/2)-2*floor(v(vboot_code)/4)
bvboot_level0 vboot_level0 0 v=floor(v(vboot_code)/1)-2*floor(v(vboot_code)/2)
ainputs [en_level sel_level
+ vdd_level9 vdd_level8 vdd_level7 vdd_level6 vdd_level5 vdd_level4 vdd_level3 vdd_level2 vdd_level1 vdd_level0
+ vboot_level9 vboot_level8 vboot_level7 vboot_level6 vboot_level5 vboot_level4 vboot_level3 vboot_level2 vboot_level1 vboot_level0]
+ [en_bit sel_bit
+ vdd_bit9 vdd_bit8 vdd_bit7 vdd_bit6 vdd_bit5 vdd_bit4 vdd_bit3 vdd_bit2 vdd_bit1 vdd_bit0
+ vboot_bit9 vboot_bit8 vboot_bit7 vboot_bit6 vboot_bit5 vboot_bit4 vboot_bit3 vboot_bit2 vboot_bit1 vboot_bit0] input_bridge
.model input_bridge adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p

* model, one vector each way, most significant bit first
* Every output follows its model event by d_cosim's delay, 0.1 ns. Within a longer step d_cosim often fails to cut the
* step back to an output, which then comes late by up to the step with a warning of an impossible delay, so a bench
* must take steps of at most 0.1 ns.
amodel [en_bit sel_bit
+ vdd_bit9 vdd_bit8 vdd_bit7 vdd_bit6 vdd_bit5 vdd_bit4 vdd_bit3 vdd_bit2 vdd_bit1 vdd_bit0
+ vboot_bit9 vboot_bit8 vboot_bit7 vboot_bit6 vboot_bit5 vboot_bit4 vboot_bit3 vboot_bit2 vboot_bit1 vboot_bit0]
+ [run_bit delivering_bit
+ supply_bit9 supply_bit8 supply_bit7 supply_bit6 supply_bit5 supply_bit4 supply_bit3 supply_bit2 supply_bit1 supply_bit0
+ pump_bit9 pump_bit8 pump_bit7 pump_bit6 pump_bit5 pump_bit4 pump_bit3 pump_bit2 pump_bit1 pump_bit0] wlpump_cosim
.model wlpump_cosim d_cosim simulation={library} delay=0.1n

* output codes back to levels
aoutputs [run_bit delivering_bit
+ supply_bit9 supply_bit8 supply_bit7 supply_bit6 supply_bit5 supply_bit4 supply_bit3 supply_bit2 supply_bit1 supply_bit0
+ pump_bit9 pump_bit8 pump_bit7 pump_bit6 pump_bit5 pump_bit4 pump_bit3 pump_bit2 pump_bit1 pump_bit0]
+ [run_level delivering_level
+ supply_level9 supply_level8 supply_level7 supply_level6 supply_level5 supply_level4 supply_level3 supply_level2 supply_level1 supply_level0
+ pump_level9 pump_level8 pump_level7 pump_level6 pump_level5 pump_level4 pump_level3 pump_level2 pump_level1 pump_level0] output_bridge
.model output_bridge dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p
bpump_code pump_code 0 v=512*v(pump_level9) + 256*v(pump_level8) + 128*v(pump_level7) + 64*v(pump_level6) + 32*v(pump_level5) +
+ 16*v(pump_level4) + 8*v(pump_level3) + 4*v(pump_level2) + 2*v(pump_level1) + 1*v(pump_level0)
* the supply code is floating: three exponent bits over seven mantissa bits
bsupply_code supply_code 0 v=512*v(supply_level9) + 256*v(supply_level8) + 128*v(supply_level7) + 64*v(supply_level6) + 32*v(supply_level5) +
+ 16*v(supply_level4) + 8*v(supply_level3) + 4*v(supply_level2) + 2*v(supply_level1) + 1*v(supply_level0)
bsupply_mantissa supply_mantissa 0 v=64*v(supply_level6) + 32*v(supply_level5) + 16*v(supply_level4) + 8*v(supply_level3) +
+ 4*v(supply_level2) + 2*v(supply_level1) + 1*v(supply_level0)
bsupply_scale supply_scale 0 v=(1 + v(supply_level7)) * (1 + 3*v(supply_level8)) * (1 + 15*v(supply_level9))

* pump current into VBOOT, supply current from VDD, RUN at the supply's level
bpump VSS VBOOT i=5u*v(pump_code)*v(delivering_level)
bsupply VDD VSS i=0.5u*v(supply_mantissa)*v(supply_scale)
brun RUN VSS v=v(run_level)*v(VDD, VSS)
.ends wlpump_model
