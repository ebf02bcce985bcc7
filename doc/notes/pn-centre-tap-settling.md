# Phase-noise kicks before the centre tap settled

The first pn bench run at tt stopped with "amplitude moved from 1.1559 to 1.1318 V over the kicks, not settled" (code 9, VCTRL 0.935 V, schematic). The kicks started 12 ns after the start-up kick, but the differential amplitude was still falling with a time constant near 25 ns, because the centre tap settles through its 32 pF capacitor. Read off the reference run, the amplitude was 1.157 V at 10 ns, 1.136 V at 50 ns and 1.132 V from 100 ns on.

The kicks now start at 60 ns, where the amplitude is within 0.5% of its final value, and the bench's own 1% check passed at tt. Each transient is 194 ns long in place of 146 ns.
