# cidra_dmux32

Footless domino 32:1 read mux (reference); Z = 0 while CLK is low.

## Function

    Z = CLK & |(S & D)

## Pins

| pin | direction | capacitance (typ) fF |
|---|---|---|
| VSS | inout | - |
| VDD | inout | - |
| Z | output | - |
| CLK | input | 1.748 |
| D0 | input | 1.961 |
| S0 | input | 1.328 |
| S1 | input | 1.395 |
| D1 | input | 2.048 |
| D2 | input | 1.937 |
| S2 | input | 1.377 |
| S3 | input | 1.5 |
| D3 | input | 1.968 |
| D4 | input | 1.925 |
| S4 | input | 1.452 |
| S5 | input | 1.434 |
| D5 | input | 1.987 |
| D6 | input | 2.004 |
| S6 | input | 1.377 |
| S7 | input | 1.434 |
| D7 | input | 2.048 |
| D8 | input | 1.937 |
| S8 | input | 1.386 |
| S9 | input | 1.5 |
| D9 | input | 1.971 |
| D10 | input | 1.935 |
| S10 | input | 1.452 |
| S11 | input | 1.434 |
| D11 | input | 1.987 |
| D12 | input | 2.004 |
| S12 | input | 1.377 |
| S13 | input | 1.434 |
| D13 | input | 2.048 |
| D14 | input | 1.937 |
| S14 | input | 1.386 |
| S15 | input | 1.5 |
| D15 | input | 1.971 |
| D16 | input | 1.936 |
| S16 | input | 1.452 |
| S17 | input | 1.434 |
| D17 | input | 1.987 |
| D18 | input | 2.004 |
| S18 | input | 1.377 |
| S19 | input | 1.434 |
| D19 | input | 2.048 |
| D20 | input | 1.937 |
| S20 | input | 1.387 |
| S21 | input | 1.5 |
| D21 | input | 1.971 |
| D22 | input | 1.936 |
| S22 | input | 1.452 |
| S23 | input | 1.434 |
| D23 | input | 1.987 |
| D24 | input | 2.004 |
| S24 | input | 1.377 |
| S25 | input | 1.435 |
| D25 | input | 2.048 |
| D26 | input | 1.937 |
| S26 | input | 1.387 |
| S27 | input | 1.5 |
| D27 | input | 1.972 |
| D28 | input | 1.936 |
| S28 | input | 1.452 |
| S29 | input | 1.434 |
| D29 | input | 1.987 |
| D30 | input | 2.004 |
| S30 | input | 1.338 |
| S31 | input | 1.377 |
| D31 | input | 1.884 |

## Size

71 sites, 34.08 x 3.78 um, area 128.82 um2 (Liberty)

![layout of cidra_dmux32](img/cidra_dmux32.png)

Drawn: NWell, pSD, Activ, GatPoly, Metal1, Cont; pin names on their Metal1 shapes.

## Key numbers

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C |
|---|---|---|---|
| CLK->Z rise (rising_edge) | slew 0.3294 ns, load 0.0648 pF | 489.8 ps | 796.7 ps |
| CLK->Z rise (rising_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 346.6 ps | 572.7 ps |
| CLK->Z precharge fall (falling_edge) | slew 0.3294 ns, load 0.0648 pF | 629.4 ps | 943.2 ps |
| CLK->Z precharge fall (falling_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 476.5 ps | 689.9 ps |
| kit tree S->X rise (reference) | slew 0.3294 ns, load 0.0648 pF | 948.3 ps | 1425 ps |
| kit tree S->X rise (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 831.4 ps | 1242 ps |
| kit tree S->X fall (reference) | slew 0.3294 ns, load 0.0648 pF | 990.9 ps | 1494 ps |
| kit tree S->X fall (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 894.9 ps | 1335 ps |
| D0 setup_rising rise | D0 slew 0.51636 ns, CLK slew 0.51636 ns | 236.8 ps | 199.1 ps |
| D0 setup_rising fall | D0 slew 0.51636 ns, CLK slew 0.51636 ns | -412.8 ps | -554.5 ps |
| D0 hold_rising fall | D0 slew 0.51636 ns, CLK slew 0.51636 ns | 517.9 ps | 679.4 ps |
| D0 hold_falling rise | D0 slew 0.51636 ns, CLK slew 0.51636 ns | -457.8 ps | -646.5 ps |
| S0 setup_rising rise | S0 slew 0.51636 ns, CLK slew 0.51636 ns | -57.09 ps | -79.81 ps |
| S0 hold_rising fall | S0 slew 0.51636 ns, CLK slew 0.51636 ns | 552.9 ps | 710.8 ps |
| CLK min_pulse_width high | CLK slew 0.51636 ns | 860.6 ps | 860.6 ps |
| CLK min_pulse_width low | CLK slew 0.51636 ns | 860.6 ps | 860.6 ps |
| CLK pin energy (rise) | CLK slew 0.3294 ns | -1.806 fJ | -1.356 fJ |
| CLK pin energy (fall) | CLK slew 0.3294 ns | 2.604 fJ | 2.025 fJ |
| leakage | mean of the leakage states | 0.2017 nW | 1.172 nW |

Slews and loads are grid points of the Liberty tables (delay: middle point, index 3 of 0..6; constraints: index 1 of 0..3, the point nearest the delay slew, as the higher ones are dominated by the slow ramp itself); 2 x FO4 = 8 x the A capacitance of sg13g2_inv_1 (typ), interpolated.

![CLK->Z delay of cidra_dmux32](img/cidra_dmux32_delay.png)

Kit reference: the tree 10 x sg13g2_mux4_1 + 1 x sg13g2_mux2_1 (3 levels), delay = the worst S->X arc of each level, loaded by the next level's A0 capacitance, the last level by the plotted load, all at input slew 0.3294 ns, from the kit's Liberty of the same corner. It assumes the selects arrive together and ignores the first level's output slew.

## All six kit corners

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C | fast 1.32 V -40 C | typ 1.50 V 25 C | slow 1.35 V 125 C | fast 1.65 V -40 C |
|---|---|---|---|---|---|---|---|
| CLK->Z rise (rising_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 346.6 ps | 572.7 ps | 231.8 ps | 225.9 ps | 351.9 ps | 162.2 ps |
| CLK->Z precharge fall (falling_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 476.5 ps | 689.9 ps | 342.1 ps | 346.6 ps | 480.2 ps | 252.5 ps |
| kit tree S->X rise (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 831.4 ps | 1242 ps | 571.2 ps | 557.3 ps | 803.9 ps | 401.3 ps |
| kit tree S->X fall (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 894.9 ps | 1335 ps | 616.6 ps | 583.2 ps | 858.7 ps | 425.7 ps |
| leakage | mean of the leakage states | 0.2017 nW | 1.172 nW | 0.2853 nW | 0.4711 nW | 1.686 nW | 1.199 nW |

## Sizing (typ, extracted; `lib/sizing.json`)

Keeper ratio 18.12 %, unity noise gain 0.454 V, CLK->Z rise 350 ps / fall 377 ps at 0.0966 ns, 0.0234 pF; energy 32.1 fJ per cycle (alternating data).
Place 4 x cidra_decap_16 beside each instance (rail droop 50.4 mV of the 60 mV allowed in a word of 8 muxes evaluating together). Step one: converged; step two: n/a (footless: no M1).

## Replaces

| | cells | area um2 |
|---|---|---|
| kit | 10 x sg13g2_mux4_1 + 1 x sg13g2_mux2_1 | 399.17 |
| CIDRA | cidra_dmux32 | 128.82 |

CIDRA / kit = 0.32 (kit areas from its typ Liberty).
