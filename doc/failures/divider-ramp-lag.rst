Divider ramp lag
================

The divider's speed-up capacitors were sized in inverse proportion to the segments (0.45, 1.07 and 3.0 pF across 133, 56 and 20 units). On start-up VBOOT climbs at several millivolts a nanosecond, and the rhigh units' own capacitance to substrate, about 1.9 fF each and 0.25 pF along the top segment, drew enough current through the string to pull the tap down: in the sign-off run of b1465e3 VBOOT ran on to 3.06 V with SEL high at tt before the comparator tripped, and the tap then took microseconds to recover.

The divider bench (``benches/divider.sp``) ramps VBOOT from 0.6 V to 5 % over the target at 1, 5 and 15 mV/ns, holds it for 3 us, and prints the tap's ratio error from the moment VBOOT passes 90 % of its target. With the first-cut capacitors it read 11.1 % low at the target crossing at 5 mV/ns and tt with SEL high, and the comparator never tripped on the ramp.

The string's capacitance loads the tap like about 0.26 pF to ground. With the tap switch closed the middle capacitor alone sets the ratio at high frequency, and with it open the middle and bottom capacitors in series do, so one set of three capacitors can balance both ranges. Sets tried with the bench at tt (then ss_cold and ff_hot for the last two):

====================== ================================= =================================
top, middle, bottom    lowest reading, SEL low / high    highest reading, SEL low / high
====================== ================================= =================================
0.45, 1.07, 3.0 pF     -13.5 / -12.4 %                   -0.9 / -0.6 %
0.60, 1.165, 2.41 pF   -2.0 / -2.0 %                     2.2 / 1.5 %
1.5, 3.30, 8.31 pF     -0.75 / -0.76 %                   1.0 / 0.9 %
0.68, 1.27, 2.50 pF    -0.07 / +0.01 % (ss_cold -0.32 %) 5.4 / 4.3 %
0.70, 1.27, 2.50 pF    ss_cold -0.00 / +0.15 %           ss_cold 7.1 / 6.3 %
====================== ================================= =================================

The divider now carries 0.70, 1.27 and 2.50 pF, the same MIM area as before: at ss_cold on the slowest ramp the tap reads a little high, and every faster ramp and other corner reads higher, so start-up stops a few percent early and recovers within the string's time constant. The project row tap_ramp holds the lowest reading at -0.25 % or above at the three corners, in both ranges, on ramps of 1, 5 and 15 mV/ns.
