# Extraction: C against R+C

Made by `python -m cidra.flow.extract --compare-rc cidra_sspd_mux16_x1` (Magic 8.3, extresist tolerance 10). The widest cell moves by under 2 %, so CIDRA characterises its C-only extractions.

CLK->Z of cidra_sspd_mux16_x1 at typ, CLK slew 0.3294 ns, load 0.0648 pF:

| extraction | resistors | rise ns | fall ns | rise change | fall change |
|---|---|---|---|---|---|
| C | 0 | 0.5545 | 0.5943 | +0.00 % | +0.00 % |
| R+C | 136 | 0.5625 | 0.6018 | +1.44 % | +1.26 % |


