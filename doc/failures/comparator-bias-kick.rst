Comparator bias kick
====================

With the RUN and EN switches at the sources of the tail and follower sinks, and follower sinks of 2u/4u, about 100 um2 of gate sat on the IBIAS diode. Each RUN edge coupled the switched sources' charge into that node. The block bench on the schematic at tt showed NBIAS 15 to 30 mV off its value after each edge, and still 1.3 mV off on average from 60 to 160 ns after it. Through NBIAS, that kick would reach the ring oscillator's current.

The switches now sit at the drains, where the switched devices keep their channel charge, and the sinks are 1u/2u. The block bench on the schematic at tt now shows NBIAS at most 8 mV off its value after an edge and within 1 mV about 100 ns later. It also shows NBIAS 0.17 mV lower while EN is low.
