# cidra_cpg

Conditional pulse generator of the SSPD muxes: PUb pulses only if DYN1 was low.

## Function

    CLKd = CLK
    CLKi = CLK & ~L
    PUb = ~(CLK & ~L)

## Pins

| pin | direction | capacitance (typ) fF |
|---|---|---|
| VSS | inout | - |
| VDD | inout | - |
| CLK | input | 4.51 |
| DYN1 | input | 5.327 |
| CLKd | output | - |
| CLKi | output | - |
| PUb | output | - |

## Size

16 sites, 7.68 x 3.78 um, area 29.03 um2 (Liberty)

![layout of cidra_cpg](img/cidra_cpg.png)

Drawn: NWell, pSD, Activ, GatPoly, Metal1, Cont; pin names on their Metal1 shapes.

## Key numbers

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C |
|---|---|---|---|
| CLK->CLKd rise (combinational) | slew 0.3294 ns, load 0.0648 pF | 645 ps | 960.7 ps |
| CLK->CLKd fall (combinational) | slew 0.3294 ns, load 0.0648 pF | 618.5 ps | 960.1 ps |
| CLK->CLKi rise (rising_edge) | slew 0.3294 ns, load 0.0648 pF | 995.5 ps | 1495 ps |
| CLK->CLKi fall (falling_edge) | slew 0.3294 ns, load 0.0648 pF | 520.3 ps | 794.5 ps |
| CLK->PUb fall (rising_edge) | slew 0.3294 ns, load 0.0648 pF | 700.6 ps | 1082 ps |
| CLK->PUb rise (falling_edge) | slew 0.3294 ns, load 0.0648 pF | 399.3 ps | 562.1 ps |
| CLK pin energy (rise) | CLK slew 0.3294 ns | 13.93 fJ | 11.2 fJ |
| CLK pin energy (fall) | CLK slew 0.3294 ns | 21.43 fJ | 17.03 fJ |
| leakage | mean of the leakage states | 0.1222 nW | 0.6563 nW |

## Replaces

none: the CPG is part of the SSPD muxes, with no kit equivalent
