# Untrimmed offset bench held a dead state

## 1. Failure

In the first sign-off run after the TIA's booster feed was shared between the halves, row offset_untrimmed_3sigma read 197.3 uA at ff_cold (offset_chain, 40 samples a corner, schematic blocks, LA extracted). At tt, ss_cold and ff_cold 20 of the 40 samples gave 70 to 110 uA, and one at ff_hot.

## 2. Cause

offset_chain nulls the buffer output by adding 0.1 A/V of it to the photocurrent at IN, and reads the added current at the operating point. A sample at tt printed by hand (`set ngbehavior=hsa`, the run's own deck) had IN at 0.67 V with 72 uA added, the signal half's booster pulling its LB to 0.18 V, the shared booster feed RT down at 0.52 V against 1.46 V in a good sample, and both halves' M1 off with TIAP and TIAN at VDD. With both TIA outputs at the rail the chain has no gain, so the output difference is a few tenths of a millivolt and the ideal source keeps driving 72 uA. The state needs tens of microamps driven into IN, which no photodiode of the specification supplies, so it belongs to the bench's ideal loop. Node sets on the TIA's nodes cleared 11 of the 20 samples at tt and none at ff_cold.

## 3. Fix

The null current is limited to 20 uA by a tanh, with the same 0.1 A/V at small signal. The untrimmed offsets of the specification's range are well inside it, and the dead state cannot be held. The same 40 samples at tt and ff_cold then gave no sample outside 15 uA and a 3 sigma of 5.36 uA at ff_cold (`signoff sim signoff/receiver.toml offset_chain --corner tt,ff_cold --samples 40`).
