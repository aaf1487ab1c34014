# Logic flow report cases

These reports are generated files, copied from runs of `flow/run.sh` and kept as the known answer of tests/test_flow_figures.py.

| File | Generator |
|---|---|
| slow.*.rpt, fast.*.rpt | flow/timing.tcl, in the run's timing/ folder |
| route_drc.rpt | the flow's detailed routing, reports/sky130hd/offset_cal/base/5_route_drc.rpt |
| route.log | lines 260 to 300 of logs/sky130hd/offset_cal/base/5_2_route.log from the same run |
| route_drc_first_pass.rpt | first_pass.tcl, run in the same folder |
| route_first_pass.log | lines 140 to 164 of the same 5_2_route.log, which end with the first pass's count |
| typical.power.rpt, fast_hot.power.rpt | flow/power.tcl, in the timing/ folder of a later run with the clock gate, pd high |
