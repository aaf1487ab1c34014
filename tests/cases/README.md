# Test cases

The files in this folder and its subfolders are inputs written for the project's tests. The subfolders crossed_table, logic_flow and noise_check have their own pages.

| File | Test | How it was made |
|---|---|---|
| model_blocks_garbled.txt, model_blocks_short_row.txt, model_blocks_renamed.txt | tests/test_model_fit.py | A header and twelve rows in the layout of the table that model/blocks.sp writes with wrdata, each edited where its name says: a letter in one value, one row written without its column padding and short, and the second stage's columns renamed stage3 |
| model_la_dc_nan.txt | tests/test_model_fit.py | A header and twelve rows in the layout of the LA's DC sweep that model/limit.sp writes, with one output value written as nan |
| logic_sim/*.log | tests/test_logic_sim.py | Written in the format that benches/logic/offset_cal_tb.sv and offset_cal_reset_tb.sv print (FAIL, UNKNOWN and summary lines, Icarus's $finish and FATAL lines), with the counts of each case chosen for its test, not copied from a run |
| logic_sim/offset_cal_tb.sv | tests/test_logic_sim.py | A bench that ends without printing its summary, which the runner must reject |
