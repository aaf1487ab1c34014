# Model bench over its CPU budget

## 1. Failure

The first whole model bench took 366 s of CPU at one corner against its 180 s budget, and its fit left 0.2 to 0.7 dB of error in the chain's transimpedance at tt.

## 2. Cause

Three things cost the time. The PRBS15 record of 32767 bits as a PWL source slowed the model's transient about six times. The LA's DC sweep, run beside the whole transistor receiver, fell back to gmin stepping at every point, about 250 s for 151 points. The error came from fitting each Cherry-Hooper stage with two or three real poles, which misses the complex pair that the local loop gives.

## 3. Fix and result

The record feeds an XSPICE filesource from the same points (tools/prbs.py), with the 7 uA average in a separate DC source. The LA's DC sweep runs in a small deck of its own (model/limit.sp, about 6 s). Each stage is fitted with a pole pair given by its natural frequency and Q. The bench then takes 57 to 97 s of CPU a corner (`signoff sim` of model, one corner a run), and the model agrees with the transistors within 0.204 dB at every corner (model, sign-off run on commit 6f3954b, LA extracted).
