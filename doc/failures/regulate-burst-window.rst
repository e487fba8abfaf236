Regulate burst window
=====================

With no load the regulate bench averages the supply current over two whole burst cycles, from the first to the third fall of RUN. In the sign-off run of b1465e3 the comparator chattered for a few nanoseconds as its first burst ended, so at ff_hot with SEL high the first three falls of RUN lay at 0.030, 0.036 and 0.741 us and the window held only the start from the initial condition: it read 45.4 uA against the 40 uA row, while the mean from 5 to 50 us of the same run was 20.9 uA (16.3 uA between bursts), with bursts every 7.6 us.

A burst now ends at a fall of RUN after which RUN stays low for at least 0.2 us, and the window starts at the first such end after the settling time (0.3 us), so the run's initial condition is left out. The bench also prints the duty of RUN and the peak supply current.

Under load the window ran from the settling time to the end of the run, 0.3 to 1.3 us, which cut a burst at each end: with about 90 mV of ripple at ff_hot against the 100 mV row, one packet more or less (some 7 mV) could decide the row. The window under load now runs from the first burst end after the settling time to the last burst end of the run, so it holds whole burst cycles only. Bursts under load are 30 to 70 ns apart, so there a burst ends at a fall of RUN after which RUN stays low for 10 ns, still longer than the comparator's chatter. With no load the window is the last whole burst cycle of the run. In an 18 us run that was, at tt and ss_cold, the cycle right after the start-up burst, which starts 1 % under the target and overshoots less than a burst after an idle: at ff_hot with SEL low its peak was 2.247 V against 2.272 V for the cycle after an idle. The no-load run now lasts 28 us, so that at every corner its last whole cycle opens with a burst that follows a whole idle (the bursts end at 11.7 and 23.1 us at tt with SEL high, 9.5 and 25.2 us at ss_cold with SEL low, and 13.1 and 25.8 us at ff_hot with SEL low).

The regulate decks start from an initial condition on VBOOT and V1 that leaves the plates and wells where no part would have them, and on the first edges after it the plates of the extracted core rose up to 532 mV above their wells at ff_hot with SEL low. The device voltages and junctions are therefore judged from the settling time on; the start from rest is judged by the function bench.
