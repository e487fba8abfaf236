Extracted pump core in the whole circuit
========================================

The pump core's schematic carried the kit's isolation boxes (``isolbox``) and typed-in wire loads. The sign-off's LVS cannot compare an ``isolbox``, and Magic extracts neither the box nor any well junction, so the drawn core failed LVS and extraction and the whole-circuit benches simulated the schematic.

The core now holds only devices that Magic extracts, and its V1 and the ten n-wells of the output switches are ports, labelled in the layout. A schematic-only cell, ``core_wells``, carries the ten isolation boxes, on VDD for stage 1 and V1 for stage 2 as drawn, and the junctions of the eleven drawn n-wells, ten of 36.56 by 7.24 um and the park pull-up's on VDD. The kit's ``ddnwpsub``, the deep n-well to substrate junction alone, was refused by the sign-off as a subcircuit that no schematic defines, so each n-well junction is an ``isolbox`` of the well's drawn sides with its p-well shorted to its deep n-well, which leaves that junction. Magic's extraction carries the wiring capacitance of the well nets, and ``core_wells`` only their junctions. ``make rules`` holds the boxes' count, size and nets and the wells' areas and perimeters to the GDS.

Magic writes every finger of a transistor as a device of its own, 381 transistors for the schematic's 94. The function run at tt with SEL high then took 557 s of analysis time for 32,292 time points, with two other runs sharing the machine. ``layout/fingers.py`` joins the fingers of each device into one with ``ng`` fingers and the junction areas and perimeters summed on each net, as the kit's subcircuits model them, and keeps every capacitance that Magic extracted. The sign-off checks that netlist against the schematic and against Magic's capacitance, and every configuration simulates it. The same function run took 329 s for 33,848 time points with one other run on the machine, and the core bench's three rows moved by 0.001 % (7.1763 % against 7.1757 % at ss_cold with SEL high).
