# cidra_sspd_mux32_x2

SSPD 32:1 read mux, drive x2; Z held between clock edges; split bitline: two 16-leg halves merged at DYN1.

## Function

    Z = |(S & D)

Outputs evaluated on the rising edge of CLK and held until the next.

## Pins

| pin | direction | capacitance (typ) fF |
|---|---|---|
| VSS | inout | - |
| VDD | inout | - |
| D0 | input | 1.966 |
| S0 | input | 1.363 |
| S1 | input | 1.414 |
| D1 | input | 2.05 |
| D2 | input | 1.944 |
| S2 | input | 1.396 |
| S3 | input | 1.501 |
| D3 | input | 1.971 |
| D4 | input | 1.93 |
| S4 | input | 1.463 |
| S5 | input | 1.456 |
| D5 | input | 1.988 |
| D6 | input | 2.009 |
| S6 | input | 1.406 |
| S7 | input | 1.458 |
| D7 | input | 2.047 |
| D8 | input | 1.944 |
| S8 | input | 1.417 |
| S9 | input | 1.511 |
| D9 | input | 1.971 |
| D10 | input | 1.94 |
| S10 | input | 1.472 |
| S11 | input | 1.465 |
| D11 | input | 1.982 |
| D12 | input | 2.009 |
| S12 | input | 1.413 |
| S13 | input | 1.464 |
| D13 | input | 2.043 |
| D14 | input | 1.944 |
| S14 | input | 1.384 |
| S15 | input | 1.473 |
| D15 | input | 1.849 |
| D16 | input | 1.958 |
| S16 | input | 1.345 |
| S17 | input | 1.404 |
| D17 | input | 2.039 |
| D18 | input | 1.936 |
| S18 | input | 1.39 |
| S19 | input | 1.492 |
| D19 | input | 1.963 |
| D20 | input | 1.924 |
| S20 | input | 1.453 |
| S21 | input | 1.448 |
| D21 | input | 1.981 |
| D22 | input | 1.998 |
| S22 | input | 1.398 |
| S23 | input | 1.451 |
| D23 | input | 2.036 |
| D24 | input | 1.936 |
| S24 | input | 1.41 |
| S25 | input | 1.501 |
| D25 | input | 1.964 |
| D26 | input | 1.934 |
| S26 | input | 1.462 |
| S27 | input | 1.458 |
| D27 | input | 1.976 |
| D28 | input | 1.998 |
| S28 | input | 1.406 |
| S29 | input | 1.458 |
| D29 | input | 2.032 |
| D30 | input | 1.936 |
| S30 | input | 1.379 |
| S31 | input | 1.464 |
| D31 | input | 1.843 |
| CLK | input | 4.421 |
| Z | output | - |

## Size

107 sites, 51.36 x 3.78 um, area 194.14 um2 (Liberty)

![layout of cidra_sspd_mux32_x2](img/cidra_sspd_mux32_x2.png)

Drawn: NWell, pSD, Activ, GatPoly, Metal1, Cont, Via1, Metal2; pin names on their Metal1 shapes.

## Key numbers

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C |
|---|---|---|---|
| CLK->Z rise (rising_edge) | slew 0.3294 ns, load 0.0648 pF | 717 ps | 1084 ps |
| CLK->Z rise (rising_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 594.4 ps | 888.5 ps |
| CLK->Z fall (rising_edge) | slew 0.3294 ns, load 0.0648 pF | 796.1 ps | 1208 ps |
| CLK->Z fall (rising_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 723.5 ps | 1091 ps |
| kit tree S->X rise (reference) | slew 0.3294 ns, load 0.0648 pF | 948.3 ps | 1425 ps |
| kit tree S->X rise (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 831.4 ps | 1242 ps |
| kit tree S->X fall (reference) | slew 0.3294 ns, load 0.0648 pF | 990.9 ps | 1494 ps |
| kit tree S->X fall (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 894.9 ps | 1335 ps |
| D0 setup_rising rise | D0 slew 0.51636 ns, CLK slew 0.51636 ns | -128.9 ps | -227.4 ps |
| D0 setup_rising fall | D0 slew 0.51636 ns, CLK slew 0.51636 ns | -654 ps | -937.3 ps |
| D0 hold_rising fall | D0 slew 0.51636 ns, CLK slew 0.51636 ns | 744.1 ps | 1004 ps |
| D0 hold_falling rise | D0 slew 0.51636 ns, CLK slew 0.51636 ns | -147.6 ps | -212.7 ps |
| D0 hold_falling fall | D0 slew 0.51636 ns, CLK slew 0.51636 ns | 95.33 ps | 106.2 ps |
| S0 setup_rising rise | S0 slew 0.51636 ns, CLK slew 0.51636 ns | -109.9 ps | -218.9 ps |
| S0 setup_rising fall | S0 slew 0.51636 ns, CLK slew 0.51636 ns | -659.9 ps | -937.2 ps |
| S0 hold_rising fall | S0 slew 0.51636 ns, CLK slew 0.51636 ns | 773.5 ps | 1033 ps |
| S0 hold_falling rise | S0 slew 0.51636 ns, CLK slew 0.51636 ns | -158.5 ps | -217 ps |
| S0 hold_falling fall | S0 slew 0.51636 ns, CLK slew 0.51636 ns | 127.9 ps | 138.7 ps |
| CLK min_pulse_width high | CLK slew 0.51636 ns | 860.6 ps | 1069 ps |
| CLK min_pulse_width low | CLK slew 0.51636 ns | 860.6 ps | 860.6 ps |
| CLK pin energy (rise, a cycle holding Z = 0) | CLK slew 0.3294 ns | 10.04 fJ | 8.03 fJ |
| CLK pin energy (fall, a cycle holding Z = 0) | CLK slew 0.3294 ns | 15.29 fJ | 12.39 fJ |
| CLK pin energy (rise, a cycle holding Z = 1) | CLK slew 0.3294 ns | 80.13 fJ | 65.26 fJ |
| CLK pin energy (fall, a cycle holding Z = 1) | CLK slew 0.3294 ns | 70.08 fJ | 45.92 fJ |
| leakage | mean of the leakage states | 0.4343 nW | 2.438 nW |

Slews and loads are grid points of the Liberty tables (delay: middle point, index 3 of 0..6; constraints: index 1 of 0..3, the point nearest the delay slew, as the higher ones are dominated by the slow ramp itself); 2 x FO4 = 8 x the A capacitance of sg13g2_inv_1 (typ), interpolated.

![CLK->Z delay of cidra_sspd_mux32_x2](img/cidra_sspd_mux32_x2_delay.png)

Kit reference: the tree 10 x sg13g2_mux4_1 + 1 x sg13g2_mux2_1 (3 levels), delay = the worst S->X arc of each level, loaded by the next level's A0 capacitance, the last level by the plotted load, all at input slew 0.3294 ns, from the kit's Liberty of the same corner. It assumes the selects arrive together and ignores the first level's output slew.

## All six kit corners

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C | fast 1.32 V -40 C | typ 1.50 V 25 C | slow 1.35 V 125 C | fast 1.65 V -40 C |
|---|---|---|---|---|---|---|---|
| CLK->Z rise (rising_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 594.4 ps | 888.5 ps | 416 ps | 395.7 ps | 577 ps | 290 ps |
| CLK->Z fall (rising_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 723.5 ps | 1091 ps | 488.5 ps | 496.9 ps | 728.6 ps | 348 ps |
| kit tree S->X rise (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 831.4 ps | 1242 ps | 571.2 ps | 557.3 ps | 803.9 ps | 401.3 ps |
| kit tree S->X fall (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 894.9 ps | 1335 ps | 616.6 ps | 583.2 ps | 858.7 ps | 425.7 ps |
| leakage | mean of the leakage states | 0.4343 nW | 2.438 nW | 0.7077 nW | 1.105 nW | 3.628 nW | 2.918 nW |

## Sizing (typ, extracted; `lib/sizing.json`)

Keeper ratio 2.03 %, unity noise gain 0.458 V, CLK->Z rise 497 ps / fall 631 ps at 0.0966 ns, 0.0234 pF; energy 71.9 fJ per cycle (alternating data); DYN1 with a held 1: 0.40 VDD.
Place 3 x cidra_decap_16 beside each instance (rail droop 51.0 mV of the 60 mV allowed in a word of 8 muxes evaluating together). Step one: converged; step two: contention-limited: a wider M1 lifts DYN1 above 0.4 VDD against a held 1; fall - rise = +26.9 %.

## Replaces

| | cells | area um2 |
|---|---|---|
| kit | 10 x sg13g2_mux4_1 + 1 x sg13g2_mux2_1 | 399.17 |
| CIDRA | cidra_sspd_mux32_x2 | 194.14 |

CIDRA / kit = 0.49 (kit areas from its typ Liberty).
