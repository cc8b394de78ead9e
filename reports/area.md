# Area: CIDRA muxes against the kit's mux4/mux2 tree (one output bit)

| cell | inputs | width um | area um2 | kit tree | tree area um2 | CIDRA / tree |
|---|---|---|---|---|---|---|
| cidra_dmux8 | 8 | 11.04 | 41.73 | 2 x sg13g2_mux4_1 + 1 x sg13g2_mux2_1 | 94.35 | 0.44 |
| cidra_dmux16 | 16 | 18.24 | 68.95 | 5 x sg13g2_mux4_1 | 190.51 | 0.36 |
| cidra_sspd_mux8_x1 | 8 | 22.08 | 83.46 | 2 x sg13g2_mux4_1 + 1 x sg13g2_mux2_1 | 94.35 | 0.88 |
| cidra_sspd_mux8_x2 | 8 | 22.56 | 85.28 | 2 x sg13g2_mux4_1 + 1 x sg13g2_mux2_1 | 94.35 | 0.90 |
| cidra_sspd_mux16_x1 | 16 | 29.28 | 110.68 | 5 x sg13g2_mux4_1 | 190.51 | 0.58 |
| cidra_sspd_mux16_x2 | 16 | 29.76 | 112.49 | 5 x sg13g2_mux4_1 | 190.51 | 0.59 |
