# Well diode of M1 upsets the operating point and the noise integral

## Failure

Three figures of the receiver moved with changes that should not move them, all with the LA extracted and the other blocks as schematics.

| Bench | Case | With the diode as drawn | With a 0 V source in series with it |
|---|---|---|---|
| offset_chain | tt, no mismatch, untrimmed offset | -2.092 uA | -0.091 uA |
| offset_chain | tt, mismatch of tia_rest alone, sigma of 40 samples | 1.236 uA | 0.015 uA |
| ac | ss_cold, R_D of 6.03 kOhm, transimpedance and peaking | 80.7 dBOhm, 3.65 dB | 108.9 dBOhm, 0.0002 dB |
| noise | ff_hot, R_D of 4.42 kOhm (w 1.41, l 18.2) | irn_ua is NaN | NaN, and 0.180 uA with the diode removed |

The source carries 1.8 pA, so it changes nothing in the circuit. Replacing the kit's diode by a copy of its model with rs = 0 gave -0.0905 uA as well, and a DC sweep of the photocurrent with the null loop removed put the zero crossing at 4.907 uA and 6.909 uA in the two netlists. In the netlist as drawn, KCL at IN fails by 1.89 uA when the device currents are added up, while the run reports convergence.

## Cause

XDW is the kit's sky130_fd_pr__model__parasitic__diode_pw2dn, whose model has rs = 900e-12. At the instance's area this is a series resistance of about 1e-11 Ohm, so ngspice adds an internal node joined to IN by a conductance near 1e11 S. The rounding error of the LU solve at that node reaches microamperes, which appears as a false input current of about 2 uA in the operating point and varies from sample to sample. The noise integral of the same device can come out as NaN, depending on small changes elsewhere (R_D of l = 18.0 and 18.4 gave 0.181 uA at ff_hot where l = 18.2 gave NaN, and an R_D of w = 2.85 gave NaN at ff_cold for three lengths).

## Status

Fixed in the cell: the junction is a copy of the kit's model with rs = 0 (doc/notes/tia-well-diode-series-resistance.md), which clears the operating point and the transient alike. The figures below were taken before that fix.

The error goes away with the diode's rs set to 0 or with a 0 V source in series. The breakdown figures in la-offset-on-the-extraction.md were taken with a 0 V source in series with each diode, which benches/offset_groups.py inserted then, and are free of the error. The script now leaves that to the altermod lines of the offset_chain deck it reads, and four samples at tt gave the same sigmas both ways (1.275 uA for all groups, 2.164 uA for the LA's first pair). Before the fix the sign-off benches simulated the diode as drawn, and a higher TIA gain turned more of the false current into LA compression in the ac bench, which is what held R_D at 4.42 kOhm.

With the final TIA the same operating-point bench run as the sign-off runs it, with the diode as drawn (`signoff sim signoff/receiver.toml offset_chain --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 8 -j 1`), gave the untrimmed sigmas below beside those of the same 8 seeds with the diode isolated.

| Corner | Diode as drawn | Diode isolated |
|---|---|---|
| tt | 2.76 uA | 1.96 uA |
| ss_cold | 2.55 uA | 1.75 uA |
| ss_hot | 1.49 uA | 1.74 uA |
| ff_cold | 1.92 uA | 2.24 uA |
| ff_hot | 3.18 uA | 2.20 uA |

At 3 sigma the figures with the diode as drawn pass 7 uA at tt, ss_cold and ff_hot, so the row offset_untrimmed_3sigma can fail on the false current alone if the transient offset bench carries it as the operating point does.

The same diode also stalls the transients. The offset deck of ff_hot, sample 3, cut to its first 40 ns, did not finish in 300 s with the diode as drawn and took 4.7 s with the 0 V source in series (ngspice run by hand on the deck and netlist that signoff wrote). The whole offset bench took more than 20 CPU minutes a sample at ff_hot (`signoff sim signoff/receiver.toml offset --corner ff_hot --samples 3 -j 3`, stopped unfinished), against its ceiling of 75 s. With the diode's model copied with rs = 0 the whole offset deck took 41 to 45 s a sample. With only the 0 V source in series it took 2 to 4 minutes, and the output crossed zero three times on the rising ramp (sample 2) or ended at a code that the operating point does not give (sample 3), so the source cures the operating point but not the transient. tia_startup fails at tt with "Transient op failed, timestep too small" on the committed TIA as well as on the resized one.
