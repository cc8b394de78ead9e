# Monte Carlo: CLK->Z delay, function and UNG under the kit's variation (`make mc`)

**Measured on the first 16:1 circuit** (the phase-long pull-up pulse, evaluating on CLK rising: cidra_sspd_mux16_x1 as committed up to 7086c57, now the acceptance study's "SSPD, first circuit"); the self-timed 16:1 of issue 18 has not been through the Monte Carlo yet (issue 21), so these rows describe the earlier cell. cidra_dmux16 is unchanged.

Cells cidra_sspd_mux16_x1, cidra_dmux16 (Magic-extracted), corner typ (1.20 V, 25 C); N = 500 samples per cell and population, seed 1234 (sample k: the k-th integer of numpy default_rng(seed), given to ngspice as `.option seed=`; the same seeds in every cell and population).

Method (cidra/study/mc.py): each sample runs three benches, each its own ngspice: the Liberty CLK->Z arc (charlib Mux.arc via measure.delays, CLK slew 0.0966 ns, load 0.0234 pF; footless fall = precharge from CLK falling); a 5-cycle function run (dynsim, 2 sg13g2_inv_1 loads: 1 and 0 through S0, 1, 0 and a held 1 through the last select; fail = wrong Z 40 ps before CLK falls); one measure.output_noise run at Vn = 0.4564 V (the sizing loop's UNG target, lib/sizing.json loop.target_ung_V); UNG fail = output noise > Vn. A bench that cannot finish counts as a failure of its measure (column errors).

Populations, from the kit's cornerMOSlv.lib: **local** = `mos_tt_mismatch` (per-device agauss on delvto, factuo, w, l; the kit inverter loads vary too); **global** = `mos_tt_stat` (one draw of the global PSP parameters per sample); **combined** = both: the `mos_tt_stat` section read at run time with its `sg13g2_moslv_mod.lib` include replaced by the two mismatch includes of `mos_tt_mismatch`, written to a temporary folder (no kit text in the repository). It ran cleanly, so it is reported: local and global are what the kit offers separately; a die sees both.

| cell | population | N | rise ps mean / sigma / min / max | fall ps mean / sigma / min / max | function fail | UNG fail | errors | output noise at Vn, mean / max V |
|---|---|---|---|---|---|---|---|---|
| cidra_sspd_mux16_x1 | nominal (mos_tt) | 1 | 464.9 | 555.3 | 0/1 (0.0 %) | 0/1 (0.0 %) | 0 | 0.0109 |
| cidra_sspd_mux16_x1 | local | 500 | 465.5 / 8.1 / 443.4 / 489.8 | 555.7 / 9.9 / 528.6 / 584.9 | 0/500 (0.0 %) | 0/500 (0.0 %) | 0 | 0.0263 / 0.1565 |
| cidra_sspd_mux16_x1 | global | 500 | 465.8 / 30.0 / 349.5 / 555.4 | 556.0 / 29.9 / 463.1 / 637.5 | 0/500 (0.0 %) | 144/500 (28.8 %) | 0 | 0.3255 / 1.1999 |
| cidra_sspd_mux16_x1 | combined | 500 | 465.8 / 31.6 / 337.2 / 549.1 | 555.0 / 31.5 / 461.8 / 642.2 | 0/500 (0.0 %) | 147/500 (29.4 %) | 0 | 0.3324 / 1.1999 |
| cidra_dmux16 | nominal (mos_tt) | 1 | 233.7 | 280.7 | 0/1 (0.0 %) | 1/1 (100.0 %) | 0 | 0.4599 |
| cidra_dmux16 | local | 500 | 233.5 / 4.7 / 221.1 / 249.2 | 280.6 / 6.2 / 259.8 / 299.9 | 0/500 (0.0 %) | 288/500 (57.6 %) | 0 | 0.4951 / 0.9950 |
| cidra_dmux16 | global | 500 | 234.5 / 16.3 / 189.4 / 286.2 | 281.1 / 15.0 / 235.5 / 323.0 | 0/500 (0.0 %) | 265/500 (53.0 %) | 0 | 0.5951 / 1.2000 |
| cidra_dmux16 | combined | 500 | 234.3 / 16.9 / 189.7 / 290.2 | 281.4 / 15.8 / 238.7 / 329.1 | 0/500 (0.0 %) | 270/500 (54.0 %) | 0 | 0.6061 / 1.2000 |

![CLK->Z delay histograms](mc.png)

Seed check (measured, cidra_dmux16): delvto of the DUT's first NMOS in the arc deck and in the function deck, seeds 1234, 1234 again and 1235. Same seed repeats the draw: yes; another seed changes it: yes; both benches of a sample draw the same value: yes.

| population | bench | seed | delvto mV |
|---|---|---|---|
| local | arc | 1234 | -9.1238 |
| local | function | 1234 | -9.1238 |
| local | arc | 1234 | -9.1238 |
| local | function | 1234 | -9.1238 |
| local | arc | 1235 | +3.3871 |
| local | function | 1235 | +3.3871 |
| combined | arc | 1234 | +16.2781 |
| combined | function | 1234 | +16.2781 |
| combined | arc | 1234 | +16.2781 |
| combined | function | 1234 | +16.2781 |
| combined | arc | 1235 | -9.2190 |
| combined | function | 1235 | -9.2190 |

Wall time 3601 s on 8 cores (8 ngspice worker processes).
