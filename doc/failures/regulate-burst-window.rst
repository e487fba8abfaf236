Regulate burst window
=====================

With no load the regulate bench averages the supply current over two whole burst cycles, from the first to the third fall of RUN. In the sign-off run of b1465e3 the comparator chattered for a few nanoseconds as its first burst ended, so at ff_hot with SEL high the first three falls of RUN lay at 0.030, 0.036 and 0.741 us and the window held only the start from the initial condition: it read 45.4 uA against the 40 uA row, while the mean from 5 to 50 us of the same run was 20.9 uA (16.3 uA between bursts), with bursts every 7.6 us.

A burst now ends at a fall of RUN after which RUN stays low for at least 0.2 us, and the window starts at the first such end after the settling time (0.3 us), so the run's initial condition is left out. The bench also prints the duty of RUN and the peak supply current.
