# Noise integral NaN at ss_hot

## Failure

With the bias block's power-down buffer in place, the noise bench printed irn_ua = NaN at ss_hot, while tt and ff_cold gave 0.169 and 0.160 uA (`signoff sim signoff/receiver.toml noise --corner ss_hot,tt,ff_cold`, LA extracted, other blocks schematic). The integrated noise of the bias block's PD buffer devices (xmn_pdb, xmp_pdb) was NaN in the per-device listing, and the run over 1 MHz to 20 GHz on a log grid gave a finite figure.

## Cause

ngspice integrates each noise generator on its own over the grid, with a power-law fit between neighbouring points that takes the logarithm of the density. A static device whose density is exactly zero at a point gives NaN, and the total is their sum. The per-device summary (pts_per_summary), which tools/noise_check.py reads, uses the same integration.

## Fix

The bench integrates the output density (onoise_spectrum) by trapezoids in its own control lines, and refers it to the input by the low-frequency transimpedance as before. At tt this gives 0.16943 uA against ngspice's 0.16942 uA, and 0.18764 uA at ss_hot. The per-device listing for the silent-resistor check runs as a third .noise on a grid of five points, where a transistor's NaN does no harm, because the check reads only the resistors.
