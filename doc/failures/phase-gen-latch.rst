Phase generator latch
=====================

The phase generator writes held_bar through a clocked inverter and holds it with a keeper. P is driven from held, and PB from held through one more inverter.

In a first version the keeper was a weak unclocked inverter (0.3u/0.5u PMOS, 0.15u/0.5u NMOS), so that the write could overpower it, and PB was driven from held_bar. On the phase bench at ss_cold, slice 3's tap crossed just as RUN fell at 100 ns: held and held_bar stayed near mid-supply for about 4 ns, the last output edge came 5.96 ns after RUN fell, and P and PB crossed at 4.7 % of VDD. The weak keeper gave the latch little loop gain, so it regenerated slowly. The keeper pull-down is now clocked by gate_bar, so it is off while the latch is written and can be strong. A transient of the cell alone at ss_cold, with RUN falling ever closer to the moment the latch just catches a tap edge, gives a regeneration time constant of 0.59 ns with a 0.6u pull-down, 0.37 ns with the 1.2u one now used, and 0.39 ns for the previous latch.

With the strong keeper but PB still on held_bar, the same transient with RUN falling in 5 ps steps across a falling tap edge gave P and PB crossings down to 38.3 % of VDD over about 60 ps of RUN timing, against 47.5 % for the previous phase generator. While held_bar resolves, held passes its inverter's threshold and P falls, but PB's pull-up predriver waits for held_bar to pass its own, higher threshold. With PB driven from held through an inverter both outputs wait for the same node, and the crossings stay between 50.4 and 52.9 % in both directions.

The keeper pull-up stays weak and unclocked. With a clocked pull-up as strong as the held inverter (2.4u in series with 2.4u), the operating point of the whole circuit settled in one slice on the latch's balance point, with held and held_bar at 0.54 V (ss_cold, SEL high). With the 0.3u pull-up every latch settles at a rail in both ranges at the three corners.
