# Bias power-down and wake-up

## 1. Design

PD enters bias_core through an inverter (PDN) and a second inverter (PDH). While PD is high, xmn_sib shorts the IBIAS gate line to VSS, so the host's 20 uA leaves through it and the IBIAS diode, xmn_pm and xmn_pbs are off. xmp_spg holds PG at VDD, xmn_snb holds NB at VSS, and xmp_spb and xmp_sx hold PB and X at VQ, which then sits at VDD because nothing draws from it. The DAC units and the PB replicas are off and nothing conducts. The kick capacitor xcp has its top plate on PDN, which follows VDD on the supply ramp and steps up when PD falls, so the kick fires in both cases. While PD is high PDN is at VSS and xrp holds P at VSS, so the kick stays off and does not fight the PB pull-up. PDN falling at PD entry drives P below VSS through xcp, so xmn_spp, driven from the PD pin ahead of the inverter, clamps P to VSS first. The DAC holds its own nodes (dac-power-down-levels.md), and ARM, which arms the kick on a late IBIAS, is held at VSS.

## 2. Results

The bench bias_pd loads NB and PB as bias_settle does (the trim DAC at code 28 on PB), keeps 20 uA flowing into IBIAS from a supply of its own, starts from the operating point with PD high and lowers PD at 100 ns with a 100 ps edge. The figures below are from `signoff sim signoff/receiver.toml bias_pd --corner CORNER` (schematic).

| Corner | Current in power-down | NB settling | PB settling |
|---|---|---|---|
| tt | 0.0005 uA | 39.5 ns | 181.5 ns |
| ss_cold | 0.00005 uA | 40.9 ns | 183.1 ns |
| ss_hot | 0.001 uA | 41.2 ns | 213.5 ns |
| ff_cold | 0.0002 uA | 37.8 ns | 176.8 ns |
| ff_hot | 0.096 uA | 38.3 ns | 164.5 ns |

Settling is to 0.1% of the final level and counted from PD falling. The logic waits about 300 ns after PD falls before its first trial, so PB has at least 86 ns in hand at ss_hot, the worst corner.

The move of xcp from VDD to PDN left the power-up figures of bias_settle within 0.6 ns of their earlier values (133.6 ns at tt, 140.2 ns at ss_cold, 192.5 ns at ss_hot, 164.9 ns at ff_cold, 161.7 ns at ff_hot for PB), and the PB loop's margins unchanged (59.0, 63.4, 64.1, 52.6 and 54.8 deg, pb_loop).

## 3. With VQ and the power-down levels

After the DAC and the PB reference moved to VQ and every node was given a level, bias_pd gives the figures below (schematic). PB is read against VQ (bias-pb-settling.md, section 6).

| Corner | Current in power-down | NB settling | PB settling |
|---|---|---|---|
| tt | 0.0014 uA | 39.7 ns | 168.4 ns |
| ss_cold | 0.0003 uA | 41.1 ns | 251.2 ns |
| ss_hot | 0.0031 uA | 41.5 ns | 192.0 ns |
| ff_cold | 0.0007 uA | 38.0 ns | 145.7 ns |
| ff_hot | 0.238 uA | 38.8 ns | 169.2 ns |

The row holds 300 ns. At ss_cold NB is up only about 35 ns after PD falls, the kick lasts until then, and the X divider leaves X about 0.1 V above its level, so PB comes back with the loop's tail.
