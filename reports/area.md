# Area: CIDRA muxes against the kit's mux4/mux2 tree (one output bit)

| cell | inputs | width um | area um2 | kit tree | tree area um2 | CIDRA / tree |
|---|---|---|---|---|---|---|
| cidra_dmux8 | 8 | 11.04 | 41.73 | 2 x sg13g2_mux4_1 + 1 x sg13g2_mux2_1 | 94.35 | 0.44 |
| cidra_dmux16 | 16 | 18.24 | 68.95 | 5 x sg13g2_mux4_1 | 190.51 | 0.36 |
