# Oscillator reference in the bias block

IBP_VCO used to be a copy of the beta multiplier's current, which goes as 1/(mu R^2). It rose by about 0.3%/K at tt and spanned 11.6 to 39.7 uA over the process, passive, temperature and supply corners (bias_start, run folder build/dev/bias/sweep_old, schematic). The oscillator pushes by about -4.5 GHz/mA of reference current, so that rise was a large part of the tank's drift with temperature. The reference that replaced it is described in the note "Bias block". This note gives the reasons for its form.

## Choice of shares

The current must be a sum of a share that rises with temperature and one that falls, and its spread over the corners is the spread that both shares have in common.

- The beta multiplier's own current as the rising share, with a vbe/R current as the falling one, keeps the 1/(mu R^2) term. At half weight it would still move the sum by about -20% and +50% over the crossings, so it was not built.
- A Vgs/R current as the falling share carries the nfet's threshold corner, about ±0.1 V on 0.5 to 0.9 V, on top of the resistor's.
- ΔVbe/R and vbe/R of the kit's pnp (sky130_fd_pr__pnp_05v5_W0p68L0p68) both go as 1/R. The pnp's model moves only its beta with the transistor corner and its saturation current with the p-diffusion resistor corner (about 4 mV of vbe), so the spread is the resistor's sheet corner. This form was chosen.

## Weights and the resistor's own coefficient

The body of res_high_po rises by 0.051%/K in the kit's model (tc1 = 0.514e-3, tc2 = 1.22e-6), and its heads have no coefficient. Both shares are divided by units of one size, so the coefficient enters both alike and is counted in the sweep that sets the weights. At tt the ΔVbe share of a branch (4.2 uA at 25 C) rises by about 0.31%/K and its vbe share (6.1 uA) falls by about 0.24%/K. Nine units in each string against one unit in xr2 set that ratio. The curvature of vbe then leaves a branch at 10.34 uA at -40 and 25 C and 10.09 uA at 125 C, and IBP_VCO within ±0.8% at tt (DC temperature sweep deck in build/dev/bias, schematic).

## The resistor's corner

res_high_po has 325 ohm/sq with corners of +45 and -48 ohm/sq, so 1/R spans -12.2% to +17.3% of its typical value, ±14.4% about the middle of that range. Transistor corner, temperature and supply add about ±3%, and the result is ±17.2% over every corner (17.15 to 24.28 uA), against the aim of about ±15%. Of the kit's other resistors, only res_generic_nd has narrower corners (120 ohm/sq ±10%). It was not used. The two strings would need about 2100 squares of n-diffusion, each with its junction diode to the substrate, its coefficient of 0.14%/K would call for a different weighting, and the kit models no voltage coefficient for it. This was judged from the model files and was not simulated. The note "Oscillator rows with the resistor-referenced bias" describes what the resistor corner does to the oscillator at the sign-off corners.

## Attempts

1. The joined loop with its amplifier's tail taken from its own output line. It stuck at 1.7 uA at tt with both pnps off (note "Oscillator reference stuck with its pnps off").
2. Two loops, one for each share. Its pfets first ran out of headroom at ss (note "Reference pfets out of headroom at ss"), and once they were widened the second loop rang for more than a microsecond (note "Ringing of the separate vbe-to-resistor loop").
3. The joined loop with the tail from the beta multiplier and a matched amplifier load. It started at ff, -40 C with resistors low in a state with both pnps off (the same note as attempt 1).

The built design is attempt 3 with the amplifier's load sized to balance at twice the branch current. With a 5 uA tail it took up to 127 ns after EN to settle into a 2% band (ss, 125 C, run folder build/dev/bias/sweep_a), because the amplifier slewed the reference's gate line back up after the kick. A 10 uA tail brought that to 67 ns, and that version is the one in the results.
