# Sizing loop result (`make size`)

Target UNG 0.4564 V (typ), tolerances 0.005 V and 2 %; last run `--cell mux16` (cidra_dmux16 and the two 16:1 SSPD muxes re-sized, the other rows from the run before), wall time 105 s on 5 cores (the muxes in parallel). Logs: `<cell>.tsv`.

| cell | keeper ratio | M1 um | rise ps | fall ps | UNG V | energy fJ/cycle | decap (droop mV) | step 1 | step 2 | iterations | s/iteration |
|---|---|---|---|---|---|---|---|---|---|---|---|
| cidra_dmux16 | 7.03 % | - | 234 | 281 | 0.4564 | 19.2 | 2 x cidra_decap_16 (48.1) | converged | n/a (footless: no M1) | 1 | 4.7 |
| cidra_dmux32 | 18.12 % | - | 350 | 377 | 0.4541 | 32.1 | 4 x cidra_decap_16 (50.4) | converged | n/a (footless: no M1) | 4 | 39.5 |
| cidra_dmux8 | 1.01 % | - | 200 | 244 | 0.4646 | 17.0 | 1 x cidra_decap_16 (45.6) | met at the range end (the smallest size already beats the target) | n/a (footless: no M1) | 2 | 9.9 |
| cidra_sspd_mux16_x1 | 1.01 % | 0.76 | 359 | 432 | 0.4928 | 55.1 | 1 x cidra_decap_16 (52.8) | met at the range end (the smallest size already beats the target) | contention-limited: a wider M1 lifts DYN1 above 0.4 VDD against a held 1; fall - rise = +20.2 % | 8 | 9.2 |
| cidra_sspd_mux16_x2 | 1.01 % | 0.81 | 327 | 409 | 0.4904 | 60.5 | 1 x cidra_decap_16 (52.1) | met at the range end (the smallest size already beats the target) | contention-limited: a wider M1 lifts DYN1 above 0.4 VDD against a held 1; fall - rise = +24.9 % | 7 | 9.2 |
| cidra_sspd_mux32_x1 | 2.03 % | 0.49 | 544 | 647 | 0.4600 | 67.4 | 3 x cidra_decap_16 (51.1) | converged | contention-limited: a wider M1 lifts DYN1 above 0.4 VDD against a held 1; fall - rise = +18.8 % | 9 | 68.8 |
| cidra_sspd_mux32_x2 | 2.03 % | 0.5 | 497 | 631 | 0.4576 | 71.9 | 3 x cidra_decap_16 (51.0) | converged | contention-limited: a wider M1 lifts DYN1 above 0.4 VDD against a held 1; fall - rise = +26.9 % | 9 | 69.1 |
| cidra_sspd_mux8_x1 | 1.01 % | 0.45 | 464 | 517 | 0.5162 | 55.7 | none (59.5) | met at the range end (the smallest size already beats the target) | contention-limited: a wider M1 lifts DYN1 above 0.4 VDD against a held 1; fall - rise = +11.5 % | 8 | 19.9 |
| cidra_sspd_mux8_x2 | 1.01 % | 0.46 | 453 | 509 | 0.5209 | 60.3 | none (58.7) | met at the range end (the smallest size already beats the target) | contention-limited: a wider M1 lifts DYN1 above 0.4 VDD against a held 1; fall - rise = +12.3 % | 8 | 20.5 |
| cidra_dmux16 (equal UNG to cidra_sspd_mux16_x1) | 35.13 % | - | 268 | 282 | 0.4963 | 22.9 | - | converged | n/a (footless: no M1) | 5 | 3.7 |
| cidra_dmux32 (equal UNG to cidra_sspd_mux32_x1) | 21.41 % | - | 353 | 377 | 0.4553 | 32.4 | - | converged | n/a (footless: no M1) | 4 | 25.6 |
| cidra_dmux8 (equal UNG to cidra_sspd_mux8_x1) | 17.02 % | - | 194 | 230 | 0.5139 | 14.9 | - | converged | n/a (footless: no M1) | 4 | 5.2 |
