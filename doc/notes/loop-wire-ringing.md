# Trapezoidal ringing on wire stubs

The first top level drew each estimated wire as a series resistor of 0.5 to 10 ohm with its capacitance at the far end. With the stand-in oscillator in place, DIV at the PFD input jumped to -2 V and then -5 V on a REF edge, and the transient crawled at 1 to 3 ps steps.

The cause was the femtosecond time constant of each stub (10 ohm and 15 fF is 0.15 ps). Trapezoidal integration at a step far longer than that amplifies every disturbance by almost -1 a step, so a breakpoint set the node ringing and the step control never recovered.

The fix lumps each wire's capacitance on its driven node in `ip/pll_top.sp` and draws no series resistance. A few ohms in series with a CMOS or CML output changes no figure of these benches.
