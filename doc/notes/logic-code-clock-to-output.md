# CODE clock-to-output too slow on the routed logic

## 1. Failure

The first routed run of offset_cal through the stock flow on sky130hd gave 1.85 ns from the clock to CODE at the slow corner (ss_n40C_1v60, 5% derate, OpenRCX parasitics), against the 1.5 ns that the eye and offset benches give d_cosim (row code_clock_to_output).

## 2. Cause

The path held a two-level clock tree (0.48 ns), set flip-flops (dfstp_1) for the three bits of reset code 28, which take about 0.5 ns longer from clock to Q than reset flip-flops at that corner, and a buffer on each output port (0.23 ns).

## 3. Fix and result

Set flip-flops are on the flow's don't-use list, so synthesis builds the set bits from reset flip-flops and inverters. Outputs get no port buffer, and the clock tree uses only clkbuf_16. The SDC carries the same 5% derate as the timing script, so the flow repairs against the figures it is judged by. The routed result is 1.451 ns (0.48 ns of clock tree, 0.83 ns of flip-flop, 0.14 ns of inverter), setup slack 0.049 ns and hold slack 0.211 ns (logic_flow in the sign-off run on commit 6f3954b). Larger clusters, larger flip-flops and larger inverters were tried and did not help. The margin is 49 ps, and the flow's own pre-route estimate missed by 24 ps, so the clock tree's depth is the next lever if it is needed.
