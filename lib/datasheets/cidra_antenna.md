# cidra_antenna

Antenna diode (dantenna, N+ to substrate) on input A.

## Function

no logic

## Pins

| pin | direction | capacitance (typ) fF |
|---|---|---|
| VSS | inout | - |
| VDD | inout | - |
| A | input | 1.956 |

## Size

3 sites, 1.44 x 3.78 um, area 5.44 um2 (Liberty)

![layout of cidra_antenna](img/cidra_antenna.png)

Drawn: NWell, pSD, Activ, Metal1, Cont; pin names on their Metal1 shapes.

## Key numbers

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C |
|---|---|---|---|
| leakage | mean of the leakage states | 0.05099 nW | 0.3657 nW |

## All six kit corners

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C | fast 1.32 V -40 C | typ 1.50 V 25 C | slow 1.35 V 125 C | fast 1.65 V -40 C |
|---|---|---|---|---|---|---|---|
| leakage | mean of the leakage states | 0.05099 nW | 0.3657 nW | 0.005848 nW | 0.08092 nW | 0.5369 nW | 0.01023 nW |

## Replaces

| | cells | area um2 |
|---|---|---|
| kit | 1 x sg13g2_antennanp | 5.44 |
| CIDRA | cidra_antenna | 5.44 |

CIDRA / kit = 1.00 (kit areas from its typ Liberty).
