# cidra_sspd_mux16_x2

SSPD 16:1 read mux, drive x2; Z held between clock edges.

## Function

    Z = |(S & D)

Outputs evaluated on the falling edge of CLK and held until the next.

## Pins

| pin | direction | capacitance (typ) fF |
|---|---|---|
| VSS | inout | - |
| VDD | inout | - |
| D0 | input | 1.955 |
| S0 | input | 1.345 |
| S1 | input | 1.4 |
| D1 | input | 2.04 |
| D2 | input | 1.937 |
| S2 | input | 1.382 |
| S3 | input | 1.483 |
| D3 | input | 1.965 |
| D4 | input | 1.924 |
| S4 | input | 1.444 |
| S5 | input | 1.441 |
| D5 | input | 1.983 |
| D6 | input | 1.998 |
| S6 | input | 1.39 |
| S7 | input | 1.444 |
| D7 | input | 2.038 |
| D8 | input | 1.936 |
| S8 | input | 1.402 |
| S9 | input | 1.494 |
| D9 | input | 1.966 |
| D10 | input | 1.935 |
| S10 | input | 1.454 |
| S11 | input | 1.449 |
| D11 | input | 1.981 |
| D12 | input | 1.998 |
| S12 | input | 1.396 |
| S13 | input | 1.45 |
| D13 | input | 2.037 |
| D14 | input | 1.936 |
| S14 | input | 1.37 |
| S15 | input | 1.457 |
| D15 | input | 1.847 |
| CLK | input | 7.631 |
| Z | output | - |

## Size

68 sites, 32.64 x 3.78 um, area 123.38 um2 (Liberty)

![layout of cidra_sspd_mux16_x2](img/cidra_sspd_mux16_x2.png)

Drawn: NWell, pSD, Activ, GatPoly, Metal1, Cont; pin names on their Metal1 shapes.

## Key numbers

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C |
|---|---|---|---|
| CLK->Z rise (falling_edge) | slew 0.3294 ns, load 0.0648 pF | 473.2 ps | 718 ps |
| CLK->Z rise (falling_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 395.6 ps | 593 ps |
| CLK->Z fall (falling_edge) | slew 0.3294 ns, load 0.0648 pF | 540.7 ps | 790.7 ps |
| CLK->Z fall (falling_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 482.4 ps | 698.5 ps |
| kit tree S->X rise (reference) | slew 0.3294 ns, load 0.0648 pF | 755.9 ps | 1142 ps |
| kit tree S->X rise (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 637 ps | 955.9 ps |
| kit tree S->X fall (reference) | slew 0.3294 ns, load 0.0648 pF | 781 ps | 1185 ps |
| kit tree S->X fall (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 679 ps | 1017 ps |
| D0 setup_falling rise | D0 slew 0.51636 ns, CLK slew 0.51636 ns | 106 ps | 52.49 ps |
| D0 setup_falling fall | D0 slew 0.51636 ns, CLK slew 0.51636 ns | -385.5 ps | -604.7 ps |
| D0 hold_falling fall | D0 slew 0.51636 ns, CLK slew 0.51636 ns | 546.7 ps | 859.8 ps |
| D0 hold_rising rise | D0 slew 0.51636 ns, CLK slew 0.51636 ns | -355.8 ps | -438.3 ps |
| D0 hold_rising fall | D0 slew 0.51636 ns, CLK slew 0.51636 ns | -1161 ps | -1161 ps |
| S0 setup_falling rise | S0 slew 0.51636 ns, CLK slew 0.51636 ns | 79 ps | 63.43 ps |
| S0 setup_falling fall | S0 slew 0.51636 ns, CLK slew 0.51636 ns | -396.2 ps | -612.6 ps |
| S0 hold_falling fall | S0 slew 0.51636 ns, CLK slew 0.51636 ns | 579.9 ps | 895.1 ps |
| S0 hold_rising rise | S0 slew 0.51636 ns, CLK slew 0.51636 ns | -327.6 ps | -449.1 ps |
| S0 hold_rising fall | S0 slew 0.51636 ns, CLK slew 0.51636 ns | -1161 ps | -1161 ps |
| CLK min_pulse_width high | CLK slew 0.51636 ns | 860.6 ps | 860.6 ps |
| CLK min_pulse_width low | CLK slew 0.51636 ns | 860.6 ps | 860.6 ps |
| CLK pin energy (rise, a cycle holding Z = 0) | CLK slew 0.3294 ns | 2.269 fJ | 1.8 fJ |
| CLK pin energy (fall, a cycle holding Z = 0) | CLK slew 0.3294 ns | 13.04 fJ | 10.21 fJ |
| CLK pin energy (rise, a cycle holding Z = 1) | CLK slew 0.3294 ns | 11.37 fJ | 9.258 fJ |
| CLK pin energy (fall, a cycle holding Z = 1) | CLK slew 0.3294 ns | 73.05 fJ | 64.86 fJ |
| leakage | mean of the leakage states | 0.7461 nW | 2.799 nW |

Slews and loads are grid points of the Liberty tables (delay: middle point, index 3 of 0..6; constraints: index 1 of 0..3, the point nearest the delay slew, as the higher ones are dominated by the slow ramp itself); 2 x FO4 = 8 x the A capacitance of sg13g2_inv_1 (typ), interpolated.

![CLK->Z delay of cidra_sspd_mux16_x2](img/cidra_sspd_mux16_x2_delay.png)

Kit reference: the tree 5 x sg13g2_mux4_1 (2 levels), delay = the worst S->X arc of each level, loaded by the next level's A0 capacitance, the last level by the plotted load, all at input slew 0.3294 ns, from the kit's Liberty of the same corner. It assumes the selects arrive together and ignores the first level's output slew.

## All six kit corners

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C | fast 1.32 V -40 C | typ 1.50 V 25 C | slow 1.35 V 125 C | fast 1.65 V -40 C |
|---|---|---|---|---|---|---|---|
| CLK->Z rise (falling_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 395.6 ps | 593 ps | 270.6 ps | 258.9 ps | 378.1 ps | 187.6 ps |
| CLK->Z fall (falling_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 482.4 ps | 698.5 ps | 328.4 ps | 316.9 ps | 455.6 ps | 221.2 ps |
| kit tree S->X rise (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 637 ps | 955.9 ps | 438.5 ps | 428 ps | 619.1 ps | 308.7 ps |
| kit tree S->X fall (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 679 ps | 1017 ps | 466.6 ps | 444.5 ps | 655.4 ps | 323.4 ps |
| leakage | mean of the leakage states | 0.7461 nW | 2.799 nW | 1.758 nW | 2.325 nW | 4.368 nW | 7.221 nW |

## Sizing (typ, extracted; `lib/sizing.json`)

Keeper ratio 1.01 %, unity noise gain 0.490 V, CLK->Z rise 327 ps / fall 409 ps at 0.0966 ns, 0.0234 pF; energy 60.5 fJ per cycle (alternating data); DYN1 with a held 1: 0.40 VDD.
Place 1 x cidra_decap_16 beside each instance (rail droop 52.1 mV of the 60 mV allowed in a word of 8 muxes evaluating together). Step one: met at the range end (the smallest size already beats the target); step two: contention-limited: a wider M1 lifts DYN1 above 0.4 VDD against a held 1; fall - rise = +24.9 %.

## Replaces

| | cells | area um2 |
|---|---|---|
| kit | 5 x sg13g2_mux4_1 | 190.51 |
| CIDRA | cidra_sspd_mux16_x2 | 123.38 |

CIDRA / kit = 0.65 (kit areas from its typ Liberty).
