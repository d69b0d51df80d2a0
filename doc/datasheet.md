# snelltune datasheet

Engineering note. Tunable 2 MHz fifth-order Butterworth Gm-C low-pass, IHP SG13G2, sg13_hv devices,
3.0 to 3.6 V, -40 to 85 C. One I or Q path of a zero-IF sub-GHz receiver's baseband.

**Sources of this note.** The transistor figures are those of the README's results table: `.ci/run`
on a clean clone, `signoff run` of each configuration in `signoff/`, whole, every leaf cell (gm,
cmfb, bias, tdac) and bq_hq simulated from its extracted layout; lp1 and bq_lq are SPICE levels
(`spice/`) made of the extracted gm and cmfb. Figures beyond that table come from `doc/review.md`
and `doc/failures.md`, each with its run named there. The model's figures and the curves come from
`signoff run signoff/snelltune.toml` in the working tree (every drawn cell extracted), its model
and tune benches, then `make records plots`. Each figure names its netlist (schematic, extracted or
model) and its bench.

## The IP

snelltune filters a differential baseband signal with a fifth-order Butterworth low-pass whose -3 dB
cutoff a 6-bit code sets: about 0.85 to 3.39 MHz at typical (tune bench, tt, extracted), and 2.0 MHz
±3 % at every corner at that corner's best code (27 at tt, 37 at ss_cold, 7 at ff_hot). Ten equal
transconductors (`gm`) are tuned together through an unbalanced current mirror,
Gm = 2·a_i/R_S' with a_i = 1 + R_T·sqrt(K/I_B)·(I_T − I_T0) and R_S' = R_S + 2/gm1; a binary-weighted
DAC (`tdac`) makes I_T = code × 0.5 uA from a 10 uA reference, and `bias` makes the fixed counter
current I_T0 = 14 uA, the tails and the cascode gates. The sections run single pole (`lp1`), then
the Q 1.62 biquad (`bq_hq`), then the Q 0.62 biquad (`bq_lq`), with floating cap_cmim integrating
capacitors and one differential-difference CM feedback amplifier (`cmfb`) on each of the five
integrator node pairs. There is no logic and no trim: the code is held on pins. The filter draws
5.74 mW at 3.3 V (power bench, tt, extracted). Drawn so far: gm (11,904 um²), cmfb (854 um²), bias
(9,602 um²), tdac (25,810 um²) and bq_hq (289.9 × 374.6 um, 0.109 mm²); lp1 and bq_lq are not drawn,
so there is no figure for the whole filter's area.

## Pins and bias

Subcircuit `snelltune` (`spice/snelltune.spice`): `inp inn outp outn d5 d4 d3 d2 d1 d0 iref vcm vdd
vss`. The benches' outside world is `benches/fixture.inc`; nothing outside it was run.

| Pin | Kind | What it needs, and what was run |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V (3.3 V typical); 5.74 mW at tt, about 1.74 mA with the reference current |
| vss | ground | substrate, and the body of every rhigh resistor |
| iref | current in | 10 uA into the pin, sunk by a diode-connected NMOS in `bias` (two 4u/4u fingers); the fixture feeds it from vdd (10 uA, 100 MΩ across). Every current in the filter is a copy of it; an iref error was not run |
| d5..d0 | static code in | d5 is the MSB; high = vdd, low = vss, each the gate of a minimum NMOS switch (w=1u l=0.45u) in `tdac`; driven through 1 kΩ in the benches; I_T = code × 0.5 uA (0 to 31.5 uA). Held static: a code change during operation was not run |
| inp, inn | differential input | gates of lp1's Gm1 input pair (PMOS, no DC input current); input CM VDD/2, from a 1 kΩ differential source (500 Ω a leg) in every bench; no other input CM was run. Rated signal: 100 mV peak differential (thd row) |
| outp, outn | differential output | bq_lq's output integrator node (high impedance; CM held at vcm by its cmfb). Load 2 pF a side, counted in bq_lq's C2 (1 pF differential); a different or resistive load was not run and moves that section's f0 and Q |
| vcm | reference out | VDD/2 from an rppd divider in `bias` (2 × 62 kΩ, about 27 uA at 3.3 V), the CM reference of all five loops; it drives gates only and is left open in the filter benches: do not load it |

The internal bias bus (vtp vtn vfp vfn vbp vcp vcn vbn vcm) and each line's reference device are in
`doc/interfaces.md`.

## Rows

Limits are the specification's locked rows (`signoff/snelltune.limits.toml`, judged in
`signoff/snelltune.toml`) and the project's own rows (`signoff/snelltune.toml`, `signoff/gm.toml`,
`signoff/cmfb.toml`, `signoff/bq_hq.toml`). Each row is taken at its corner's best code. Corners: tt
(3.3 V, 27 C); ss_cold (ss, rhigh and MIM wcs, 3.0 V, -40 C); ff_hot (ff, rhigh and MIM bcs, 3.6 V,
85 C). "Worst" is the corner nearest the limit. Mismatch rows: 30 fixed-seed samples at tt, code 27;
a 30-sample sigma is itself uncertain by about ±13 %. "Extracted" means every drawn cell from its
extracted layout, as above.

| Row | Limit | Typical (tt) | Worst | Corner | Status | Source: netlist; bench |
|---|---|---|---|---|---|---|
| **Specification** | | | | | | |
| cutoff, MHz | 1.94 to 2.06 | 2.008 | 1.980 | ss_cold | met | extracted; tune |
| thd, dBc (100 mV pk diff., 200 kHz) | ≤ -40 | -52.9 | -45.2 | ff_hot | met | extracted; thd |
| noise, mV rms (10 kHz to 2 MHz, input-referred) | ≤ 0.8 | 0.310 | 0.410 | ss_cold | met | extracted; noise (.noise) |
| offset sigma, mV | ≤ 8 | 17.2 | — | tt only | **missed: out of reach** (pending; best figure 17.2 mV, 17.4 mV over 300 samples at code 26) | extracted; offset |
| cutoff_spread, sigma/mean | ≤ 0.015 | 0.0114 | — | tt only | met | extracted; spread |
| cmfb_pm, deg (every CM loop) | ≥ 55 | 56.9 | 56.1 | ff_hot | met | extracted; cmloop |
| power, mW | ≤ 12 | 5.74 | — | tt only | met | extracted; power |
| function_tt, dB (200 kHz tone gain) | -1 to 1 | -0.03 | — | tt only | met | extracted; filter |
| function, dB (200 kHz over 6 MHz) | ≥ 40 | 48.5 | 46.5 | ss_cold | met | extracted; filter |
| startup, us | ≤ 20 | 1.62 | 1.96 | ff_hot | met | extracted; startup |
| model_cutoff, % (model against transistors) | ≤ 3 | 0.35 | 0.44 | ss_cold | met | model and extracted; model |
| model_noise, % (model against transistors) | ≤ 20 | 2.4 | 3.2 | ss_cold | met | model and extracted; model |
| range_low (stretch), MHz | ≤ 1.0 | 0.850 | — | tt only | met | extracted; tune |
| range_high (stretch), MHz | ≥ 3.5 | 3.394 | — | tt only | missed (stretch, gates nothing) | extracted; tune |
| stopband (stretch), dB at 6 MHz | ≥ 44 | 48.1 | 46.1 | ss_cold | met | extracted; tune |
| **Project, signoff/snelltune.toml** | | | | | | |
| shape, dB (peaking over ideal) | ≤ 1 | 0.29 | 0.76 | ff_hot | met | extracted; tune |
| integrator_phase, deg at 2 MHz | -1.5 to 1.5 | -0.29 | -1.46 (+1.42 at ss_cold) | ff_hot | met | extracted gm, bias, tdac; gm_cell |
| cmfb_replica_pm, deg | ≥ 55 | 58.2 | 56.6 | ss_cold | met | extracted cmfb, bias; cmfb_cell |
| tdac_monotonic (1 = yes) | 1 | 1 | 1 | every corner | met | extracted tdac, bias; tdac_cell |
| tdac_error, % | ≤ 1 | 0.43 | 0.48 | ff_hot | met | extracted tdac, bias; tdac_cell |
| **Drawn cells (kind analog: DRC zero, LVS match)** | | | | | | |
| gm_integrator_phase, deg (signoff/gm.toml) | -1.5 to 1.5 | -0.29 | -1.46 (+1.42 at ss_cold) | ff_hot | met | extracted gm, bias, tdac; gm_cell |
| cmfb_replica_pm, deg (signoff/cmfb.toml) | ≥ 55 | 58.2 | 56.6 (59.3 at ff_hot) | ss_cold | met | extracted cmfb, bias; cmfb_cell |
| bq_hq_f0, MHz (signoff/bq_hq.toml) | 1.94 to 2.06 | 2.006 | 2.019 (2.009 at ff_hot) | ss_cold | met | extracted bq_hq, gm, cmfb, bias, tdac; bq_hq_ac |
| bq_hq_q (signoff/bq_hq.toml) | 1.327 to 1.909 | 1.690 | 1.840 (1.510 at ss_cold) | ff_hot | met | extracted bq_hq, gm, cmfb, bias, tdac; bq_hq_ac |

The offset row is out of reach for this cell after analysis and three recorded attempts
(`doc/failures.md`, "The offset redesign"): it stays printed as unmet with its best figure on
`signoff/pending`, and the decision on it is the specification owner's. Its split by device group is
in `doc/review.md` (R2, R10). The model rows are the absolute difference of the model's figure from
the transistors' at the same corner and code.

Outside CI, `make crossings` ran the tune, gm_cell, cmfb_cell, tdac_cell and bq_hq_ac benches at the
four crossings of the specification's ranges (`doc/crossings.md`): every binding and project row
met there; the stretch range rows, locked at tt only, read outside their limits at some crossings
(for example range_low 1.76 MHz at ff, 85 C, 3.0 V). The other filter benches (thd, noise, offset,
spread, cmloop, power, filter, startup) were not run at the crossings.

## Model

`snelltune/model.py` predicts the filter from its cells' parameters, which the model bench
(`snelltune/model_bench.py`, decks `benches/model/`) simulates at each corner of the sign-off run on
the run's netlists (every drawn cell extracted): the tdac's I_T at its bit codes; one gm cell
loaded as in the filter (Gm against I_T from 0.25 to 32 uA, Gm(f) from 10 kHz to 50 MHz fitted with
two zeros and two poles, r_out, the DC transfer's third- and fifth-order terms, the input-referred
noise density fitted as white plus 1/f, and its offset and Gm sensitivity to each device's
threshold, current factor and resistor length, with the kit's mismatch coefficients); and each
integrator node's total capacitance from the nodes' impedance matrix in the whole filter. The same
bench runs the whole filter's AC and .noise at the model's best code for the two rows. Netlist:
model, with its parameters from extracted cells; run: `signoff run signoff/snelltune.toml`.

| Corner | Best code | fc, MHz (transistors) | THD, 100 mV pk, 200 kHz, dBc | IM3, two tones of 50 mV pk at 0.9 and 1.1 MHz, dBc | Noise, 10 kHz to 2 MHz, mV (transistors) | Offset sigma, mV | Cutoff sigma/mean |
|---|---|---|---|---|---|---|---|
| tt | 27 | 2.015 (2.008) | -53.0 | -48.1 | 0.303 (0.310) | 17.0 | 0.0093 |
| ss_cold | 37 | 1.989 (1.981) | -64.8 | -60.6 | 0.397 (0.410) | (23.3) | (0.0091) |
| ff_hot | 7 | 2.013 (2.010) | -45.3 | -39.8 | 0.239 (0.243) | (13.6) | (0.0097) |

The bench runs the sensitivities at tt alone, the corner of the mismatch rows; the figures in
brackets come from one earlier run of the model bench with them at every corner (`signoff run
signoff/snelltune.toml` on the working tree that became commit fd51cbb). Against the transistors: THD -52.9, -65.4, -45.2 dBc (thd bench); offset sigma 17.2 mV at tt
(offset bench, 30 samples, code 27), the model's 17.0 mV checked once against it; cutoff
sigma/mean 0.0114 at tt (spread bench), against the model's 0.0093, which leaves out the bias and
tdac cells' mismatch (common to all ten cells), the MIMs' and the MOS width and length terms. The
model's cutoff at codes 0 and 63 lies within 2.6 % of the tune bench's at every corner, and its
peaking at the best code within 0.03 dB (`doc/model_records.md`). The model is weakly nonlinear:
distortion is not fed back through the sections, so its THD above about 200 mV pk is an estimate.

Model cell parameters at tt (model bench): Gm 86.9 uS at I_T = 13.5 uA (code 27), r_out 288 Mohm,
g3 -77 uA/V³, white noise 55 nV/sqrt(Hz) with a 1/f corner at 106 kHz, one cell's offset sigma
5.4 mV and Gm sigma 0.97 %; node capacitances 7.11 (lp1), 11.72 and 4.24 (bq_hq n1, n2), 4.44 and
11.22 pF (bq_lq n1, n2 with the 2 pF a side load).

Records too long for CI come from the model (`make records`, from a finished run's model.json of
each corner): THD and IM3 against amplitude, the response at every code, and two tones of up to
500 mV pk at 6 and 10.5 MHz whose product falls in band; the summary, misses included, is
`doc/model_records.md` (THD reaches -40 dBc at 150 mV pk at ff_hot; at ff_hot the codes from 26 up
peak by more than 1 dB).

## Curves

Drawn by `doc/plots.py` (`python3 doc/plots.py RUN_DIR doc`, with RUN_DIR a signoff run's spec
folder, such as `build/signoff/snelltune/spec`, and the model's THD table `--thd`). Each picture
names its run at its foot; the four below come from `signoff run signoff/snelltune.toml` on every
drawn cell extracted, then `make plots`.

![response at codes 0, best and 63](response_codes.png)
![cutoff against code](fc_vs_code.png)
![noise density](noise_density.png)
![THD against amplitude](thd_amplitude.png)

- `doc/response_codes.png`: |H| of v(outp,outn) at codes 0, best and 63. Tune bench, tt, extracted.
- `doc/fc_vs_code.png`: the cutoff at every code, with the cutoff row's 1.94 to 2.06 MHz band shaded.
  Model bench, tt, ss_cold, ff_hot; model.
- `doc/noise_density.png`: input-referred noise density, model and transistors. Model bench, tt;
  model and extracted.
- `doc/thd_amplitude.png`: THD against input amplitude at 200 kHz, with the -40 dBc limit. Model, tt,
  ss_cold, ff_hot.

![bq_hq layout](bq_hq_layout.png)

`doc/bq_hq_layout.png`: the drawn bq_hq (`layout/bq_hq.tcl`, Magic; picture by `layout/png.py`,
`make layout-png`): four gm cells, two cmfb at the top, C1 and C2 below as one common-centroid array
of an 11.86 um unit cap_cmim (25 + 25 units for C1's anti-parallel halves, 8 + 8 for C2's) in a ring
of dummy units.

## Changes from the 180 nm original

The original is "Enhanced wide range tunable CMOS transconductor for signal processing" (Bonteanu
and Cracan): the transconductor of its sections 2 and 3 and the filter of its section 7, simulated
on a 180 nm CMOS process (section 9). What snelltune keeps: the unbalanced-mirror tuning law (section
2, eq. 8), the degenerated input pair with cascoded PMOS output mirrors (section 3), the phase-delay
capacitor C_C (section 4), the original's Gm of 92 uS at its 2 MHz point and its section values as
the starting point (section 7, Table 1: 91.96 uS; 7.31 pF; 11.82 and 4.51 pF; 4.51 and 11.82 pF),
and the section order single pole, high Q, low Q, which the original found best for noise and
distortion (sections 7 and 10). What changes, each with its reason:

1. **Devices: sg13_hv at 3.0 to 3.6 V, -40 to 85 C.** The receiver's supply and the kit on hand. The
   input pair is PMOS (sg13_hv_pmos 56u/0.7u, ng=8, body at its own source for headroom): the kit's
   hv PMOS mismatch is 4.5 mV·um against the hv NMOS's 7 mV·um, and its flicker noise is lower. The
   CM level is VDD/2 so that the stacks fit at 3.0 V; codes 0 and 63 simulate at every corner and
   crossing (doc/review.md, R7).
2. **rhigh for R_S and R_T.** The kit's high-sheet poly: R_S = 11.5 kΩ (3u/25u), R_T = 15.2 kΩ
   (2u/22u), sized with the kit's mismatch for a cutoff spread of 1.14 % against 1.5 % (spread bench,
   tt, extracted). rhigh moves with its corners and with temperature (R_S ×1.44 at ss_cold, ×0.66
   at ff_hot: scratch gm-cell runs, doc/design_review.rst); the tuning term is a resistor ratio and
   barely moves, so the code range covers the corners (best codes 7 to 37 over corners and
   crossings). The original
   degenerates its pair with R_S1 and R_S2 (section 5); here one R_S lies between two split-tail
   sources and carries no DC, so its mismatch makes no offset, and Gm = 2·a_i/R_S' rather than the
   original's a_i/R_S (section 3, eq. 12; doc/review.md, R3). Against the original's R_S = 100 kΩ and
   gm1 = 20 uS at its 2 MHz point (section 6), R_S' is 21.2 kΩ with gm1 = 207 uS. The original refers its
   tune sources' noise to the input through (1 + g_m1·R_S)/g_m1, 150 kΩ (section 6, eq. 34); here a
   current into D refers through R_S'/2, 10.6 kΩ (doc/review.md, offset table): a factor of about 200
   in noise power before the tune devices' own g_m (arithmetic; item 4).
3. **cap_cmim integrating capacitors, floating, in anti-parallel halves.** A floating capacitor takes
   a quarter of the MIM area of grounded ones; splitting it into two halves, each with its bottom
   plate on the other node, puts equal bottom-plate parasitics on both nodes. The values are not
   Table 1's: each section's MIMs were set from its measured node totals (gates, outputs, wiring,
   and at bq_lq's output the 2 pF load), keeping the node totals at 21:8 for Q = 1.620 and 0.618;
   bq_hq's unit MIM was set again from its extracted nodes (11.86 um, f0 2.006 MHz at tt;
   doc/failures.md, "Drawn cells"). The planted fault `tests/faults/bq_hq_cap_swap.patch` (C1's halves
   no longer anti-parallel) must fail LVS.
4. **Tune sources scaled for noise.** In the original the tune sources dominate the transconductor's
   noise (section 6, eq. 36, with g_mtp = 130 uS and g_mtn = 220 uS at I_T = 12.5 uA: 260 fV²/Hz by
   its analysis, eq. 37; about 450 fV²/Hz simulated, section 9), and the original's conclusion names
   the scaling of the I_T source transistors as the way to lower it (section 10). Here the tune
   devices are long, high-overdrive devices: tp and fp 12u/12u, fn 16u/12u, tn 32u/24u. Result:
   0.310 mV tt, 0.410 mV ss_cold, 0.243 mV ff_hot against 0.8 mV (noise bench, extracted). The tune
   devices that feed G still lead (fn 26 %, tp 13.6 % of the noise power at tt, schematic .noise of
   the first cut; doc/review.md, R5). For scale, by arithmetic only: the original's filter input
   noise of about 6 pV²/Hz past its 1/f corner (section 9) would integrate to about 3.5 mV rms over
   10 kHz to 2 MHz.
5. **Added CMFB, one differential-difference amplifier a node.** The original's text (sections 3 and
   7) names no common-mode control; a fully differential Gm-C filter's integrator nodes are high
   impedance and need their CM held. Each of the five node pairs has one `cmfb`: pair A compares vp,
   pair B vn, each with vcm, into a diode-connected NMOS whose gate `ctl` drives the cascoded 2u/2u CM
   trims of every gm on that node (2.5 uA each at balance, 1.25 to 3.75 uA over the trim's span,
   against 15 uA of output DC). The node itself is the dominant CM pole, with no capacitor on ctl.
   Each output carries the difference of two copies of a_i²·I_B, so its DC balances by construction
   at every code and the trim covers only mismatch. Phase margin 56.1° worst (cmloop bench, ff_hot,
   extracted); start-up 1.96 us worst (startup bench, ff_hot, extracted).
6. **Bidirectional tuning from a 6-bit code.** The original tunes one way from the balanced mirror
   (section 2, eq. 8: a_i ≥ 1 for I_T ≥ 0), with a continuous tune current of 1 to 25 uA (Table 2),
   2 MHz at I_T = 12.5 uA (Table 1) and a cutoff range of 2 MHz ±90 % (section 9). Here I_T = code ×
   0.5 uA from pins, and a fixed counter current I_T0 = 14 uA (28 LSB) flows the other way through
   R_T, so a_i = 1 + R_T·sqrt(K/I_B)·(I_T − I_T0): below and above 1, balanced near code 28. Reasons:
   the rhigh corners move the fixed part 2/R_S' both ways, so the code must reach both ways (tt range
   0.850 to 3.394 MHz; best codes 7 to 37); at a_i ≈ 1 R_T carries no DC, so its mismatch makes no
   offset and the output DC is I_B; the specification asks for a code on pins with no logic. The tune
   references in `bias` and `tdac` are drawn as two fingers like the gm's copies, so that Gm rises
   at every code and corner (copy error 0.43 % tt, 0.48 % ff_hot; tdac_cell bench, extracted).
7. **The phase-delay capacitor C_C, as two cross-coupled halves.** In the original C_C's zero is
   z = 1/(2·C_C·R_S) (section 4, eq. 15), a lead across R_S. Here the lag before C_C is nearly flat
   over the corners, while a C_C across R_S leads as R_S²·C_C/R_S' (×1.9 at ss_cold, ×0.46 at
   ff_hot): no value held ±1.5° at all three corners. C_C is two 15.5u × 15.5u halves, from each
   side's source node to the other side's input (bottom plate on the input); each half's current
   splits between the sources as R_S to R_S', so the lead goes as R_S·C_C (×1.71, ×0.54) and fits the
   flat lag: -0.29°, +1.42°, -1.46° at 2 MHz (gm_cell bench, tt, ss_cold, ff_hot, extracted). The
   planted fault `tests/faults/gm_no_cc.patch` (C_C left out) must fail the integrator_phase row.
8. **Cascoded NMOS outputs.** M7 and M7' and the CM trims are cascoded on vcn (8u/2u, 2u/2u), in
   addition to the original's cascoded PMOS mirrors, for Gm·r_out (23,350 at tt on the extracted
   gm; doc/review.md, R6) and the integrator's phase.
9. **Changes made for offset (doc/failures.md, "The offset redesign").** The first cut read 21.1 mV
   (tt, 30 samples, schematic); its split by device group put the mirror group M3/M7/M7' at 12.4 mV
   and the others at 8.7 mV together. Kept: the split tails with R_S between them and the balanced
   best code (items 2 and 6); tn (32u/24u) and the fixed CM source (8u/6u) at four times the area;
   C_C as cross-coupled halves (item 7). Tried and dropped: area wherever a node could take it (15.1
   mV, schematic, but -2.83° at ff_hot) and cross-coupled feed-forward capacitors into D (a lag, not a
   lead: -3.52° at ff_hot). Best figure 17.2 mV (tt, code 27, 30 samples, extracted); 8 mV needs the
   mirror group at 6 to 12 times its area, 4 to 8° more lag against a ±1.5° window.
