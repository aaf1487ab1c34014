# Bias start-up with IBIAS late or absent

## 1. Symptom

With VDD ramped in 20 ns and IBIAS arriving 500 ns later, the bias cell drew 1.31 mA at tt and 2.09 mA at ff_cold for the whole wait (bias_startup, schematic, cell as of the first cut). The same current flows for as long as IBIAS stays absent.

## 2. Cause

The power-up kick xmn_kick is held on by P, which follows VDD up through xcp. Only xmn_pd, whose gate is NB, discharged P. Without IBIAS, NB stays at VSS, so P stays high and the kick stays on. The replica sink xmn_pbs is off as well, so the units pull X to VDD and the follower xmn_f sources into the kick.

## 3. Fix

A res_high_po of 0.35 um by 500 um (xrp) now discharges P as well, with a time constant near 130 ns at tt together with the 12 um by 12 um xcp. The kick ends by itself whether or not IBIAS has come, and with IBIAS present xmn_pd still ends it first, as before. In steady state P sits at VSS and xrp carries no current.

## 4. Results

The bench bias_startup powers one copy of the cell with IBIAS from a 1:1 PMOS mirror whose reference rises from 520 ns to 540 ns, and a second copy whose reference stays at zero. Both carry the NB and PB loads of bias_settle. The figures below are from the schematic. The wait and absent currents are averages from the end of the ramp, the end current is the average from 900 ns to 1 us, and the late settling times are counted from the start of the IBIAS edge.

| Corner | Wait current | Absent current | Absent, end | Absent, peak | NB late | PB late |
|---|---|---|---|---|---|---|
| tt | 78.6 uA | 40.2 uA | 0.086 uA | 0.64 mA | 54.3 ns | 175.9 ns |
| ss_cold | 52.0 uA | 26.6 uA | 0.090 uA | 0.39 mA | 56.1 ns | 205.2 ns |
| ss_hot | 55.0 uA | 28.2 uA | 0.147 uA | 0.34 mA | 56.1 ns | 190.7 ns |
| ff_cold | 106.3 uA | 54.3 uA | 0.049 uA | 1.21 mA | 52.5 ns | 180.7 ns |
| ff_hot | 90.6 uA | 46.3 uA | 0.094 uA | 0.85 mA | 52.8 ns | 196.8 ns |

The cell no longer latches, and once the kick has ended it draws about 0.1 uA. The peak comes from the kick and the follower conducting together for the first 100 to 200 ns after the ramp, and it is not held. The highest average over the wait is 222 uA at ff_highrc_cold, where high poly resistance and MIM capacitance lengthen the kick.

## 5. PB settling after a late IBIAS

bias_late_pb_settle misses its 195 ns at ss_cold (205.2 ns) and ff_hot (196.8 ns), and at the crossed corners sf_cold (227.6 ns), sf_hot (200.1 ns), ss_lowrc_cold (207.1 ns) and ss_lowrc_hot (225.7 ns). When IBIAS comes late, the kick has long ended, X has been pulled towards VDD by the units, and PB must come down with the 60 uA sink while xmn_pbs alone brings X back. The tail is then the loop's own, with a time constant near 22 ns. The attempts were run with bias_settle and bias_startup (schematic) at tt, ss_hot and ff_cold, and the worst corner is given.

| Attempt | Worst power-up PB settling | Worst late PB settling |
|---|---|---|
| Kick in series with an NB-gated device, P held until NB discharges it | 233.3 ns (ss_hot) | 239.9 ns (ss_hot) |
| The same with a 600 uA kick | 224.6 ns (ss_hot) | 233.7 ns (ss_hot) |
| The same with the X capacitors split 17.5 and 10.5 um | 221.7 ns (ss_hot) | 230.1 ns (ss_hot) |
| The same with a 10 um follower | 251.5 ns (ss_hot) | 258.9 ns (ss_hot) |
| Flipped voltage follower on PB with no kick | 274.1 ns (ss_hot) | not run |
| Self-timed kick (kept) | 192.6 ns (ss_hot) | 205.2 ns (ss_cold) |

An NB-gated kick starts only once NB is up, about 35 ns after the supply, and it pulls PB down while the follower is off, so the follower's gate-source capacitance and xmn_pbs drag X 0.3 to 0.4 V below its final level. The loop then needs the same tail as before. A start-up that lands X within a few tens of mV of its final level is the remaining remedy. A shorter auxiliary replica with a faster loop for the start-up alone is one way, at the cost of its V_GS error against the long units.

## 6. The real DAC as PB's load

bias_settle and bias_startup loaded PB with one lumped PMOS of the DAC units' gate area. Both now load it with the trim DAC itself at code 28 (doc/notes/bias-settle-dac-load.md). With the real DAC, late PB settling is 209.7 ns at ss_cold, 203.8 ns at ss_hot, 194.3 ns at ff_hot, 180.6 ns at ff_cold and 178.9 ns at tt (bias_startup, schematic, one run a corner), so the row still misses at the slow corners.

## 7. Attempts at ss_cold

With the power-down switches in the cell, late PB settling is 179.5 ns at tt, 209.5 ns at ss_cold, 200.8 ns at ss_hot, 180.9 ns at ff_cold and 194.6 ns at ff_hot (bias_startup, schematic). At ss_cold X waits at 1.41 V against its final 0.96 V and PB at 0.75 V against 0.205 V. When IBIAS comes, X is slewed down by the 5 uA of xmn_pbs alone while the replicas are off, so it passes its final level before PB does. PB then undershoots by 22 mV and returns with a time constant near 22 ns, and the 0.1% band at ss_cold is only 0.2 mV wide.

The attempts below were run in a copy of the cell outside the project with `signoff sim signoff/receiver.toml BENCH --corner CORNER` (schematic), ss_cold first. The IBIAS detector is an NMOS mirror of IBIAS against a weak PMOS load (node Q, high while IBIAS is absent). KT, a NOR of PD and Q, then carries the kick capacitor xcp in place of PDN, so the kick fires when IBIAS arrives, and KB (KT inverted) drives 0.19 pF of X's VSS capacitance, so X steps down by about 0.37 V at the same moment.

| Attempt | Late PB, ss_cold | Other corners | Power-up PB (bias_settle) |
|---|---|---|---|
| 0.74 pF on X, same split | 177.1 ns | 200.2 ns tt, 205.2 ns ss_hot, 204.3 ns ff_cold, 197.5 ns ff_hot | 169.7 ns ff_cold, pb_loop 47.0 deg at ff_cold |
| Follower sink 80 uA | 192.5 ns | 212.8 ns ss_hot | bias current 0.2997 mA at ff_hot against 0.3 mA |
| Kick on KT, detector 2 um by 2 um against 0.42 um by 8 um | 215.2 ns | | |
| The same with the X step on KB | 264.9 ns | | |
| The X step on KB, kick left on PDN | 257.6 ns | | |
| Kick on KT and the X step on KB | 138.9 ns | 142.7 ns tt, 172.8 ns ss_hot, 179.9 ns ff_cold, 164.8 ns ff_hot | 201.4 ns ss_hot, 241.0 ns and 0.305 mA ff_cold |
| The same, detector 8 um by 2 um | 170.8 ns | | 201.9 ns ss_hot, 145.3 ns ff_cold |
| The same with 50 fF on Q | 192.6 ns | | 197.5 ns ss_hot |
| The same without it, KB pull-up 0.42 um by 4 um | 182.3 ns | | 202.0 ns ss_hot |
| Kick split between PDN and KT | 245.1 ns | | 197.2 ns ss_hot |
| Detector 8 um, NOR pull-up 4 um | 171.2 ns | | 201.2 ns ss_hot |
| Slow detector (50 fF on Q), KT an inverter of Q, kick split 20% on PDN and 80% on KT | 185.7 ns | | 195.4 ns ss_hot |
| The same, detector 4 um by 2 um against 0.42 um by 20 um, 25 fF on Q | 185.4 ns | | 197.4 ns ss_hot |
| The slow detector with 0.15 pF on KB and 0.18 pF on VSS | 183.9 ns | 181.2 ns tt, 223.3 ns ss_hot, 176.6 ns ff_cold, 174.9 ns ff_hot | 192.3 ns ss_hot, every power-up, power-down and loop row met |
| The slow detector with the KT share of the kick cut by 8% | 183.5 ns | | 196.6 ns ss_hot |
| The slow detector, PB held at VDD and X at VSS while IBIAS is absent | 279.7 ns | 200.1 ns tt, 299.8 ns ss_hot, 163.9 ns ff_cold, 167.1 ns ff_hot | 193.1 ns ss_hot |

The kick on KT with the X step meets the late row at every corner and cuts the bias block's current while IBIAS is late from 55 to 111 uA to 6 to 7 uA. It moves the power-up kick from the supply ramp to the moment the detector trips (about 18 ns into the ramp at ss_hot), and PB then undershoots to 20 mV at ss_hot and settles in 201 to 202 ns against the 195 ns that the power-up row holds. None of the attempts is in the cell, because each one fails a row that is met today. The late row stays unmet, with a best of 138.9 ns at ss_cold in an attempt that fails the power-up row. A detector that is slow to flag an absent IBIAS but trips fast when it arrives (50 fF on Q) keeps the kick on the supply ramp and every met row, and meets the late row at four corners. At ss_hot, KB rises only once X has been lifted by the kick, so it pushes X to 1.76 V, above VDD, and after the step at IBIAS's arrival X is still 0.2 V above its final level while PB is already near its own. X then comes down through xmn_pbs alone and PB settles in 223.3 ns. A step that acts on X only downwards, or a clamp that holds X near its final level while IBIAS is absent, is the remaining remedy.

## 8. With VQ and X's capacitor on VQ

With the DAC and the PB reference on VQ, X's 1.0 pF on VQ and the follower's body on its source (bias-supply-rejection.md), X waits 0.29 V and PB 0.45 V above their final levels at tt while IBIAS is absent. When IBIAS comes, xmn_pbs brings X down faster than the 60 uA sink brings PB down, so X passes its level first and PB undershoots to 0.28 V against 0.42 V. The late PB settling grew to 214.2 ns at tt, 212.0 ns at ss_cold, 219.3 ns at ss_hot and 216.2 ns at ff_cold (bias_startup, schematic, PB read against VQ).

The remedy kept in the cell fires the kick, and with it the X divider and VQ's fast charge, when NB comes up after a late IBIAS. A series stack of three PMOS lifts P while NB is up (NBN low), NBD, a copy of NB delayed by about 20 ns, is still low, and ARM is up. ARM rises through a weak PMOS about 200 ns after the supply or after PD falls, so the stack stays off at power-up and on leaving power-down, where the kick on PDN already acts. xmn_pd still ends the kick once NB is up, and the stack outdrives it for its window. The attempts below were run with bias_startup and bias_settle (schematic), in the cell.

| Attempt | Late PB settling | Power-up PB settling |
|---|---|---|
| No kick on a late IBIAS | 214.2 tt, 212.0 ss_cold, 219.3 ss_hot, 216.2 ff_cold | 173.3 to 188.3, every corner |
| NB edge pulls P up, xmn_pd on a 10 ns copy of NB | 202.0 tt, 210.2 ss_cold, 176.1 ss_hot | 199.2 tt |
| The same with a 3 ns copy | 212.9 tt | 175.7 tt |
| Armed stack, 8 um devices | 193.5 tt, 201.6 ss_cold, 211.3 ss_hot, 173.3 ff_cold, 198.1 ff_hot | met |
| Armed stack, 2 um | 217.0 ss_hot, 186.8 ff_hot | |
| Armed stack, 4 um | 157.2 tt, 211.5 ss_cold, 207.7 ss_hot, 169.4 ff_cold, 195.1 ff_hot | |
| Armed stack, 5 um (kept) | 188.2 tt, 197.2 ss_cold, 208.9 ss_hot, 171.3 ff_cold, 196.1 ff_hot | 155.7 to 188.3, every corner |
| Armed stack, 6 um | 210.0 ss_hot, 196.8 ff_hot | |
| X taken to VQ less 40 uA through 16 kOhm, in place of the divider | 204.5 tt | 206.1 tt |

Against the cell before VQ (179.5, 209.5, 200.8, 180.9 and 194.6 ns at tt, ss_cold, ss_hot, ff_cold and ff_hot), the worst corner moves from ss_cold (209.5 ns) to ss_hot (208.9 ns), ss_cold and ff_cold improve, and ff_hot passes 195 ns by 1.1 ns. The row stays unmet at ss_cold, ss_hot and ff_hot. What remains is the divider's error: X's final level is about 0.67 V below VQ at every corner, and a divider of VQ misses it by up to 0.1 V (0.55 of VQ at ss_cold, 0.59 at ss_hot, 0.67 at ff_hot against 0.62). A reference that follows VQ less a fixed offset would remove it. A PMOS diode for that offset was measured at 1.00 to 1.22 V at 1.1 uA (W 1 um, L 1 um, over the corners), far above the 0.67 V needed, so it would need a divider of its own. The other rows of bias_startup stay met: wait current 149.9 to 196.3 uA, absent current 77.1 to 100.1 uA, absent current at the end 0.030 to 0.391 uA, NB after a late IBIAS 52.9 to 56.6 ns, IBIAS headroom 876 mV or more.
