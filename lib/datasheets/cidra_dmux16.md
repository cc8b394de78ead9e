# cidra_dmux16

Footless domino 16:1 read mux (reference); Z = 0 while CLK is low.

## Function

    Z = CLK & |(S & D)

## Pins

| pin | direction | capacitance (typ) fF |
|---|---|---|
| VSS | inout | - |
| VDD | inout | - |
| Z | output | - |
| CLK | input | 1.747 |
| D0 | input | 1.968 |
| S0 | input | 1.338 |
| S1 | input | 1.399 |
| D1 | input | 2.048 |
| D2 | input | 1.937 |
| S2 | input | 1.377 |
| S3 | input | 1.5 |
| D3 | input | 1.968 |
| D4 | input | 1.925 |
| S4 | input | 1.453 |
| S5 | input | 1.434 |
| D5 | input | 1.987 |
| D6 | input | 2.004 |
| S6 | input | 1.377 |
| S7 | input | 1.434 |
| D7 | input | 2.048 |
| D8 | input | 1.937 |
| S8 | input | 1.387 |
| S9 | input | 1.5 |
| D9 | input | 1.972 |
| D10 | input | 1.935 |
| S10 | input | 1.453 |
| S11 | input | 1.434 |
| D11 | input | 1.987 |
| D12 | input | 2.004 |
| S12 | input | 1.377 |
| S13 | input | 1.434 |
| D13 | input | 2.048 |
| D14 | input | 1.937 |
| S14 | input | 1.35 |
| S15 | input | 1.459 |
| D15 | input | 1.853 |

## Size

38 sites, 18.24 x 3.78 um, area 68.95 um2 (Liberty)

![layout of cidra_dmux16](img/cidra_dmux16.png)

Drawn: NWell, pSD, Activ, GatPoly, Metal1, Cont; pin names on their Metal1 shapes.

## Key numbers

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C |
|---|---|---|---|
| CLK->Z rise (rising_edge) | slew 0.3294 ns, load 0.0648 pF | 355.4 ps | 568.3 ps |
| CLK->Z rise (rising_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 231.5 ps | 374.9 ps |
| CLK->Z precharge fall (falling_edge) | slew 0.3294 ns, load 0.0648 pF | 522.6 ps | 775.3 ps |
| CLK->Z precharge fall (falling_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 379 ps | 534.9 ps |
| kit tree S->X rise (reference) | slew 0.3294 ns, load 0.0648 pF | 755.9 ps | 1142 ps |
| kit tree S->X rise (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 637 ps | 955.9 ps |
| kit tree S->X fall (reference) | slew 0.3294 ns, load 0.0648 pF | 781 ps | 1185 ps |
| kit tree S->X fall (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 679 ps | 1017 ps |
| D0 setup_rising rise | D0 slew 0.51636 ns, CLK slew 0.51636 ns | 256.4 ps | 238.3 ps |
| D0 setup_rising fall | D0 slew 0.51636 ns, CLK slew 0.51636 ns | -289.8 ps | -380.4 ps |
| D0 hold_rising fall | D0 slew 0.51636 ns, CLK slew 0.51636 ns | 430.4 ps | 512.1 ps |
| D0 hold_falling rise | D0 slew 0.51636 ns, CLK slew 0.51636 ns | -336.3 ps | -460 ps |
| S0 setup_rising rise | S0 slew 0.51636 ns, CLK slew 0.51636 ns | -43.46 ps | -59.23 ps |
| S0 hold_rising fall | S0 slew 0.51636 ns, CLK slew 0.51636 ns | 457 ps | 539.6 ps |
| CLK min_pulse_width high | CLK slew 0.51636 ns | 860.6 ps | 860.6 ps |
| CLK min_pulse_width low | CLK slew 0.51636 ns | 860.6 ps | 860.6 ps |
| CLK pin energy (rise) | CLK slew 0.3294 ns | -1.803 fJ | -1.352 fJ |
| CLK pin energy (fall) | CLK slew 0.3294 ns | 2.595 fJ | 2.016 fJ |
| leakage | mean of the leakage states | 0.1508 nW | 0.8327 nW |

Slews and loads are grid points of the Liberty tables (delay: middle point, index 3 of 0..6; constraints: index 1 of 0..3, the point nearest the delay slew, as the higher ones are dominated by the slow ramp itself); 2 x FO4 = 8 x the A capacitance of sg13g2_inv_1 (typ), interpolated.

![CLK->Z delay of cidra_dmux16](img/cidra_dmux16_delay.png)

Kit reference: the tree 5 x sg13g2_mux4_1 (2 levels), delay = the worst S->X arc of each level, loaded by the next level's A0 capacitance, the last level by the plotted load, all at input slew 0.3294 ns, from the kit's Liberty of the same corner. It assumes the selects arrive together and ignores the first level's output slew.

## All six kit corners

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C | fast 1.32 V -40 C | typ 1.50 V 25 C | slow 1.35 V 125 C | fast 1.65 V -40 C |
|---|---|---|---|---|---|---|---|
| CLK->Z rise (rising_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 231.5 ps | 374.9 ps | 156.8 ps | 156.5 ps | 237.5 ps | 114.1 ps |
| CLK->Z precharge fall (falling_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 379 ps | 534.9 ps | 273.5 ps | 274.5 ps | 381.4 ps | 196.2 ps |
| kit tree S->X rise (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 637 ps | 955.9 ps | 438.5 ps | 428 ps | 619.1 ps | 308.7 ps |
| kit tree S->X fall (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 679 ps | 1017 ps | 466.6 ps | 444.5 ps | 655.4 ps | 323.4 ps |
| leakage | mean of the leakage states | 0.1508 nW | 0.8327 nW | 0.2462 nW | 0.3831 nW | 1.236 nW | 1.045 nW |

## Sizing (typ, extracted; `lib/sizing.json`)

Keeper ratio 7.03 %, unity noise gain 0.456 V, CLK->Z rise 234 ps / fall 281 ps at 0.0966 ns, 0.0234 pF; energy 19.2 fJ per cycle (alternating data).
Place 2 x cidra_decap_16 beside each instance (rail droop 48.1 mV of the 60 mV allowed in a word of 8 muxes evaluating together). Step one: converged; step two: n/a (footless: no M1).

## Replaces

| | cells | area um2 |
|---|---|---|
| kit | 5 x sg13g2_mux4_1 | 190.51 |
| CIDRA | cidra_dmux16 | 68.95 |

CIDRA / kit = 0.36 (kit areas from its typ Liberty).
