# Second divider at the slow corner

cml_div2_2g was first a copy of cml_div2_4g with 800 ohm loads and tails four times the replica. It divided at tt but not at ss_hot with a 4.6 GHz chain input (div_4g bench), where its output showed 0.13 V of swing at its input frequency. Its clock comes from the first divider's output, about half of what the tank gives the first stage, so the clocked tails were barely steered and the latch gain stayed near one.

The tails were raised to eight times the replica (160 uA each at rest) and the loads to 1.2 kohm. The stage then divided 2.3 GHz at ss_hot from a 0.5 V peak tank.

The frequency sweep of div_chain at ss_hot with a 0.4 V peak tank still failed at 4.5 and 5.0 GHz. The second stage passed its input through at the input frequency for over 10 ns before it started to divide, or did not start within the run. Its clock gates saw only 0.08 V per side, because the first stage gave 0.14 V per side and the 53 fF coupling capacitors lost 43% against the 12 um tails. The first stage's tails are now six times the replica, for more output swing, and the second stage's coupling capacitors are 100 fF. The chain then divides by 32 from 1.0 to 7.5 GHz at ss_hot with a 0.4 V tank (div_chain). The first stage's input capacitance rose from 12.8 to 17.7 fF per side.
