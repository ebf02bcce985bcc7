# Second divider in pass-through at fast, hot and low supply

At ff with 125 C and 1.71 V and a 0.4 V peak tank, cml_div2_2g never started dividing in div_chain at 3.6 or 4.6 GHz. Its output followed its input at the input frequency with 0.10 V of differential swing. Both latches sat half transparent, because the first stage's low-corner loads (800 ohm nominal) gave only 0.42 V per side and the second stage's own loop gain was too low to leave that state.

The loads are now 1 kohm in cml_div2_4g and 1.5 kohm in cml_div2_2g. The chain then divides by 32 at that crossing at 3.6 and 4.6 GHz from a 0.4 V tank (div_chain). The extra load resistance costs no speed that matters, because the first stage still divides far above 4.6 GHz at ss_hot.
