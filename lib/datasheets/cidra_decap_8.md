# cidra_decap_8

MOS decoupling capacitor, 8 sites.

## Function

no logic

## Pins

| pin | direction | capacitance (typ) fF |
|---|---|---|
| VSS | inout | - |
| VDD | inout | - |

## Size

8 sites, 3.84 x 3.78 um, area 14.52 um2 (Liberty)

![layout of cidra_decap_8](img/cidra_decap_8.png)

Drawn: NWell, pSD, Activ, GatPoly, Metal1, Cont; pin names on their Metal1 shapes.

## Key numbers

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C |
|---|---|---|---|
| leakage | mean of the leakage states | 1.385 nW | 0.3441 nW |

## All six kit corners

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C | fast 1.32 V -40 C | typ 1.50 V 25 C | slow 1.35 V 125 C | fast 1.65 V -40 C |
|---|---|---|---|---|---|---|---|
| leakage | mean of the leakage states | 1.385 nW | 0.3441 nW | 5.204 nW | 5.953 nW | 1.511 nW | 21.56 nW |

## Replaces

| | cells | area um2 |
|---|---|---|
| kit | 1 x sg13g2_decap_8 | 12.70 |
| CIDRA | cidra_decap_8 | 14.52 |

CIDRA / kit = 1.14 (kit areas from its typ Liberty).
