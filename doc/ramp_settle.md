# PB settling after slow supply ramps

## 1. Method

`make ramp-settle` runs the bias_settle bench at the five sign-off corners with VDD ramped linearly from zero in 100 ns, 1 us and 10 us (t_ramp) and 1 us of simulation after the end of the ramp (t_after). IBIAS, an ideal 20 uA source, rises over the same ramp. The bench is the one of the bias rows, with the bias block and the trim DAC at code 28 as schematics and every NB sink as one dummy device. PB is read against VQ to 0.1% of its level, as in the bias_pb_settle row, and the figure is pb_after_ramp_ns, the last time PB leaves that band counted from the end of the ramp. A negative figure means that PB settled before VDD reached its final value.

The rows of the bench count from the start of the ramp and are set for the 20 ns ramp of CI, so the slower ramps miss them and `signoff sim` exits with status 1. Only pb_after_ramp_ns is read here.

## 2. Results

`make ramp-settle` ran on 2026-12-21 on the cells and bench of commit a044c8f, with every block a schematic. It took 97 CPU minutes and 22 minutes of wall time on 8 cores, most of it in the 10 us ramps at a 0.1 ns time step. The table gives pb_after_ramp_ns from each run's log.

| Corner | 100 ns ramp | 1 us ramp | 10 us ramp |
|---|---|---|---|
| tt | 87.2 ns | 93.1 ns | -7.0 ns |
| ss_cold | 133.4 ns | 410.1 ns | 139.0 ns |
| ss_hot | 125.4 ns | 276.5 ns | -1.9 ns |
| ff_cold | 100.3 ns | 40.7 ns | -20.1 ns |
| ff_hot | 120.1 ns | 68.3 ns | -20.7 ns |

The longest settling is 410.1 ns after the end of a 1 us ramp at ss_cold. NB settles within 7 ns of the end of every ramp. With the 20 ns ramp of the rows, PB settles 168.3 ns after the end of the ramp at ss_cold (bias_pb_settle, 188.27 ns from the start of the ramp in the `.ci/run` on commit 5ed203a). Ramps between the three run here were not simulated.

The hold of rst_n after power-up in section 5 of the datasheet is set above the longest settling, so PB has settled before rst_n rises after every ramp run here, as it has after the 20 ns ramp of the rows.
