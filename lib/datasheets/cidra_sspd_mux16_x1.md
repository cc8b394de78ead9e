# cidra_sspd_mux16_x1

SSPD 16:1 read mux, drive x1; Z held between clock edges.

## Function

    Z = |(S & D)

Outputs evaluated on the falling edge of CLK and held until the next.

## Pins

| pin | direction | capacitance (typ) fF |
|---|---|---|
| VSS | inout | - |
| VDD | inout | - |
| D0 | input | 1.944 |
| S0 | input | 1.368 |
| S1 | input | 1.413 |
| D1 | input | 2.036 |
| D2 | input | 1.929 |
| S2 | input | 1.397 |
| S3 | input | 1.493 |
| D3 | input | 1.962 |
| D4 | input | 1.917 |
| S4 | input | 1.457 |
| S5 | input | 1.444 |
| D5 | input | 1.981 |
| D6 | input | 1.991 |
| S6 | input | 1.397 |
| S7 | input | 1.444 |
| D7 | input | 2.037 |
| D8 | input | 1.929 |
| S8 | input | 1.406 |
| S9 | input | 1.492 |
| D9 | input | 1.965 |
| D10 | input | 1.927 |
| S10 | input | 1.456 |
| S11 | input | 1.444 |
| D11 | input | 1.981 |
| D12 | input | 1.991 |
| S12 | input | 1.397 |
| S13 | input | 1.444 |
| D13 | input | 2.037 |
| D14 | input | 1.929 |
| S14 | input | 1.37 |
| S15 | input | 1.451 |
| D15 | input | 1.847 |
| CLK | input | 9.375 |
| Z | output | - |

## Size

67 sites, 32.16 x 3.78 um, area 121.56 um2 (Liberty)

![layout of cidra_sspd_mux16_x1](img/cidra_sspd_mux16_x1.png)

Drawn: NWell, pSD, Activ, GatPoly, Metal1, Cont; pin names on their Metal1 shapes.

## Key numbers

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C |
|---|---|---|---|
| CLK->Z rise (falling_edge) | slew 0.3294 ns, load 0.0648 pF | 554.5 ps | 843.8 ps |
| CLK->Z rise (falling_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 425.6 ps | 639 ps |
| CLK->Z fall (falling_edge) | slew 0.3294 ns, load 0.0648 pF | 594.3 ps | 884.9 ps |
| CLK->Z fall (falling_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 503.2 ps | 737.3 ps |
| kit tree S->X rise (reference) | slew 0.3294 ns, load 0.0648 pF | 755.9 ps | 1142 ps |
| kit tree S->X rise (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 637 ps | 955.9 ps |
| kit tree S->X fall (reference) | slew 0.3294 ns, load 0.0648 pF | 781 ps | 1185 ps |
| kit tree S->X fall (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 679 ps | 1017 ps |
| D0 setup_falling rise | D0 slew 0.51636 ns, CLK slew 0.51636 ns | 101.6 ps | 47.21 ps |
| D0 setup_falling fall | D0 slew 0.51636 ns, CLK slew 0.51636 ns | -390.6 ps | -599.6 ps |
| D0 hold_falling fall | D0 slew 0.51636 ns, CLK slew 0.51636 ns | 541.3 ps | 859.8 ps |
| D0 hold_rising rise | D0 slew 0.51636 ns, CLK slew 0.51636 ns | -340.7 ps | -414.4 ps |
| D0 hold_rising fall | D0 slew 0.51636 ns, CLK slew 0.51636 ns | -1161 ps | -1161 ps |
| S0 setup_falling rise | S0 slew 0.51636 ns, CLK slew 0.51636 ns | 113.8 ps | 58.64 ps |
| S0 setup_falling fall | S0 slew 0.51636 ns, CLK slew 0.51636 ns | -401 ps | -606 ps |
| S0 hold_falling fall | S0 slew 0.51636 ns, CLK slew 0.51636 ns | 574.1 ps | 891.8 ps |
| S0 hold_rising rise | S0 slew 0.51636 ns, CLK slew 0.51636 ns | -351.5 ps | -423.1 ps |
| S0 hold_rising fall | S0 slew 0.51636 ns, CLK slew 0.51636 ns | -1161 ps | -1161 ps |
| CLK min_pulse_width high | CLK slew 0.51636 ns | 860.6 ps | 860.6 ps |
| CLK min_pulse_width low | CLK slew 0.51636 ns | 860.6 ps | 860.6 ps |
| CLK pin energy (rise, a cycle holding Z = 0) | CLK slew 0.3294 ns | 2.1 fJ | 1.657 fJ |
| CLK pin energy (fall, a cycle holding Z = 0) | CLK slew 0.3294 ns | 12.8 fJ | 10.01 fJ |
| CLK pin energy (rise, a cycle holding Z = 1) | CLK slew 0.3294 ns | 10.77 fJ | 8.743 fJ |
| CLK pin energy (fall, a cycle holding Z = 1) | CLK slew 0.3294 ns | 70.59 fJ | 61.93 fJ |
| leakage | mean of the leakage states | 0.6788 nW | 2.464 nW |

Slews and loads are grid points of the Liberty tables (delay: middle point, index 3 of 0..6; constraints: index 1 of 0..3, the point nearest the delay slew, as the higher ones are dominated by the slow ramp itself); 2 x FO4 = 8 x the A capacitance of sg13g2_inv_1 (typ), interpolated.

![CLK->Z delay of cidra_sspd_mux16_x1](img/cidra_sspd_mux16_x1_delay.png)

Kit reference: the tree 5 x sg13g2_mux4_1 (2 levels), delay = the worst S->X arc of each level, loaded by the next level's A0 capacitance, the last level by the plotted load, all at input slew 0.3294 ns, from the kit's Liberty of the same corner. It assumes the selects arrive together and ignores the first level's output slew.

## All six kit corners

| quantity | condition | typ 1.20 V 25 C | slow 1.08 V 125 C | fast 1.32 V -40 C | typ 1.50 V 25 C | slow 1.35 V 125 C | fast 1.65 V -40 C |
|---|---|---|---|---|---|---|---|
| CLK->Z rise (falling_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 425.6 ps | 639 ps | 290.2 ps | 284.2 ps | 412.7 ps | 202.7 ps |
| CLK->Z fall (falling_edge) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 503.2 ps | 737.3 ps | 341.4 ps | 335.7 ps | 486.2 ps | 234.8 ps |
| kit tree S->X rise (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 637 ps | 955.9 ps | 438.5 ps | 428 ps | 619.1 ps | 308.7 ps |
| kit tree S->X fall (reference) | slew 0.3294 ns, load 0.0229 pF (2 x FO4) | 679 ps | 1017 ps | 466.6 ps | 444.5 ps | 655.4 ps | 323.4 ps |
| leakage | mean of the leakage states | 0.6788 nW | 2.464 nW | 1.624 nW | 2.137 nW | 3.84 nW | 6.664 nW |

## Sizing (typ, extracted; `lib/sizing.json`)

Keeper ratio 1.01 %, unity noise gain 0.493 V, CLK->Z rise 359 ps / fall 432 ps at 0.0966 ns, 0.0234 pF; energy 55.1 fJ per cycle (alternating data); DYN1 with a held 1: 0.39 VDD.
Place 1 x cidra_decap_16 beside each instance (rail droop 52.8 mV of the 60 mV allowed in a word of 8 muxes evaluating together). Step one: met at the range end (the smallest size already beats the target); step two: contention-limited: a wider M1 lifts DYN1 above 0.4 VDD against a held 1; fall - rise = +20.2 %.

## Replaces

| | cells | area um2 |
|---|---|---|
| kit | 5 x sg13g2_mux4_1 | 190.51 |
| CIDRA | cidra_sspd_mux16_x1 | 121.56 |

CIDRA / kit = 0.64 (kit areas from its typ Liberty).
