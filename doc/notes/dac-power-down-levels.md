# DAC group nodes in power-down

## 1. Design

In power-down PB is held at VQ, so every unit of the DAC and of the PB reference is off. Each group node of the DAC (D0 to D3, DS1 to DS3, DS3M, DH) and the dump node are then pulled to VSS by an NMOS on pd_h, a buffered copy of the PD pin made inside the cell. DH1, between the two series units of the half-LSB source, is held at VQ by a PMOS on pd_r, the inverse of pd_h. No current flows from the supply through any of them, because the units are off and IND is held near VSS by the TIA's start-up hold.

The second inverter of pd_h has a weak pull-down and a 0.26 pF MOS capacitor, so pd_h falls over about 60 ns after PD, and the nodes stay held while the kick pulls PB from VQ to its level. The pull-downs of the groups of 4, 8 and 16 units are 1 um, 2 um and 2 um wide, and the others 0.42 um, all at L = 1 um, so that their leakage stays out of the LSB. DS3M, between the series switches of segment 3, keeps the narrow one, because 4 um there slowed the 31 to 32 step at ss_cold to 2.88 ns (dac_step).

## 2. Failures met

Each step below was found with a scratch deck of the whole receiver (code 28, 7 uA of light, PD entered from operation at 100 ns and released at 400 ns, tt, schematic) that prints the lowest and highest voltage of every bias and DAC node, the monitor copy included.

| Cell | Lowest node | Highest node |
|---|---|---|
| No level in power-down (before) | -20.9 V on D0, -27 V on DS3, -32.7 V on the monitor's D3 (power_down deck) | 2.53 V on DH1 |
| Pull-downs of 0.42 um at L = 1 um, released with PD | -0.85 V on DS1 to DS3 | 1.11 V |
| The same, pd_h released over about 60 ns | -0.49 V on DS1 to DS3 | 1.20 V |
| Pull-downs sized with the group, 4 um on the segments | -0.39 V on DH | 1.20 V |
| DH1 held at VQ through an NMOS on pd_h | -0.13 V on P | 2.50 V on DH1 |
| DH1 held at VQ through a PMOS on pd_r | see section 3 | |

The segment nodes were taken below VSS by the charge that the units' gates draw from their drains as PB falls, which a small pull-down could not return within the 2 ns of the kick. DH was taken below VSS because the channel of the series unit forms from DH1 as DH1 rises, and DH has almost no capacitance of its own. An NMOS can only pull DH1 up, so PB rising at PD entry lifted DH1 to 2.50 V, and the PMOS holds it in both directions.

## 3. Result

The figures of the final cell are in bias-supply-rejection.md, section 5.
