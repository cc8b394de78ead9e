# cidra_decap_16

MOS decoupling capacitor, 16 sites.

## Function

no logic

## Pins

| pin | direction | capacitance (typ) fF |
|---|---|---|
| VSS | inout | - |
| VDD | inout | - |

## Size

16 sites, 7.68 x 3.78 um, area 29.03 um2 (Liberty)

![layout of cidra_decap_16](img/cidra_decap_16.png)

Drawn: NWell, pSD, Activ, GatPoly, Metal1, Cont; pin names on their Metal1 shapes.

## Key numbers

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C |
|---|---|---|---|
| leakage | mean of the leakage states | 3.037 nW | 0.7562 nW |

## All six kit corners

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C | fast 1.32 V -40 C | typ 1.50 V 25 C | slow 1.35 V 125 C | fast 1.65 V -40 C |
|---|---|---|---|---|---|---|---|
| leakage | mean of the leakage states | 3.037 nW | 0.7562 nW | 11.38 nW | 13.04 nW | 3.317 nW | 47.11 nW |

## Replaces

| | cells | area um2 |
|---|---|---|
| kit | 2 x sg13g2_decap_8 | 25.40 |
| CIDRA | cidra_decap_16 | 29.03 |

CIDRA / kit = 1.14 (kit areas from its typ Liberty).
