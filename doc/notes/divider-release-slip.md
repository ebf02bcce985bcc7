# div8 slipping four counts on release

The model bench measures the first DIV edge after div8's reset is released at eight moments across one 1 GHz cycle. At ss_hot the release 625 ps into the cycle gave the first edge 4496 ps after REF, where its neighbours gave 627 and 1374 ps, and at ff_cold the release 500 ps into the cycle gave 4345 ps (model bench, schematic, runs `model_ss_hot` and `model_ff_cold` of the development tree). The PFD pairs such an edge with the next REF edge, so wake started 3.5 to 3.7 ns from lock instead of about 1 ns, and the relock at ss_hot came out at exactly its 2.0 us limit.

RSTN reached the three next-state gates directly, and reached the third through an inverter. A release that fell just before a rising CLK edge was seen by two gates and missed by the third, so the counter left reset in a state four counts away from 011.

RSTN is now retimed by one flip-flop, and a NAND of RSTN and the retimed copy drives every next-state gate, so reset is still asserted at once and released to all three bits in the same cycle. The flip-flop first sampled on the falling CLK edge, which released the bits half a cycle before a rising edge. Over the same eight moments the first edge then followed REF by 0.98 to 1.85 ns at tt, 1.02 to 1.89 ns at ss_hot and 0.86 to 1.73 ns at ff_cold (release deck of the model bench, schematic, `build/dev/div8fix`).

The flip-flop now samples on the rising CLK edge, which releases the bits just after one rising edge and a whole cycle before the edge that loads them. With the reset state 101 this centres the first edge on REF, and a sweep of 32 release moments shows no slip at tt, ss_hot or ff_cold (`divider-release-centring.md`).
