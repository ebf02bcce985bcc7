# False operating point in chained runs

The osc bench first ran all 32 transients in one ngspice session, changing the bank code and VCTRL with alter between them. One run started from an operating point with the centre tap at -9.9 V and oscillated at 5.4 GHz, and another stopped with "Timestep too small" in the bias block (tt). Each operating point was solved from the state the previous run left behind.

Every transient and every AC point now runs in its own ngspice deck, the tank, centre tap and core share a .nodeset near 0.7 V, and both benches stop with an error when the centre tap at the operating point is outside 0.2 V to VDD.
