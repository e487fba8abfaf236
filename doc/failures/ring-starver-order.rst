Ring starver order
==================

Moving the starving devices between the switches and the tap, to keep their drain junctions off the switched nodes, made the ring run at 25 MHz at tt in a transient of the ring alone on the schematic, against 556 MHz with the same sizes in the other order. The starving devices then had their sources on the switch drains instead of the rails, and in weak inversion a few tens of millivolts at the source cut their current several times.

The starving devices sit at the rails, and the charge sharing is handled by their size instead.
