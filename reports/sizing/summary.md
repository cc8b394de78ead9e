# Sizing loop result (`make size`)

Target UNG 0.4564 V (typ), tolerances 0.005 V and 2 %; wall time 851 s on 8 cores (the muxes in parallel). Logs: `<cell>.tsv`.

| cell | keeper ratio | M1 um | rise ps | fall ps | UNG V | energy fJ/cycle | decap (droop mV) | step 1 | step 2 | iterations | s/iteration |
|---|---|---|---|---|---|---|---|---|---|---|---|
| cidra_dmux16 | 7.03 % | - | 234 | 281 | 0.4564 | 19.3 | 2 x cidra_decap_16 (48.1) | converged | n/a (footless: no M1) | 1 | 16.2 |
| cidra_dmux32 | 18.12 % | - | 350 | 377 | 0.4541 | 32.1 | 4 x cidra_decap_16 (50.4) | converged | n/a (footless: no M1) | 4 | 39.5 |
| cidra_dmux8 | 1.01 % | - | 200 | 244 | 0.4646 | 17.0 | 1 x cidra_decap_16 (45.6) | met at the range end (the smallest size already beats the target) | n/a (footless: no M1) | 2 | 9.9 |
| cidra_sspd_mux16_x1 | 1.01 % | 0.46 | 465 | 555 | 0.4834 | 58.7 | 1 x cidra_decap_16 (53.2) | met at the range end (the smallest size already beats the target) | contention-limited: a wider M1 lifts DYN1 above 0.4 VDD against a held 1; fall - rise = +19.5 % | 8 | 25.2 |
| cidra_sspd_mux16_x2 | 1.01 % | 0.48 | 452 | 540 | 0.4846 | 63.3 | 1 x cidra_decap_16 (52.8) | met at the range end (the smallest size already beats the target) | contention-limited: a wider M1 lifts DYN1 above 0.4 VDD against a held 1; fall - rise = +19.5 % | 8 | 25.8 |
| cidra_sspd_mux32_x1 | 2.03 % | 0.49 | 544 | 647 | 0.4600 | 67.4 | 3 x cidra_decap_16 (51.1) | converged | contention-limited: a wider M1 lifts DYN1 above 0.4 VDD against a held 1; fall - rise = +18.8 % | 9 | 68.8 |
| cidra_sspd_mux32_x2 | 2.03 % | 0.5 | 497 | 631 | 0.4576 | 71.9 | 3 x cidra_decap_16 (51.0) | converged | contention-limited: a wider M1 lifts DYN1 above 0.4 VDD against a held 1; fall - rise = +26.9 % | 9 | 69.1 |
| cidra_sspd_mux8_x1 | 1.01 % | 0.45 | 464 | 517 | 0.5162 | 55.7 | none (59.5) | met at the range end (the smallest size already beats the target) | contention-limited: a wider M1 lifts DYN1 above 0.4 VDD against a held 1; fall - rise = +11.5 % | 8 | 19.9 |
| cidra_sspd_mux8_x2 | 1.01 % | 0.46 | 453 | 509 | 0.5209 | 60.3 | none (58.7) | met at the range end (the smallest size already beats the target) | contention-limited: a wider M1 lifts DYN1 above 0.4 VDD against a held 1; fall - rise = +12.3 % | 8 | 20.5 |
| cidra_dmux16 (equal UNG to cidra_sspd_mux16_x1) | 24.70 % | - | 253 | 281 | 0.4822 | 21.3 | - | converged | n/a (footless: no M1) | 5 | 8.0 |
| cidra_dmux32 (equal UNG to cidra_sspd_mux32_x1) | 21.41 % | - | 353 | 377 | 0.4553 | 32.4 | - | converged | n/a (footless: no M1) | 4 | 25.6 |
| cidra_dmux8 (equal UNG to cidra_sspd_mux8_x1) | 17.02 % | - | 194 | 230 | 0.5139 | 14.9 | - | converged | n/a (footless: no M1) | 4 | 5.2 |
