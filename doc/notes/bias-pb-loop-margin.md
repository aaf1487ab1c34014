# PB loop margin

## 1. Symptom

A Tian probe at the follower gate inside the whole receiver was reported at 24.7 deg and 2.5 dB of gain margin at ss_cold and 25.6 deg at ss_hot, with crossovers of 8.7 to 10.9 MHz. A loop-gain run with a lumped break at the same point (bias-pb-loop-oscillation.md) gave 52 to 63 deg, and a 1 uA step into PB settled without overshoot.

## 2. Finding

The low figures were not reproduced. The bench pb_loop opens the loop between X and the follower gate, which the cell brings out as the pins X and FG of bias_core, and loads NB and PB with the receiver's own blocks, the trim DAC at code 28 among them, and the wire estimates of receiver.spice. The figures below are from the schematic. The voltage-injection ratio alone gives a margin within 2 deg of the Tian figure at every corner, as expected where the follower gate is a light load on X.

| Corner | Crossover | Phase margin | Gain margin |
|---|---|---|---|
| tt | 4.14 MHz | 59.0 deg | 7.5 dB |
| ss_cold | 3.89 MHz | 63.4 deg | 8.8 dB |
| ss_hot | 3.05 MHz | 64.1 deg | 8.8 dB |
| ff_cold | 5.95 MHz | 52.6 deg | 6.2 dB |
| ff_hot | 4.45 MHz | 54.8 deg | 6.4 dB |

The lowest margin over the crossed corners is 55.3 deg at ss_lowrc_cold.

The units are 15 um long and their own transit frequency is about 3 MHz, close to the crossover. The kit's model is quasi-static, so it lumps each gate, and its drain transcapacitance gives the units a right-half-plane zero near 8 MHz, which costs phase and raises the gain towards 20 MHz. To check this, each 15 um unit of the replica and of the DAC was split, in a copy of the netlists outside the project, into five and then ten devices in series with no junctions between them. That gives the channel its distributed resistance. The margin rose and the gain margin nearly doubled.

| Corner | Lumped units | Five segments | Ten segments |
|---|---|---|---|
| tt | 59.0 deg, 7.5 dB | 63.8 deg, 15.6 dB | 63.9 deg, 16.3 dB |
| ss_cold | 63.4 deg, 8.8 dB | 66.7 deg, 16.6 dB | 67.1 deg, 17.5 dB |
| ss_hot | 64.1 deg, 8.8 dB | 67.7 deg, 17.1 dB | not run |
| ff_cold | 52.6 deg, 6.2 dB | 59.1 deg, 14.0 dB | not run |
| ff_hot | 54.8 deg, 6.4 dB | 61.0 deg, 14.5 dB | not run |

The lumped figures are therefore the lower bound, and pb_loop runs the cells as they are netlisted. The step figures of pb_step agree with them. A 1 uA step drawn from PB overshoots its final value by 1.3 to 5.6% of the dip, and a 20 nA step drawn from X moves PB by 0.6 to 0.9 mV with at most 5.7% overshoot at ff_cold. A loop near 25 deg would overshoot by about half. The PB step alone says little about the margin, because the follower takes most of it, and that is why the X step was added.

## 3. Result

The loop meets 45 deg at every locked and crossed corner with no change. The gain margin is 6.2 dB at ff_cold with lumped units. The growth of the DAC units (section 5 of bias-pb-settling.md) lowers the follower's pole on PB and was not run through pb_loop.

## 4. Loop referred to VQ

With X's compensation a single 1.0 pF MIM to VQ and the follower's body on its source (bias-supply-rejection.md), the follower's gain rose from about 0.83 to nearly 1, which with the earlier 0.84 pF took the margin to 42.1 deg at ff_cold (bias-supply-rejection.md, first attempts). The 20% larger capacitor on X restores it. pb_loop gives the figures below (schematic).

| Corner | Crossover | Phase margin | Gain margin |
|---|---|---|---|
| tt | 3.85 MHz | 56.2 deg | 6.4 dB |
| ss_cold | 3.40 MHz | 62.3 deg | 7.8 dB |
| ss_hot | 2.80 MHz | 61.3 deg | 7.5 dB |
| ff_cold | 5.49 MHz | 50.4 deg | 5.4 dB |
| ff_hot | 4.22 MHz | 51.8 deg | 5.7 dB |
