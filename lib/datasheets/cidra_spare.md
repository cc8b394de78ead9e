# cidra_spare

Spare gates for metal-only ECO: INV, NAND2, NOR2 with tied inputs.

## Function

    Y_INV = 1'b1
    Y_NAND = 1'b0
    Y_NOR = 1'b1

## Pins

| pin | direction | capacitance (typ) fF |
|---|---|---|
| VSS | inout | - |
| VDD | inout | - |
| Y_INV | output | - |
| Y_NOR | output | - |
| Y_NAND | output | - |

## Size

8 sites, 3.84 x 3.78 um, area 14.52 um2 (Liberty)

![layout of cidra_spare](img/cidra_spare.png)

Drawn: NWell, pSD, Activ, GatPoly, Metal1, Cont; pin names on their Metal1 shapes.

## Key numbers

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C |
|---|---|---|---|
| leakage | mean of the leakage states | 0.2979 nW | 1.45 nW |

## All six kit corners

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C | fast 1.32 V -40 C | typ 1.50 V 25 C | slow 1.35 V 125 C | fast 1.65 V -40 C |
|---|---|---|---|---|---|---|---|
| leakage | mean of the leakage states | 0.2979 nW | 1.45 nW | 0.5636 nW | 0.7804 nW | 2.281 nW | 2.132 nW |

## Replaces

| | cells | area um2 |
|---|---|---|
| kit | 1 x sg13g2_inv_1 + 1 x sg13g2_nand2_1 + 1 x sg13g2_nor2_1 | 19.96 |
| CIDRA | cidra_spare | 14.52 |

CIDRA / kit = 0.73 (kit areas from its typ Liberty).
