# cidra_cpg

Conditional pulse generator of the SSPD muxes: PUb pulses after CLK falls only if DYN1 was low.

## Function

    CLKd = ~CLK
    CLKi = ~CLK & ~L
    PUb = ~(CLKi & (TMR | DYN1))

## Pins

| pin | direction | capacitance (typ) fF |
|---|---|---|
| VSS | inout | - |
| VDD | inout | - |
| DYN1 | input | 6.957 |
| CLK | input | 9.055 |
| CLKd | output | - |
| PUb | output | - |
| CLKi | output | - |

## Size

22 sites, 10.56 x 3.78 um, area 39.92 um2 (Liberty)

![layout of cidra_cpg](img/cidra_cpg.png)

Drawn: NWell, pSD, Activ, GatPoly, Metal1, Cont; pin names on their Metal1 shapes.

## Key numbers

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C |
|---|---|---|---|
| CLK->CLKd rise (combinational) | slew 0.3294 ns, load 0.0648 pF | 330.8 ps | 443.9 ps |
| CLK->CLKd fall (combinational) | slew 0.3294 ns, load 0.0648 pF | 348.2 ps | 486.2 ps |
| CLK->CLKi rise (falling_edge) | slew 0.3294 ns, load 0.0648 pF | 609.1 ps | 890.1 ps |
| CLK->CLKi fall (rising_edge) | slew 0.3294 ns, load 0.0648 pF | 556.6 ps | 850 ps |
| CLK->PUb fall (falling_edge) | slew 0.3294 ns, load 0.0648 pF | 657.7 ps | 984.8 ps |
| CLK->PUb rise (rising_edge) | slew 0.3294 ns, load 0.0648 pF | 669.6 ps | 1009 ps |
| CLK pin energy (rise) | CLK slew 0.3294 ns | 9.555 fJ | 7.626 fJ |
| CLK pin energy (fall) | CLK slew 0.3294 ns | 29.96 fJ | 23.62 fJ |
| leakage | mean of the leakage states | 0.2489 nW | 1.325 nW |

## All six kit corners

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C | fast 1.32 V -40 C | typ 1.50 V 25 C | slow 1.35 V 125 C | fast 1.65 V -40 C |
|---|---|---|---|---|---|---|---|
| CLK->CLKd rise (combinational) | slew 0.3294 ns, load 0.0648 pF | 330.8 ps | 443.9 ps | 251.8 ps | 257.6 ps | 331.6 ps | 195 ps |
| CLK->CLKd fall (combinational) | slew 0.3294 ns, load 0.0648 pF | 348.2 ps | 486.2 ps | 273.7 ps | 270.2 ps | 360.8 ps | 214 ps |
| CLK->CLKi rise (falling_edge) | slew 0.3294 ns, load 0.0648 pF | 609.1 ps | 890.1 ps | 417.1 ps | 440.1 ps | 615.2 ps | 316.3 ps |
| CLK->CLKi fall (rising_edge) | slew 0.3294 ns, load 0.0648 pF | 556.6 ps | 850 ps | 406.7 ps | 420.1 ps | 605.8 ps | 321.7 ps |
| CLK->PUb fall (falling_edge) | slew 0.3294 ns, load 0.0648 pF | 657.7 ps | 984.8 ps | 480.1 ps | 432.2 ps | 592.9 ps | 362 ps |
| CLK->PUb rise (rising_edge) | slew 0.3294 ns, load 0.0648 pF | 669.6 ps | 1009 ps | 448.6 ps | 468.3 ps | 683.3 ps | 325.9 ps |
| leakage | mean of the leakage states | 0.2489 nW | 1.325 nW | 0.4727 nW | 0.6885 nW | 2.021 nW | 2.024 nW |

## Replaces

none: the CPG is part of the SSPD muxes, with no kit equivalent
