# Centring div8's first DIV edge on REF

The logic releases div8's DIV_RSTN on a rising REF edge and the PFD and pump on the falling edge 4 ns later. The PFD pairs the first rising DIV edge with the nearer REF edge, so that edge's distance from REF, wrapped into plus or minus 4 ns, is the initial phase error of every relock. The model bench's release deck reads it at eight moments across one 1 GHz CLK cycle and passes the worst to the relock model as `div8_release_error_ps`.

## What was seen

With div8 reset to 011 and the release retimed on the falling CLK edge, every error was positive and most of them lay past the 1 ns budget:

| Corner | Error over the eight moments |
| --- | --- |
| tt | +0.98 to +1.85 ns |
| ss_hot | +1.02 to +1.89 ns |
| ff_cold | +0.86 to +1.73 ns |

These are schematic figures from the model bench of the clean-clone sign-off run of commit 5fc929b.

## Cause

The counter loads only on rising CLK edges, so the first DIV edge always follows a rising CLK edge by the same delay, and the error spans one CLK period as the release moment moves across the cycle. The logic's 8 ns steps cannot move that span. Two things in div8 can:

- The reset state sets how many counts pass before OUT first rises, which moves the span in 1 ns steps. State 011 raised OUT on the first count.
- The CLK edge that samples the release moves it in 0.5 ns steps. A release sampled on a falling edge is loaded on the rising edge half a cycle later, and one sampled on a rising edge is loaded a whole cycle later.

## Fix

div8 now resets to 101 and samples RSTN on the rising CLK edge (`ip/div8.sp`). OUT is high in reset, falls after three counts and rises after seven, so the span moves by 6.5 ns, that is by -1.5 ns after the wrap. The retime is still one flip-flop with the NAND of RSTN and its retimed copy, so reset is asserted at once. The retimed release now reaches the next-state gates just after a rising edge, a whole cycle before the edge that loads it.

An earlier try kept the falling-edge flip-flop and added a latch that held the release to the next rising edge. That moved the first load by a whole cycle, not half, and gave the same span as a reset to 100 with the old retime, about -0.1 to +1.0 ns.

## Results

You can read each attempt below. The error at every moment is in the run folder's `.out` file. All are schematic figures from the model bench's release deck, with the release swept across the cycle in 32 steps of 31.25 ps:

| div8 | tt | ss_hot | ff_cold | Run folders |
| --- | --- | --- | --- | --- |
| 011, falling-edge retime (before) | +0.98 to +1.85 ns | +1.02 to +1.89 ns | +0.86 to +1.73 ns | sign-off of 5fc929b, 8 moments |
| 101, falling-edge retime and a latch to the next rising edge | -0.11 to +0.86 ns | -0.01 to +0.96 ns | -0.17 to +0.80 ns | `build/dev/div8rel/fine_*` |
| 101, rising-edge retime (adopted) | -0.65 to +0.32 ns | -0.58 to +0.39 ns | -0.71 to +0.26 ns | `build/dev/div8rel/rise_*` |

In every sweep the error falls by 31 ps a step and wraps once by one CLK period. No moment slips, which would show as an error about 4 ns off its neighbours, and DIV stays high before every release. A second sweep of the adopted div8 in 2.5 ps steps across each wrap (`build/dev/div8rel/wrap_*`) shows one clean step of a CLK period, with no other state between. It also gives the ends of the span: -657 and +341 ps at tt, -582 and +415 ps at ss_hot, and -713 and +285 ps at ff_cold. The model bench's own eight moments give a worst of -649 ps at tt, -487 ps at ss_hot and -643 ps at ff_cold (`build/dev/div8rel/model_*`). The model takes the magnitude, and the cold-start figures try both signs.

## Other benches at tt

These are schematic figures. The before figures of the model, relock, loop and standby rows come from the sign-off run of 5fc929b. The loop and standby after runs used the development tree, which held other changes to the model and benches at the time. The other before figures come from the same decks as the after figures, with the earlier div8 (`decks_before`, `divider_before_tt`). All run folders are in `build/dev/div8rel`:

| Bench, figure | Before | After | After run |
| --- | --- | --- | --- |
| model release deck, worst of 8 moments | +1853 ps | -649 ps | `model_tt` |
| relock model, relock at tt, ss_hot, ff_cold | 1.472, 1.696, 1.432 us | 1.248, 1.360, 1.248 us | `relock_check.py`, model of 5fc929b with the new errors |
| relock model, drift relock at tt, ss_hot, ff_cold | 1.528, 1.864, 1.448 us | 1.376, 1.672, 1.304 us | as above |
| loop, `lock_error_ps` | 8.84 | 8.67 | `loop_tt` |
| loop, `model_error_pct` | 4.76 | 4.19 | `loop_tt` |
| loop, settled offset | -8.6 ps | -8.4 ps | `loop_tt` |
| loop, PFD released and LOCK first rose | 1.204 us, 2.556 us | 1.204 us, 2.556 us | `loop_tt` |
| loop, CPU | 1399 s | 1540 s | `loop_tt` |
| standby, `current_ua` | 2.5473 | 2.5472 | `standby_tt` |
| div_div8 at 1.15 GHz, ratio and duty | 8, 0.4995 | 8, 0.4994 | `decks_after` |
| div_div8, first OUT rise after the first CLK edge of the release | 1.16 ns, edge 2 | 6.38 ns, edge 8 | `decks_after` |
| div_standby, div8 | 4.21 nA | 4.31 nA | `decks_after` |
| div_chain at 4 GHz, div8 current and DIV duty | 0.1244 mA, 0.4996 | 0.1233 mA, 0.4994 | `divider_tt` |
| offset bench, `offset_div8_ps` | -10.64 ps | -10.64 ps | `decks_after` |

The loop's CPU rises because its free runs last one REF period longer, and its check run starts about one REF period later.

## What else follows div8

- The first DIV falling edge now comes 3.3 to 4.4 ns after the release, close to the PFD's release. The PFD's DIV stage precharges only while DIV is low, and its set stack needs DIV high, so a falling edge cannot set DN.
- The loop bench's stand-in `oscdiv_behav` (`models/standins.sp`) holds DIV high in reset and opens its gate 1 to 2 ns after the release. A release on a REF edge therefore leaves DIV high until the grid falls 4.4 ns later, and the first rise comes 8.4 ns later, as in div8.
- The loop bench's free runs last one REF period longer, because the fourth rising DIV edge now comes about 32 ns after the release instead of 25 ns.
- The logic's test bench models DIV as high in reset with its first rise one REF period after the release.
- The offset bench releases div8 just after the first REF edge, and for div8 it releases the PFD half a period later, so that the first DIV edge meets the second REF edge.
