* time-step guard
* A triangle oscillator sets a time point at the end of each of its periods, so its frequency caps the step:
* busy_step while RUN is high and some 30 ns after, and while the comparator's load gates lie within 60 mV of each
* other, widening in four levels to 10 ns once they are 150 mV apart. The frequency is held constant within each
* level: a frequency that drifts with its control moves the next time point at every step, and ngspice then takes
* ever shorter steps towards it. The including deck sets busy_step. The guard draws no current from the circuit,
* but its oscillator roughly doubles the time points of a run that is busy throughout, so only idle runs take it.
* The hold follows RUN up within about a nanosecond and decays over 60 ns. Its current is kept continuous in its
* voltages, as the Newton iteration needs.
bguardhold 0 guardhold i = max(v(xdut.run) - v(guardhold), 0) * 1m - v(guardhold) / 60k
cguardhold guardhold 0 1p
bguarddistance guarddistance 0 v = abs(v(xdut.xcomparator.gatea) - v(xdut.xcomparator.gateb)) * max(0, 1 - v(guardhold) / {vdd})
aguard guarddistance guardclock guard
.model guard triangle(cntl_array=[0 0.06 0.06001 0.09 0.09001 0.12 0.12001 0.15 0.15001 10]
+ freq_array=[{1/busy_step} {1/busy_step} {1/0.3n} {1/0.3n} {1/1n} {1/1n} {1/3n} {1/3n} {1/10n} {1/10n}]
+ out_low=0 out_high=1 duty_cycle=0.5)
rguard guardclock 0 1meg
