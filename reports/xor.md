| cell | closest kit cell | mirrored | XOR area um2 |
|---|---|---|---|
| cidra_tap | sg13g2_antennanp | N | 2.749 |
| cidra_tapfill_2 | sg13g2_fill_1 | N | 1.094 |
| cidra_tapfill_4 | sg13g2_fill_1 | N | 2.515 |
| cidra_decap_4 | sg13g2_decap_4 | FN | 5.313 |
| cidra_decap_8 | sg13g2_decap_8 | N | 14.155 |
| cidra_decap_16 | sg13g2_ebufn_4 | FN | 34.400 |
| cidra_tiehilo | sg13g2_antennanp | FN | 6.604 |
| cidra_antenna | sg13g2_inv_1 | N | 5.338 |
| cidra_spare | sg13g2_xor2_1 | N | 12.155 |
| cidra_dmux8 | sg13g2_antennanp | FN | 40.991 |
| cidra_dmux16 | sg13g2_antennanp | FN | 59.660 |
| cidra_dmux32 | sg13g2_nor3_1 | FN | 111.234 |
| cidra_cpg | sg13g2_fill_1 | N | 30.567 |
| cidra_sspd_mux8_x1 | sg13g2_o21ai_1 | N | 67.804 |
| cidra_sspd_mux8_x2 | sg13g2_o21ai_1 | N | 70.064 |
| cidra_sspd_mux16_x1 | sg13g2_fill_1 | N | 104.538 |
| cidra_sspd_mux16_x2 | sg13g2_fill_1 | N | 107.137 |
| cidra_sspd_mux32_x1 | sg13g2_antennanp | N | 156.936 |
| cidra_sspd_mux32_x2 | sg13g2_antennanp | FN | 159.195 |

0 cell(s) equal to a kit cell
