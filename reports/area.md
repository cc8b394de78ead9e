# Area: CIDRA muxes against the kit's mux4/mux2 tree (one output bit)

| cell | inputs | width um | area um2 | kit tree | tree area um2 | CIDRA / tree |
|---|---|---|---|---|---|---|
| cidra_dmux8 | 8 | 13.44 | 50.80 | 2 x sg13g2_mux4_1 + 1 x sg13g2_mux2_1 | 94.35 | 0.54 |
| cidra_dmux16 | 16 | 18.24 | 68.95 | 5 x sg13g2_mux4_1 | 190.51 | 0.36 |
| cidra_dmux32 | 32 | 34.08 | 128.82 | 10 x sg13g2_mux4_1 + 1 x sg13g2_mux2_1 | 399.17 | 0.32 |
| cidra_sspd_mux8_x1 | 8 | 23.52 | 88.91 | 2 x sg13g2_mux4_1 + 1 x sg13g2_mux2_1 | 94.35 | 0.94 |
| cidra_sspd_mux8_x2 | 8 | 24.00 | 90.72 | 2 x sg13g2_mux4_1 + 1 x sg13g2_mux2_1 | 94.35 | 0.96 |
| cidra_sspd_mux16_x1 | 16 | 32.16 | 121.56 | 5 x sg13g2_mux4_1 | 190.51 | 0.64 |
| cidra_sspd_mux16_x2 | 16 | 32.64 | 123.38 | 5 x sg13g2_mux4_1 | 190.51 | 0.65 |
| cidra_sspd_mux32_x1 | 32 | 50.88 | 192.33 | 10 x sg13g2_mux4_1 + 1 x sg13g2_mux2_1 | 399.17 | 0.48 |
| cidra_sspd_mux32_x2 | 32 | 51.36 | 194.14 | 10 x sg13g2_mux4_1 + 1 x sg13g2_mux2_1 | 399.17 | 0.49 |
