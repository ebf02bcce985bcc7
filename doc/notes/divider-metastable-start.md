# Divider start in a balanced simulation

With both halves of the latches identical and a perfectly balanced input, cml_div2_4g stayed at its metastable point in the div_4g bench at tt: both outputs moved together at twice the input frequency with 0.17 V of common-mode ripple and no differential signal. Nothing in a noiseless transient breaks the symmetry.

One master load resistor is 3% longer than the other (l = 3.23 against 3.14 um in cml_div2_4g and 5.45 against 5.3 um in cml_div2_2g). The offset it gives is regenerated, and the dividers start in every bench and corner without an initial condition. At the slow corner the second stage can take close to 10 ns to start, so div_chain waits 10 ns before it judges any stage. The DIV duty cycle stays within 50.0 to 50.3% at every corner and crossing (div_chain).
