# CODE clock-to-output with the power-down clock gate

## 1. Failure

With offset_cal's clock gated off by PD through the kit's clock-gate cell, the routed logic gave 1.896 ns from the clock to CODE at the slow corner (ss_n40C_1v60, 5% derate, OpenRCX parasitics), against the 1.5 ns of row code_clock_to_output. Setup slack was -0.396 ns. The figures come from `NUM_CORES=2 flow/run.sh DIR` on the routed (extracted) design.

## 2. Cause

The gate (dlclkp_1, 0.32 ns) was placed ahead of the two-level clkbuf_16 tree that CTS builds for 20 flip-flops (0.57 ns), so the clock reached CODE's flip-flops 0.89 ns after the pin, where it had taken 0.48 ns without the gate.

## 3. Attempts

Each attempt below is one routed run of `flow/run.sh`, with CTS_ARGS set in the environment where the table says so.

| Clock distribution | CODE clock to output | Setup slack | Result |
|---|---|---|---|
| One dlclkp_1, default CTS | 1.896 ns | -0.396 ns | fails |
| dlclkp_4 for CODE, EN and DONE and dlclkp_1 for the rest, default CTS (a tree behind each gate) | 2.167 ns | -0.667 ns | fails |
| The same two gates, CTS on the pin's net only (a tree ahead of both gates) | 1.822 ns | -0.322 ns | fails |
| The same two gates, CTS on the control flip-flops' gated clock only | 1.393 ns | 0.107 ns | met, but two gates draw 5.56 uW at tt in power-down |
| One dlclkp_4 and a clkbuf_4 for the control flip-flops in the RTL, CTS skipped | 1.673 ns | -0.173 ns | fails, the flow's buffer removal took the clkbuf_4 out before placement |

## 4. Fix and result

One dlclkp_4 drives CODE, EN and DONE directly, and the control flip-flops through a clkbuf_4 instantiated in the RTL. CTS is given only the pin's net, whose single sink is the gate, so it builds no tree, and a floorplan hook (flow/offset_cal/keep_clock.tcl) marks the gate and the buffer dont_touch. The routed result is 1.426 ns, setup slack 0.074 ns, hold slack 0.219 ns and no route violation. In power-down the logic draws 1.47 uA at tt (tt_025C_1v80) and 2.38 uA at ff_100C_1v95, almost all of it the gate's own clock power, which is about half of what the two-gate version drew.

## 5. Smallest clock gate

The kit's smallest clock gate, sky130_fd_sc_hd__dlclkp_1, was tried in place of dlclkp_4 with everything else as in section 4, in a scratch clone (`NUM_CORES=1 flow/run.sh DIR`, routed, OpenRCX parasitics). In power-down the logic drew 1.43 uA at tt (tt_025C_1v80) and 2.30 uA at ff_100C_1v95 against 1.47 uA and 2.38 uA with dlclkp_4, because the gate's internal clock node and its latch still toggle with CLK. CODE's clock-to-output rose to 1.883 ns (setup slack -0.383 ns at the slow corner), because the small gate drives CODE's flip-flops and the buffer directly. dlclkp_4 stays. The logic's power-down current with CLK running therefore remains above the IP's 1 uA at tt by itself, and a host that stops CLK in power-down meets it.
