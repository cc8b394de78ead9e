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

## All six kit corners

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C | fast 1.32 V -40 C | typ 1.50 V 25 C | slow 1.35 V 125 C | fast 1.65 V -40 C |
|---|---|---|---|---|---|---|---|
| CLK->CLKd rise (combinational) | slew 0.3294 ns, load 0.0648 pF | 645 ps | 960.7 ps | 436.6 ps | 453.7 ps | 655.7 ps | 316.7 ps |
| CLK->CLKd fall (combinational) | slew 0.3294 ns, load 0.0648 pF | 618.5 ps | 960.1 ps | 425.1 ps | 445.2 ps | 665.6 ps | 317.1 ps |
| CLK->CLKi rise (rising_edge) | slew 0.3294 ns, load 0.0648 pF | 995.5 ps | 1495 ps | 628 ps | 632.6 ps | 955.3 ps | 407.8 ps |
| CLK->CLKi fall (falling_edge) | slew 0.3294 ns, load 0.0648 pF | 520.3 ps | 794.5 ps | 365.2 ps | 376.3 ps | 556.4 ps | 269.5 ps |
| CLK->PUb fall (rising_edge) | slew 0.3294 ns, load 0.0648 pF | 700.6 ps | 1082 ps | 483.3 ps | 468.6 ps | 704.1 ps | 344.5 ps |
| CLK->PUb rise (falling_edge) | slew 0.3294 ns, load 0.0648 pF | 399.3 ps | 562.1 ps | 287.7 ps | 293.9 ps | 398 ps | 217.1 ps |
| leakage | mean of the leakage states | 0.1222 nW | 0.6563 nW | 0.27 nW | 0.3555 nW | 1.028 nW | 1.07 nW |

## Replaces

none: the CPG is part of the SSPD muxes, with no kit equivalent
