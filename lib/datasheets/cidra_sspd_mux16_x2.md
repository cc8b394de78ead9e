# cidra_sspd_mux16_x2

SSPD 16:1 read mux, drive x2; Z held between clock edges.

## Function

    Z = |(S & D)

Outputs evaluated on the rising edge of CLK and held until the next.

## Pins

| pin | direction | capacitance (typ) fF |
|---|---|---|
| VSS | inout | - |
| VDD | inout | - |
| D0 | input | 1.954 |
| S0 | input | 1.354 |
| S1 | input | 1.407 |
| D1 | input | 2.038 |
| D2 | input | 1.936 |
| S2 | input | 1.389 |
| S3 | input | 1.489 |
| D3 | input | 1.963 |
| D4 | input | 1.924 |
| S4 | input | 1.45 |
| S5 | input | 1.448 |
| D5 | input | 1.981 |
| D6 | input | 1.997 |
| S6 | input | 1.398 |
| S7 | input | 1.451 |
| D7 | input | 2.035 |
| D8 | input | 1.936 |
| S8 | input | 1.411 |
| S9 | input | 1.499 |
| D9 | input | 1.963 |
| D10 | input | 1.934 |
| S10 | input | 1.46 |
| S11 | input | 1.457 |
| D11 | input | 1.976 |
| D12 | input | 1.997 |
| S12 | input | 1.405 |
| S13 | input | 1.457 |
| D13 | input | 2.031 |
| D14 | input | 1.936 |
| S14 | input | 1.378 |
| S15 | input | 1.46 |
| D15 | input | 1.842 |
| CLK | input | 4.424 |
| Z | output | - |

## Size

65 sites, 31.20 x 3.78 um, area 117.94 um2 (Liberty)

![layout of cidra_sspd_mux16_x2](img/cidra_sspd_mux16_x2.png)

Drawn: NWell, pSD, Activ, GatPoly, Metal1, Cont; pin names on their Metal1 shapes.

## Key numbers

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C |
|---|---|---|---|
| CLK->Z rise (rising_edge) | slew 0.3294 ns, load 0.0648 pF | 618.8 ps | 925.3 ps |
| CLK->Z rise (rising_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 547 ps | 812.6 ps |
| CLK->Z fall (rising_edge) | slew 0.3294 ns, load 0.0648 pF | 698.5 ps | 1058 ps |
| CLK->Z fall (rising_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 631.9 ps | 949.8 ps |
| kit tree S->X rise (reference) | slew 0.3294 ns, load 0.0648 pF | 755.9 ps | 1142 ps |
| kit tree S->X rise (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 637 ps | 955.9 ps |
| kit tree S->X fall (reference) | slew 0.3294 ns, load 0.0648 pF | 781 ps | 1185 ps |
| kit tree S->X fall (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 679 ps | 1017 ps |
| D0 setup_rising rise | D0 slew 0.51636 ns, CLK slew 0.51636 ns | -113.3 ps | -204.7 ps |
| D0 setup_rising fall | D0 slew 0.51636 ns, CLK slew 0.51636 ns | -616.4 ps | -878.7 ps |
| D0 hold_rising fall | D0 slew 0.51636 ns, CLK slew 0.51636 ns | 691.5 ps | 928 ps |
| D0 hold_falling rise | D0 slew 0.51636 ns, CLK slew 0.51636 ns | -158.5 ps | -227.9 ps |
| D0 hold_falling fall | D0 slew 0.51636 ns, CLK slew 0.51636 ns | 104 ps | 104 ps |
| S0 setup_rising rise | S0 slew 0.51636 ns, CLK slew 0.51636 ns | -94.7 ps | -195.9 ps |
| S0 setup_rising fall | S0 slew 0.51636 ns, CLK slew 0.51636 ns | -621.5 ps | -878.2 ps |
| S0 hold_rising fall | S0 slew 0.51636 ns, CLK slew 0.51636 ns | 728.2 ps | 956.7 ps |
| S0 hold_falling rise | S0 slew 0.51636 ns, CLK slew 0.51636 ns | -169.3 ps | -234.4 ps |
| S0 hold_falling fall | S0 slew 0.51636 ns, CLK slew 0.51636 ns | 136.5 ps | 136.5 ps |
| CLK min_pulse_width high | CLK slew 0.51636 ns | 860.6 ps | 923.7 ps |
| CLK min_pulse_width low | CLK slew 0.51636 ns | 860.6 ps | 860.6 ps |
| CLK pin energy (rise, a cycle holding Z = 0) | CLK slew 0.3294 ns | 8.714 fJ | 6.957 fJ |
| CLK pin energy (fall, a cycle holding Z = 0) | CLK slew 0.3294 ns | 14.32 fJ | 11.61 fJ |
| CLK pin energy (rise, a cycle holding Z = 1) | CLK slew 0.3294 ns | 76.13 fJ | 61.99 fJ |
| CLK pin energy (fall, a cycle holding Z = 1) | CLK slew 0.3294 ns | 69.54 fJ | 46.11 fJ |
| leakage | mean of the leakage states | 0.384 nW | 1.97 nW |

Slews and loads are grid points of the Liberty tables (delay: middle point, index 3 of 0..6; constraints: index 1 of 0..3, the point nearest the delay slew, as the higher ones are dominated by the slow ramp itself); 2 x FO4 = 8 x the A capacitance of sg13g2_inv_1 (typ), interpolated.

![CLK->Z delay of cidra_sspd_mux16_x2](img/cidra_sspd_mux16_x2_delay.png)

Kit reference: the tree 5 x sg13g2_mux4_1 (2 levels), delay = the worst S->X arc of each level, loaded by the next level's A0 capacitance, the last level by the plotted load, all at input slew 0.3294 ns, from the kit's Liberty of the same corner. It assumes the selects arrive together and ignores the first level's output slew.

## All six kit corners

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C | fast 1.32 V -40 C | typ 1.50 V 25 C | slow 1.35 V 125 C | fast 1.65 V -40 C |
|---|---|---|---|---|---|---|---|
| CLK->Z rise (rising_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 547 ps | 812.6 ps | 383.6 ps | 364.6 ps | 529.6 ps | 265.4 ps |
| CLK->Z fall (rising_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 631.9 ps | 949.8 ps | 429.1 ps | 428.9 ps | 627.7 ps | 301.8 ps |
| kit tree S->X rise (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 637 ps | 955.9 ps | 438.5 ps | 428 ps | 619.1 ps | 308.7 ps |
| kit tree S->X fall (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 679 ps | 1017 ps | 466.6 ps | 444.5 ps | 655.4 ps | 323.4 ps |
| leakage | mean of the leakage states | 0.384 nW | 1.97 nW | 0.7022 nW | 1.053 nW | 3.016 nW | 2.918 nW |

## Sizing (typ, extracted; `lib/sizing.json`)

Keeper ratio 1.01 %, unity noise gain 0.485 V, CLK->Z rise 452 ps / fall 540 ps at 0.0966 ns, 0.0234 pF; energy 63.3 fJ per cycle (alternating data); DYN1 with a held 1: 0.40 VDD.
Place 1 x cidra_decap_16 beside each instance (rail droop 52.8 mV of the 60 mV allowed in a word of 8 muxes evaluating together). Step one: met at the range end (the smallest size already beats the target); step two: contention-limited: a wider M1 lifts DYN1 above 0.4 VDD against a held 1; fall - rise = +19.5 %.

## Replaces

| | cells | area um2 |
|---|---|---|
| kit | 5 x sg13g2_mux4_1 | 190.51 |
| CIDRA | cidra_sspd_mux16_x2 | 117.94 |

CIDRA / kit = 0.62 (kit areas from its typ Liberty).
