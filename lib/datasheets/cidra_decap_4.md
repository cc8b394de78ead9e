# cidra_decap_4

MOS decoupling capacitor, 4 sites.

## Function

no logic

## Pins

| pin | direction | capacitance (typ) fF |
|---|---|---|
| VSS | inout | - |
| VDD | inout | - |

## Size

4 sites, 1.92 x 3.78 um, area 7.26 um2 (Liberty)

![layout of cidra_decap_4](img/cidra_decap_4.png)

Drawn: NWell, pSD, Activ, GatPoly, Metal1, Cont; pin names on their Metal1 shapes.

## Key numbers

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C |
|---|---|---|---|
| leakage | mean of the leakage states | 0.5584 nW | 0.1378 nW |

## All six kit corners

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C | fast 1.32 V -40 C | typ 1.50 V 25 C | slow 1.35 V 125 C | fast 1.65 V -40 C |
|---|---|---|---|---|---|---|---|
| leakage | mean of the leakage states | 0.5584 nW | 0.1378 nW | 2.109 nW | 2.407 nW | 0.6068 nW | 8.765 nW |

## Replaces

| | cells | area um2 |
|---|---|---|
| kit | 1 x sg13g2_decap_4 | 7.26 |
| CIDRA | cidra_decap_4 | 7.26 |

CIDRA / kit = 1.00 (kit areas from its typ Liberty).
