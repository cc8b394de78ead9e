# cidra_sspd_mux8_x2

SSPD 8:1 read mux, drive x2; Z held between clock edges.

## Function

    Z = |(S & D)

Outputs evaluated on the rising edge of CLK and held until the next.

## Pins

| pin | direction | capacitance (typ) fF |
|---|---|---|
| VSS | inout | - |
| VDD | inout | - |
| D0 | input | 1.949 |
| S0 | input | 1.347 |
| S1 | input | 1.397 |
| D1 | input | 2.034 |
| D2 | input | 1.936 |
| S2 | input | 1.385 |
| S3 | input | 1.465 |
| D3 | input | 1.963 |
| D4 | input | 1.924 |
| S4 | input | 1.434 |
| S5 | input | 1.445 |
| D5 | input | 1.979 |
| D6 | input | 1.993 |
| S6 | input | 1.359 |
| S7 | input | 1.392 |
| D7 | input | 1.862 |
| CLK | input | 4.424 |
| Z | output | - |

## Size

50 sites, 24.00 x 3.78 um, area 90.72 um2 (Liberty)

![layout of cidra_sspd_mux8_x2](img/cidra_sspd_mux8_x2.png)

Drawn: NWell, pSD, Activ, GatPoly, Metal1, Cont; pin names on their Metal1 shapes.

## Key numbers

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C |
|---|---|---|---|
| CLK->Z rise (rising_edge) | slew 0.3294 ns, load 0.0648 pF | 617.7 ps | 923.3 ps |
| CLK->Z rise (rising_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 548 ps | 814.3 ps |
| CLK->Z fall (rising_edge) | slew 0.3294 ns, load 0.0648 pF | 665.6 ps | 1008 ps |
| CLK->Z fall (rising_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 600.9 ps | 902.9 ps |
| kit tree S->X rise (reference) | slew 0.3294 ns, load 0.0648 pF | 666 ps | 1004 ps |
| kit tree S->X rise (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 549.1 ps | 821.6 ps |
| kit tree S->X fall (reference) | slew 0.3294 ns, load 0.0648 pF | 687.6 ps | 1044 ps |
| kit tree S->X fall (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 591.7 ps | 884.8 ps |
| D0 setup_rising rise | D0 slew 0.51636 ns, CLK slew 0.51636 ns | -159.8 ps | -270.7 ps |
| D0 setup_rising fall | D0 slew 0.51636 ns, CLK slew 0.51636 ns | -587.2 ps | -840.9 ps |
| D0 hold_rising fall | D0 slew 0.51636 ns, CLK slew 0.51636 ns | 706.5 ps | 948.1 ps |
| D0 hold_falling rise | D0 slew 0.51636 ns, CLK slew 0.51636 ns | -110.7 ps | -165 ps |
| D0 hold_falling fall | D0 slew 0.51636 ns, CLK slew 0.51636 ns | 106.2 ps | 108.3 ps |
| S0 setup_rising rise | S0 slew 0.51636 ns, CLK slew 0.51636 ns | -136.4 ps | -261 ps |
| S0 setup_rising fall | S0 slew 0.51636 ns, CLK slew 0.51636 ns | -591.9 ps | -838.6 ps |
| S0 hold_rising fall | S0 slew 0.51636 ns, CLK slew 0.51636 ns | 741.4 ps | 976.3 ps |
| S0 hold_falling rise | S0 slew 0.51636 ns, CLK slew 0.51636 ns | -119.4 ps | -167.1 ps |
| S0 hold_falling fall | S0 slew 0.51636 ns, CLK slew 0.51636 ns | 140.9 ps | 143.1 ps |
| CLK min_pulse_width high | CLK slew 0.51636 ns | 860.6 ps | 876.4 ps |
| CLK min_pulse_width low | CLK slew 0.51636 ns | 860.6 ps | 860.6 ps |
| CLK pin energy (rise, a cycle holding Z = 0) | CLK slew 0.3294 ns | 8.508 fJ | 6.748 fJ |
| CLK pin energy (fall, a cycle holding Z = 0) | CLK slew 0.3294 ns | 14.21 fJ | 11.46 fJ |
| CLK pin energy (rise, a cycle holding Z = 1) | CLK slew 0.3294 ns | 73.87 fJ | 60.06 fJ |
| CLK pin energy (fall, a cycle holding Z = 1) | CLK slew 0.3294 ns | 67.39 fJ | 44.65 fJ |
| leakage | mean of the leakage states | 0.352 nW | 1.737 nW |

Slews and loads are grid points of the Liberty tables (delay: middle point, index 3 of 0..6; constraints: index 1 of 0..3, the point nearest the delay slew, as the higher ones are dominated by the slow ramp itself); 2 x FO4 = 8 x the A capacitance of sg13g2_inv_1 (typ), interpolated.

![CLK->Z delay of cidra_sspd_mux8_x2](img/cidra_sspd_mux8_x2_delay.png)

Kit reference: the tree 2 x sg13g2_mux4_1 + 1 x sg13g2_mux2_1 (2 levels), delay = the worst S->X arc of each level, loaded by the next level's A0 capacitance, the last level by the plotted load, all at input slew 0.3294 ns, from the kit's Liberty of the same corner. It assumes the selects arrive together and ignores the first level's output slew.

## All six kit corners

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C | fast 1.32 V -40 C | typ 1.50 V 25 C | slow 1.35 V 125 C | fast 1.65 V -40 C |
|---|---|---|---|---|---|---|---|
| CLK->Z rise (rising_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 548 ps | 814.3 ps | 384.8 ps | 366.2 ps | 531.8 ps | 266.9 ps |
| CLK->Z fall (rising_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 600.9 ps | 902.9 ps | 409 ps | 405.2 ps | 593.4 ps | 285.8 ps |
| kit tree S->X rise (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 549.1 ps | 821.6 ps | 376 ps | 368.8 ps | 532.7 ps | 264.6 ps |
| kit tree S->X fall (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 591.7 ps | 884.8 ps | 407.1 ps | 386.7 ps | 571.1 ps | 281.5 ps |
| leakage | mean of the leakage states | 0.352 nW | 1.737 nW | 0.6859 nW | 1.005 nW | 2.708 nW | 2.878 nW |

## Sizing (typ, extracted; `lib/sizing.json`)

Keeper ratio 1.01 %, unity noise gain 0.521 V, CLK->Z rise 453 ps / fall 509 ps at 0.0966 ns, 0.0234 pF; energy 60.3 fJ per cycle (alternating data); DYN1 with a held 1: 0.38 VDD.
Place none beside each instance (rail droop 58.7 mV of the 60 mV allowed in a word of 8 muxes evaluating together). Step one: met at the range end (the smallest size already beats the target); step two: contention-limited: a wider M1 lifts DYN1 above 0.4 VDD against a held 1; fall - rise = +12.3 %.

## Replaces

| | cells | area um2 |
|---|---|---|
| kit | 2 x sg13g2_mux4_1 + 1 x sg13g2_mux2_1 | 94.35 |
| CIDRA | cidra_sspd_mux8_x2 | 90.72 |

CIDRA / kit = 0.96 (kit areas from its typ Liberty).
