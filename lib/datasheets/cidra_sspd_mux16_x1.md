# cidra_sspd_mux16_x1

SSPD 16:1 read mux, drive x1; Z held between clock edges.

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
| S1 | input | 1.406 |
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

64 sites, 30.72 x 3.78 um, area 116.12 um2 (Liberty)

![layout of cidra_sspd_mux16_x1](img/cidra_sspd_mux16_x1.png)

Drawn: NWell, pSD, Activ, GatPoly, Metal1, Cont; pin names on their Metal1 shapes.

## Key numbers

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C |
|---|---|---|---|
| CLK->Z rise (rising_edge) | slew 0.3294 ns, load 0.0648 pF | 683.5 ps | 1025 ps |
| CLK->Z rise (rising_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 559.4 ps | 830.8 ps |
| CLK->Z fall (rising_edge) | slew 0.3294 ns, load 0.0648 pF | 753.4 ps | 1152 ps |
| CLK->Z fall (rising_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 646.8 ps | 976.5 ps |
| kit tree S->X rise (reference) | slew 0.3294 ns, load 0.0648 pF | 755.9 ps | 1142 ps |
| kit tree S->X rise (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 637 ps | 955.9 ps |
| kit tree S->X fall (reference) | slew 0.3294 ns, load 0.0648 pF | 781 ps | 1185 ps |
| kit tree S->X fall (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 679 ps | 1017 ps |
| D0 setup_rising rise | D0 slew 0.51636 ns, CLK slew 0.51636 ns | -116.7 ps | -202.4 ps |
| D0 setup_rising fall | D0 slew 0.51636 ns, CLK slew 0.51636 ns | -605.1 ps | -866.5 ps |
| D0 hold_rising fall | D0 slew 0.51636 ns, CLK slew 0.51636 ns | 677.5 ps | 911.8 ps |
| D0 hold_falling rise | D0 slew 0.51636 ns, CLK slew 0.51636 ns | -134.6 ps | -193.2 ps |
| D0 hold_falling fall | D0 slew 0.51636 ns, CLK slew 0.51636 ns | 80.15 ps | 60.63 ps |
| S0 setup_rising rise | S0 slew 0.51636 ns, CLK slew 0.51636 ns | -95.39 ps | -191.1 ps |
| S0 setup_rising fall | S0 slew 0.51636 ns, CLK slew 0.51636 ns | -609.1 ps | -865.3 ps |
| S0 hold_rising fall | S0 slew 0.51636 ns, CLK slew 0.51636 ns | 708.6 ps | 937.3 ps |
| S0 hold_falling rise | S0 slew 0.51636 ns, CLK slew 0.51636 ns | -145.4 ps | -199.7 ps |
| S0 hold_falling fall | S0 slew 0.51636 ns, CLK slew 0.51636 ns | 112.7 ps | 95.33 ps |
| CLK min_pulse_width high | CLK slew 0.51636 ns | 860.6 ps | 920.6 ps |
| CLK min_pulse_width low | CLK slew 0.51636 ns | 860.6 ps | 860.6 ps |
| CLK pin energy (rise, a cycle holding Z = 0) | CLK slew 0.3294 ns | 8.8 fJ | 7.048 fJ |
| CLK pin energy (fall, a cycle holding Z = 0) | CLK slew 0.3294 ns | 14.35 fJ | 11.67 fJ |
| CLK pin energy (rise, a cycle holding Z = 1) | CLK slew 0.3294 ns | 74.75 fJ | 60.68 fJ |
| CLK pin energy (fall, a cycle holding Z = 1) | CLK slew 0.3294 ns | 65.5 fJ | 43.15 fJ |
| leakage | mean of the leakage states | 0.3044 nW | 1.494 nW |

Slews and loads are grid points of the Liberty tables (delay: middle point, index 3 of 0..6; constraints: index 1 of 0..3, the point nearest the delay slew, as the higher ones are dominated by the slow ramp itself); 2 x FO4 = 8 x the A capacitance of sg13g2_inv_1 (typ), interpolated.

![CLK->Z delay of cidra_sspd_mux16_x1](img/cidra_sspd_mux16_x1_delay.png)

Kit reference: the tree 5 x sg13g2_mux4_1 (2 levels), delay = the worst S->X arc of each level, loaded by the next level's A0 capacitance, the last level by the plotted load, all at input slew 0.3294 ns, from the kit's Liberty of the same corner. It assumes the selects arrive together and ignores the first level's output slew.

## All six kit corners

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C | fast 1.32 V -40 C | typ 1.50 V 25 C | slow 1.35 V 125 C | fast 1.65 V -40 C |
|---|---|---|---|---|---|---|---|
| CLK->Z rise (rising_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 559.4 ps | 830.8 ps | 391.3 ps | 376.2 ps | 546.3 ps | 272.6 ps |
| CLK->Z fall (rising_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 646.8 ps | 976.5 ps | 440.1 ps | 442.3 ps | 650.2 ps | 311.4 ps |
| kit tree S->X rise (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 637 ps | 955.9 ps | 438.5 ps | 428 ps | 619.1 ps | 308.7 ps |
| kit tree S->X fall (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 679 ps | 1017 ps | 466.6 ps | 444.5 ps | 655.4 ps | 323.4 ps |
| leakage | mean of the leakage states | 0.3044 nW | 1.494 nW | 0.5478 nW | 0.8152 nW | 2.259 nW | 2.195 nW |

## Sizing (typ, extracted; `lib/sizing.json`)

Keeper ratio 1.01 %, unity noise gain 0.483 V, CLK->Z rise 465 ps / fall 555 ps at 0.0966 ns, 0.0234 pF; energy 58.7 fJ per cycle (alternating data); DYN1 with a held 1: 0.38 VDD.
Place 1 x cidra_decap_16 beside each instance (rail droop 53.2 mV of the 60 mV allowed in a word of 8 muxes evaluating together). Step one: met at the range end (the smallest size already beats the target); step two: contention-limited: a wider M1 lifts DYN1 above 0.4 VDD against a held 1; fall - rise = +19.5 %.

## Replaces

| | cells | area um2 |
|---|---|---|
| kit | 5 x sg13g2_mux4_1 | 190.51 |
| CIDRA | cidra_sspd_mux16_x1 | 116.12 |

CIDRA / kit = 0.61 (kit areas from its typ Liberty).
