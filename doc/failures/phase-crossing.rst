Phase crossing
==============

With a minimum inverter from held to held_bar, and weak predriver devices of 0.6u (the NMOS that turns the final PMOS on) and 1u (the PMOS that turns the final NMOS on), the phase bench on the schematic at tt crossed P and PB at 40.8 to 48.6 % of VDD. held_bar carries the PB chain, the keeper and two match gates, so PB lagged P by about 60 ps, and the falling edges led the rising ones by about 85 ps.

The held_bar inverter is now doubled and the weak devices are 0.75u and 0.9u. The phase bench on the schematic then crosses at 47.6 to 51.3 % at tt, 47.1 to 51.5 % at ss_cold and 49.3 to 52.3 % at ff_hot.
