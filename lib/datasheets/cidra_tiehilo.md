# cidra_tiehilo

Tie-high (HI) and tie-low (LO) outputs, no gate on a rail.

## Function

    HI = 1'b1
    LO = 1'b0

## Pins

| pin | direction | capacitance (typ) fF |
|---|---|---|
| VSS | inout | - |
| VDD | inout | - |
| HI | output | - |
| LO | output | - |

## Size

4 sites, 1.92 x 3.78 um, area 7.26 um2 (Liberty)

![layout of cidra_tiehilo](img/cidra_tiehilo.png)

Drawn: NWell, pSD, Activ, GatPoly, Metal1, Cont; pin names on their Metal1 shapes.

## Key numbers

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C |
|---|---|---|---|
| leakage | mean of the leakage states | 0.05387 nW | 0.01259 nW |

## All six kit corners

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C | fast 1.32 V -40 C | typ 1.50 V 25 C | slow 1.35 V 125 C | fast 1.65 V -40 C |
|---|---|---|---|---|---|---|---|
| leakage | mean of the leakage states | 0.05387 nW | 0.01259 nW | 0.2261 nW | 0.2448 nW | 0.05356 nW | 1.055 nW |

## Replaces

| | cells | area um2 |
|---|---|---|
| kit | 1 x sg13g2_tiehi + 1 x sg13g2_tielo | 14.52 |
| CIDRA | cidra_tiehilo | 7.26 |

CIDRA / kit = 0.50 (kit areas from its typ Liberty).
