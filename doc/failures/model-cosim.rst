Model through d_cosim
=====================

The real-number model runs inside ngspice through the XSPICE d_cosim model and ngspice's Verilator shim, built by its ``vlnggen`` script. Three faults of that path were met while the model was built.

- The installed shim deletes its Verilator context as soon as it has built the model. A model that opened its parameter file with ``$fopen`` then stopped ngspice on a double free, and one that stopped with ``$fatal`` hung. The ``model`` target copies ngspice's scripts into ``build/model/src`` and changes one line of that copy of the shim, so that the context lives as long as the model; ``vlnggen`` takes the copy because its source path starts at the working folder. The target fails if the line it changes is not found.
- ``vlnggen`` ends with status 0 when Verilator fails, so the target removes the old library first and checks that a new one exists.
- d_cosim often fails to cut back a step in which the model changes an output, and the output then arrives up to a whole step late with a warning of an impossible delay (264 late outputs in a 1 us run with 1 ns steps). The subcircuit gives d_cosim a delay of 0.1 ns and every deck that runs the model takes steps of at most 0.1 ns, after which no output came late; the model's tests fail on any such warning.

In Verilator 5.046 a delayed assignment of the form ``x <= #d y`` compiled but never fired, so the model's delays are written as ``#`` delays inside ``fork ... join_none`` blocks, with a time unit of 1 ns so that the delays and ``$realtime`` are not rounded to whole seconds. The shim passes no arguments from the deck to the model, so the model reads the name of its parameter file from the environment variable ``WLPUMP_PARAMETERS``.

In 1 ms records of the model (``make records``) ngspice twice dropped an output event of d_cosim without any warning: in the supply ramp at tt with SEL high, 198.6 us in, the event that cleared bit 6 of the pump code never reached the output bridge, and the next change left the bit set, so 320 uA went on charging VBOOT with RUN low and VBOOT rose to 320 V by the end; the refresh record at ff_hot with SEL high did the same at 959 us. The model showed its pump current at zero throughout. The model now also sends its delivering bit, and the subcircuit multiplies the pump code by it, so that a bit left set can act only while the pump delivers, until the code next changes.

