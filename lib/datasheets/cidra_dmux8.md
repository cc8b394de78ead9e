# cidra_dmux8

Footless domino 8:1 read mux (reference); Z = 0 while CLK is low.

## Function

    Z = CLK & |(S & D)

## Pins

| pin | direction | capacitance (typ) fF |
|---|---|---|
| VSS | inout | - |
| VDD | inout | - |
| Z | output | - |
| CLK | input | 1.684 |
| D0 | input | 1.962 |
| S0 | input | 1.331 |
| S1 | input | 1.397 |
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
| S6 | input | 1.338 |
| S7 | input | 1.38 |
| D7 | input | 1.882 |

## Size

28 sites, 13.44 x 3.78 um, area 50.80 um2 (Liberty)

![layout of cidra_dmux8](img/cidra_dmux8.png)

Drawn: NWell, pSD, Activ, GatPoly, Metal1, Cont; pin names on their Metal1 shapes.

## Key numbers

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C |
|---|---|---|---|
| CLK->Z rise (rising_edge) | slew 0.3294 ns, load 0.0648 pF | 316.7 ps | 499.4 ps |
| CLK->Z rise (rising_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 198.8 ps | 314.7 ps |
| CLK->Z precharge fall (falling_edge) | slew 0.3294 ns, load 0.0648 pF | 478 ps | 712.8 ps |
| CLK->Z precharge fall (falling_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 335.9 ps | 474.1 ps |
| kit tree S->X rise (reference) | slew 0.3294 ns, load 0.0648 pF | 666 ps | 1004 ps |
| kit tree S->X rise (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 549.1 ps | 821.6 ps |
| kit tree S->X fall (reference) | slew 0.3294 ns, load 0.0648 pF | 687.6 ps | 1044 ps |
| kit tree S->X fall (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 591.7 ps | 884.8 ps |
| D0 setup_rising rise | D0 slew 0.51636 ns, CLK slew 0.51636 ns | 265.9 ps | 245.1 ps |
| D0 setup_rising fall | D0 slew 0.51636 ns, CLK slew 0.51636 ns | -218.8 ps | -291.9 ps |
| D0 hold_rising fall | D0 slew 0.51636 ns, CLK slew 0.51636 ns | 384.2 ps | 444.4 ps |
| D0 hold_falling rise | D0 slew 0.51636 ns, CLK slew 0.51636 ns | -282.1 ps | -392.7 ps |
| S0 setup_rising rise | S0 slew 0.51636 ns, CLK slew 0.51636 ns | -37.23 ps | -51.48 ps |
| S0 hold_rising fall | S0 slew 0.51636 ns, CLK slew 0.51636 ns | 446.8 ps | 466.8 ps |
| CLK min_pulse_width high | CLK slew 0.51636 ns | 860.6 ps | 860.6 ps |
| CLK min_pulse_width low | CLK slew 0.51636 ns | 860.6 ps | 860.6 ps |
| CLK pin energy (rise) | CLK slew 0.3294 ns | -1.676 fJ | -1.242 fJ |
| CLK pin energy (fall) | CLK slew 0.3294 ns | 2.469 fJ | 1.905 fJ |
| leakage | mean of the leakage states | 0.1426 nW | 0.6657 nW |

Slews and loads are grid points of the Liberty tables (delay: middle point, index 3 of 0..6; constraints: index 1 of 0..3, the point nearest the delay slew, as the higher ones are dominated by the slow ramp itself); 2 x FO4 = 8 x the A capacitance of sg13g2_inv_1 (typ), interpolated.

![CLK->Z delay of cidra_dmux8](img/cidra_dmux8_delay.png)

Kit reference: the tree 2 x sg13g2_mux4_1 + 1 x sg13g2_mux2_1 (2 levels), delay = the worst S->X arc of each level, loaded by the next level's A0 capacitance, the last level by the plotted load, all at input slew 0.3294 ns, from the kit's Liberty of the same corner. It assumes the selects arrive together and ignores the first level's output slew.

## All six kit corners

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C | fast 1.32 V -40 C | typ 1.50 V 25 C | slow 1.35 V 125 C | fast 1.65 V -40 C |
|---|---|---|---|---|---|---|---|
| CLK->Z rise (rising_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 198.8 ps | 314.7 ps | 137 ps | 138.8 ps | 205.7 ps | 101.6 ps |
| CLK->Z precharge fall (falling_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 335.9 ps | 474.1 ps | 239.7 ps | 239.2 ps | 338.4 ps | 169.3 ps |
| kit tree S->X rise (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 549.1 ps | 821.6 ps | 376 ps | 368.8 ps | 532.7 ps | 264.6 ps |
| kit tree S->X fall (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 591.7 ps | 884.8 ps | 407.1 ps | 386.7 ps | 571.1 ps | 281.5 ps |
| leakage | mean of the leakage states | 0.1426 nW | 0.6657 nW | 0.2619 nW | 0.3935 nW | 1.026 nW | 1.079 nW |

## Sizing (typ, extracted; `lib/sizing.json`)

Keeper ratio 1.01 %, unity noise gain 0.465 V, CLK->Z rise 200 ps / fall 244 ps at 0.0966 ns, 0.0234 pF; energy 17.0 fJ per cycle (alternating data).
Place 1 x cidra_decap_16 beside each instance (rail droop 45.6 mV of the 60 mV allowed in a word of 8 muxes evaluating together). Step one: met at the range end (the smallest size already beats the target); step two: n/a (footless: no M1).

## Replaces

| | cells | area um2 |
|---|---|---|
| kit | 2 x sg13g2_mux4_1 + 1 x sg13g2_mux2_1 | 94.35 |
| CIDRA | cidra_dmux8 | 50.80 |

CIDRA / kit = 0.54 (kit areas from its typ Liberty).
