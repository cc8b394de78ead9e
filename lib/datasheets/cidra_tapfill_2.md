# cidra_tapfill_2

Tap-filler, 2 site(s): rail strips that tie NWell and substrate.

## Function

no logic

## Pins

| pin | direction | capacitance (typ) fF |
|---|---|---|
| VSS | inout | - |
| VDD | inout | - |

## Size

2 sites, 0.96 x 3.78 um, area 3.63 um2 (Liberty)

![layout of cidra_tapfill_2](img/cidra_tapfill_2.png)

Drawn: NWell, pSD, Activ, Metal1, Cont; pin names on their Metal1 shapes.

## Key numbers

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C |
|---|---|---|---|
| leakage | mean of the leakage states | 0 nW | 0 nW |

## All six kit corners

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C | fast 1.32 V -40 C | typ 1.50 V 25 C | slow 1.35 V 125 C | fast 1.65 V -40 C |
|---|---|---|---|---|---|---|---|
| leakage | mean of the leakage states | 0 nW | 0 nW | 0 nW | 0 nW | 0 nW | 0 nW |

## Replaces

none: the kit's cells are self-tapped, so there is no kit tap cell to replace
