# snelltune datasheet

Engineering note. Tunable 2 MHz fifth-order Butterworth Gm-C low-pass, IHP SG13G2, sg13_hv devices,
3.0 to 3.6 V, -40 to 85 C. One I or Q path of a zero-IF sub-GHz receiver's baseband.

**Sources of this note.** The transistor figures are those of the README's results table: `.ci/run`
on a clean clone of ee52b6f, `signoff run` of each configuration in `signoff/`, whole, every leaf cell (gm,
cmfb, bias, tdac) and bq_hq simulated from its extracted layout; lp1 and bq_lq are SPICE levels
(`spice/`) made of the extracted gm and cmfb. Figures beyond that table come from `doc/review.md`
and `doc/failures.md`, each with its run named there. The model's figures and the curves come from
`.ci/run` on a clean clone of c1ee6af (every drawn cell extracted; its model and tune figures are
the same as ee52b6f's), its model and tune benches, then `make records plots`. Each figure names its netlist (schematic, extracted or
model) and its bench.

## The IP

snelltune filters a differential baseband signal with a fifth-order Butterworth low-pass whose -3 dB
cutoff a 6-bit code sets: about 0.65 to 3.73 MHz at typical (tune bench, tt, extracted), and 2.0 MHz
±3 % at every corner at that corner's best code (32 at tt, 40 at ss_cold, 15 at ff_hot).
The best code depends on the die, the temperature, the supply and the reference current. A code
chosen once does not keep the cutoff within ±3 % over -40 to 85 C and 3.0 to 3.6 V, so the system
must choose it again when they move. Ten equal
transconductors (`gm`) are tuned together through an unbalanced current mirror,
Gm = 2·a_i/R_S' with a_i = 1 + R_T·sqrt(K/I_B)·(I_T − I_T0) and R_S' = R_S + 2/gm1; a binary-weighted
DAC (`tdac`) makes I_T = code × 0.5 uA from a 10 uA reference, and `bias` makes the fixed counter
current I_T0 = 16 uA (32 LSB), the tails and the cascode gates; each gm side copies both at 2:1.
The sections run single pole (`lp1`), then the Q 1.62 biquad (`bq_hq`), then the Q 0.62 biquad
(`bq_lq`), with floating cap_cmim integrating capacitors and one differential-difference CM
feedback amplifier (`cmfb`) on each of the five integrator node pairs. There is no logic and no
trim: the code is held on pins. The filter draws 11.66 mW at 3.3 V (power bench, tt, extracted).
Drawn so far: gm (31,078 um²), cmfb (854 um²), bias (9,689 um²), tdac (25,810 um²) and bq_hq
(392.7 × 574.8 um, 0.226 mm²); lp1 and bq_lq are not drawn, so the whole filter's area is an
estimate from the drawn cells: about 0.57 mm² of cells before the top's routing (README, Layout;
budget 0.65 mm²).

## Pins and bias

Subcircuit `snelltune` (`spice/snelltune.spice`): `inp inn outp outn d5 d4 d3 d2 d1 d0 iref vcm vdd
vss`. The benches' outside world is `benches/fixture.inc`; nothing outside it was run.

| Pin | Kind | What it needs, and what was run |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V (3.3 V typical); 11.66 mW at tt, about 3.53 mA with the reference current (12.94 mW at ss_cold and 10.06 mW at ff_hot, each at its best code: one power bench run outside CI, the row being stated at tt). Start-up (startup bench, tt, extracted): every integrator CM within 50 mV of vcm 6.90 us after the end of a 2 us ramp from 0 V, with the 10 uA reference, the code pins and the input CM at their final values from the start. The tune bus settles well after the CM, so the cutoff is not at its final value at the start-up time: a faster ramp or a reference that rises with the supply lengthens the start-up, and the filter must not be used until the tune bus has settled. |
| vss | ground | substrate, and the body of every rhigh resistor |
| iref | current in | 10 uA into the pin, sunk by a diode-connected NMOS in `bias` (two 4u/4u fingers); the fixture feeds it from vdd (10 uA, 100 MΩ across). Every current in the filter is a copy of it, and the cutoff moves with it: at ff_hot, 9 uA (10 % low) takes the best code from 15 to 16 (1.997 MHz; README, Margins: a scratch run of the tune bench, every drawn cell extracted). The best code depends on the die, the temperature, the supply and the reference current. A code chosen once does not keep the cutoff within ±3 % over -40 to 85 C and 3.0 to 3.6 V, so the system must choose it again when they move. |
| d5..d0 | static code in | d5 is the MSB; high = vdd, low = vss, each the gate of a minimum NMOS switch (w=1u l=0.45u) in `tdac`; driven through 1 kΩ in the benches; I_T = code × 0.5 uA (0 to 31.5 uA), each gm side twice that. Held static: a code change during operation was not run. The best code depends on the die, the temperature, the supply and the reference current. A code chosen once does not keep the cutoff within ±3 % over -40 to 85 C and 3.0 to 3.6 V, so the system must choose it again when they move. |
| inp, inn | differential input | gates of lp1's Gm1 input pair (PMOS, no DC input current) and the C_C MIMs on them (four a cell, each 2 × 30u × 17.15u); input CM VDD/2, from a 1 kΩ differential source (500 Ω a leg) in every bench; no other input CM was run. Rated signal: 100 mV peak differential (thd row) |
| outp, outn | differential output | bq_lq's output integrator node (high impedance; CM held at vcm by its cmfb). Load 2 pF a side, counted in bq_lq's C2 (1 pF differential); a different or resistive load was not run and moves that section's f0 and Q |
| vcm | reference out | VDD/2 from an rppd divider in `bias` (2 × 62 kΩ, about 27 uA at 3.3 V), the CM reference of all five loops; it drives gates only and is left open in the filter benches: do not load it |

The internal bias bus (vtp vtn vfp vfn vbp vcp vcn vbn vcm) and each line's reference device are in
`doc/interfaces.md`.

## Rows

Limits are the specification's locked rows (`signoff/snelltune.limits.toml`, judged in
`signoff/snelltune.toml`) and the project's own rows (`signoff/snelltune.toml`, `signoff/gm.toml`,
`signoff/cmfb.toml`, `signoff/bq_hq.toml`). Each row is taken at its corner's best code. Corners: tt
(3.3 V, 27 C); ss_cold (ss, rhigh and MIM wcs, 3.0 V, -40 C); ff_hot (ff, rhigh and MIM bcs, 3.6 V,
85 C). "Worst" is the corner nearest the limit. Mismatch rows: 30 fixed-seed samples at tt, code 32;
a 30-sample sigma is itself uncertain by about ±13 %. "Extracted" means every drawn cell from its
extracted layout, as above.

| Row | Limit | Typical (tt) | Worst | Corner | Status | Source: netlist; bench |
|---|---|---|---|---|---|---|
| **Specification** | | | | | | |
| cutoff, MHz | 1.94 to 2.06 | 2.010 | 2.017 | ss_cold | met | extracted; tune |
| thd, dBc (100 mV pk diff., 200 kHz) | ≤ -40 | -53.0 | -46.1 | ff_hot | met | extracted; thd |
| noise, mV rms (10 kHz to 2 MHz, input-referred) | ≤ 0.8 | 0.206 | 0.267 | ss_cold | met | extracted; noise (.noise) |
| offset sigma, mV | ≤ 8 | 5.15 (30 samples: a low draw; budget with the model's 6.02) | — | tt only | met | extracted; offset |
| cutoff_spread, sigma/mean | ≤ 0.015 | 0.0138 | — | tt only | met | extracted; spread |
| cmfb_pm, deg (every CM loop) | ≥ 55 | 82.6 | 81.2 (bq_lq n1) | ss_cold | met | extracted; cmloop |
| power, mW | ≤ 12 | 11.66 | — | tt only | met | extracted; power |
| function_tt, dB (200 kHz tone gain) | -1 to 1 | -0.02 | — | tt only | met | extracted; filter |
| function, dB (200 kHz over 6 MHz) | ≥ 40 | 47.0 | 47.0 | tt | met | extracted; filter |
| startup, us (every integrator CM within 50 mV of vcm, from the end of a 2 us supply ramp, with the 10 uA reference, the code pins and the input CM on from the start) | ≤ 20 | 6.90 | 6.93 | ss_cold | met | extracted; startup |
| model_cutoff, % (model against transistors) | ≤ 3 | 0.01 | 0.11 | ff_hot | met | model and extracted; model |
| model_noise, % (model against transistors) | ≤ 20 | 2.3 | 2.3 | tt | met | model and extracted; model |
| range_low (stretch), MHz | ≤ 1.0 | 0.655 | — | tt only | met | extracted; tune |
| range_high (stretch), MHz | ≥ 3.5 | 3.735 | — | tt only | met | extracted; tune |
| stopband (stretch), dB at 6 MHz | ≥ 44 | 46.7 | 46.7 | tt | met | extracted; tune |
| **Project, signoff/snelltune.toml** | | | | | | |
| shape, dB (peaking over ideal) | ≤ 1 | 0.16 | 0.24 | ff_hot | met | extracted; tune |
| tdac_monotonic (1 = yes) | 1 | 1 | 1 | every corner | met | extracted tdac, bias; tdac_cell |
| tdac_error, % | ≤ 1 | 0.43 | 0.50 | ff_hot | met | extracted tdac, bias; tdac_cell |
| **Drawn cells (kind analog: DRC zero, LVS match)** | | | | | | |
| gm_integrator_phase, deg (signoff/gm.toml) | -1.5 to 1.5 | +0.12 | +0.53 (-0.52 at ff_hot) | ss_cold | met | extracted gm, bias, tdac; gm_cell |
| cmfb_replica_pm, deg (signoff/cmfb.toml) | ≥ 55 | 84.5 | 83.8 (84.9 at ff_hot) | ss_cold | met | extracted cmfb, bias; cmfb_cell |
| bq_hq_f0, MHz (signoff/bq_hq.toml) | 1.94 to 2.06 | 1.999 | 1.986 (1.996 at ff_hot) | ss_cold | met | extracted bq_hq, gm, cmfb, bias, tdac; bq_hq_ac |
| bq_hq_q (signoff/bq_hq.toml) | 1.327 to 1.909 | 1.595 | 1.619 (1.601 at ss_cold) | ff_hot | met | extracted bq_hq, gm, cmfb, bias, tdac; bq_hq_ac |

Every row of the filter is met; the start-up loop's locked rows (auto_cutoff_i, auto_cutoff_q and
the logic_* rows) are the specification's later work, not built yet (`signoff/pending`). The offset
row, out of reach for the first cell after three recorded attempts, is met by the k = 2 cell
(`doc/failures.md`, attempts 4 to 6): every width of the cell doubled at the same lengths, the power
row's budget taken for it (11.66 mW against 12), C_C moved onto the outputs' fixed CM paths so that
the mirror group could take the area its offset needs. The model rows are the absolute difference of
the model's figure from the transistors' at the same corner and code. The spread, 0.0138 against
0.015, lies within the 30-sample sigma's own uncertainty of its limit. The offset's 5.15 mV is a low
draw: the model's 6.02 mV (model bench, tt) lies 17 % above it, outside that uncertainty, and is the
figure to budget offset with.

Outside CI, `make crossings` ran the tune, gm_cell, cmfb_cell, tdac_cell and bq_hq_ac benches at the
four crossings of the specification's ranges (`doc/crossings.md`): every binding and project row
met there (cutoff 1.981 to 2.022 MHz, integrator phase -0.53 to +0.55°, best codes 15 to 40); the
stretch range rows, locked at tt only, read outside their limits at three crossings (range_low
1.48 MHz at ff, 85 C, 3.0 V). The other filter benches (thd, noise, offset, spread, cmloop, power,
filter, startup) were not run at the crossings. The CM loops at codes 0 and 63 (`make
cmloop-edges`, outside CI): 81.0° worst (ss_cold, bq_lq n1, code 0).

## Model

`snelltune/model.py` predicts the filter from its cells' parameters, which the model bench
(`snelltune/model_bench.py`, decks `benches/model/`) simulates at each corner of the sign-off run on
the run's netlists (every drawn cell extracted): the tdac's I_T at its bit codes; one gm cell
loaded as in the filter (Gm against I_T from 0.25 to 32 uA, Gm(f) from 10 kHz to 50 MHz fitted with
three zeros and four poles, r_out, the DC transfer's third- and fifth-order terms, the input-referred
noise density fitted as white plus 1/f, and its offset and Gm sensitivity to each device's
threshold, current factor and resistor length, with the kit's mismatch coefficients); and each
integrator node's total capacitance and loss from the nodes' impedance matrix in the whole filter. The same
bench runs the whole filter's AC and .noise at the model's best code for the two rows. Netlist:
model, with its parameters from extracted cells; run: `signoff run signoff/snelltune.toml`.

| Corner | Best code | fc, MHz (transistors) | THD, 100 mV pk, 200 kHz, dBc | IM3, two tones of 50 mV pk at 0.9 and 1.1 MHz, dBc | Noise, 10 kHz to 2 MHz, mV (transistors) | Offset sigma, mV | Cutoff sigma/mean |
|---|---|---|---|---|---|---|---|
| tt | 32 | 2.010 (2.010) | -53.3 | -48.6 | 0.201 (0.206) | 6.02 | 0.0034 |
| ss_cold | 40 | 2.019 (2.017) | -63.3 | -58.8 | 0.261 (0.267) | (tt only) | (tt only) |
| ff_hot | 15 | 2.014 (2.016) | -46.5 | -41.6 | 0.160 (0.164) | (tt only) | (tt only) |

The bench runs the sensitivities at tt alone, the corner of the mismatch rows. Against the
transistors: THD -53.0, -63.0, -46.1 dBc (thd bench); offset sigma 5.15 mV at tt (offset bench, 30
samples, code 32) against the model's 6.02 mV; cutoff sigma/mean 0.0138 at tt (spread bench)
against the model's 0.0034, which leaves out the bias and tdac cells' mismatch (common to all ten
cells), the MIMs' and the MOS width and length terms: the model is no stand-in for the spread row.
Near the best code the model holds (its cutoff within 0.11 %, its peaking at the best code within
0.02 dB of the tune bench's); at codes 0 and 63 its cutoff lies 4 to 18 % from the tune bench's
(`doc/model_records.md`): it takes the nodes' capacitances and losses at the best code for every
code. The model is weakly nonlinear: distortion is not fed back through the sections, so its THD
above about 200 mV pk is an estimate.

Model cell parameters at tt (model bench): Gm 179.7 uS at I_T = 16.0 uA (code 32), r_out 203 Mohm,
g3 -162 uA/V³, white noise 38.8 nV/sqrt(Hz) with a 1/f corner at 27 kHz, one cell's offset sigma
1.90 mV and Gm sigma 0.37 %; node totals 14.81 (lp1), 25.69 and 7.89 (bq_hq n1, n2), 9.50 and 21.78
pF (bq_lq n1, n2 with the 2 pF a side load).

Records too long for CI come from the model (`make records`, from a finished run's model.json of
each corner): THD and IM3 against amplitude, the response at every code, and two tones of up to
500 mV pk at 6 and 10.5 MHz whose product falls in band; the summary, misses included, is
`doc/model_records.md` (THD reaches -40 dBc at 150 mV pk at ff_hot; no code peaks by more than 1 dB
at any corner).

## Curves

Drawn by `doc/plots.py` (`python3 doc/plots.py RUN_DIR doc`, with RUN_DIR a signoff run's spec
folder, such as `build/signoff/snelltune/spec`, and the model's THD table `--thd`). Each picture
names its run at its foot; the four below come from the run above (`.ci/run`, c1ee6af, every
drawn cell extracted), then `make plots`.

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
`make layout-png`): four gm cells, two cmfb at the top, C1 and C2 below as one common-centroid
17 × 10 array of an 11.94 um unit cap_cmim (50 + 50 units for C1's anti-parallel halves, 10 + 10
for C2's) in a ring of dummy units.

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
2. **rhigh for R_S and R_T.** The kit's high-sheet poly: R_S 6u/25u (about 5.8 kΩ) and R_T 4u/22u
   (about 7.6 kΩ), half the first cell's values at twice its width (the cell at k = 2, item 9). rhigh
   moves with its corners and with temperature; the tuning term is a resistor ratio and barely
   moves, so the code range covers the corners (best codes 15 to 40 over the corners). The original
   degenerates its pair with R_S1 and R_S2 (section 5); here one R_S lies between two split-tail
   sources and carries no DC, so its mismatch makes no offset, and Gm = 2·a_i/R_S' rather than the
   original's a_i/R_S (section 3, eq. 12; doc/review.md, R3): R_S' = R_S + 2/gm1 about 10.6 kΩ with
   gm1 about 0.41 mS, Gm 184 uS near code 33 (gm_cell bench, tt, extracted: 183.7 uS). The cutoff
   spread is 1.38 % against 1.5 % (spread bench, tt, extracted).
3. **cap_cmim integrating capacitors, floating, in anti-parallel halves.** A floating capacitor takes
   a quarter of the MIM area of grounded ones; splitting it into two halves, each with its bottom
   plate on the other node, puts equal bottom-plate parasitics on both nodes. The values are not
   Table 1's: each node's MIM is its measured total less what the node already carries (gates,
   outputs, wiring, the C_C of the cells it drives, and at bq_lq's output the 2 pF load), keeping the
   node totals at 21:8 for Q = 1.620 and 0.618 (node totals at tt from the model bench: 14.81 pF lp1,
   25.69 and 7.89 pF bq_hq, 9.50 and 21.78 pF bq_lq); bq_hq's unit MIM was set again from its
   extracted nodes (11.94 um, f0 1.999 MHz at tt; doc/failures.md, "Drawn cells"). The planted
   fault `tests/faults/bq_hq_cap_swap.patch` (C1's halves no longer anti-parallel) must fail LVS.
4. **Tune sources scaled for noise.** In the original the tune sources dominate the transconductor's
   noise (section 6, eq. 36, with g_mtp = 130 uS and g_mtn = 220 uS at I_T = 12.5 uA: 260 fV²/Hz by
   its analysis, eq. 37; about 450 fV²/Hz simulated, section 9), and the original's conclusion names
   the scaling of the I_T source transistors as the way to lower it (section 10). Here the tune
   devices are long, high-overdrive devices, each a 2:1 copy of its reference: tp and fp 24u/12u, fn
   32u/12u, tn 64u/24u. Result: 0.206 mV tt, 0.267 mV ss_cold, 0.164 mV ff_hot against 0.8 mV
   (noise bench, extracted). For scale, by arithmetic only: the original's filter input noise of
   about 6 pV²/Hz past its 1/f corner (section 9) would integrate to about 3.5 mV rms over 10 kHz to
   2 MHz.
5. **Added CMFB, one differential-difference amplifier a node.** The original's text (sections 3 and
   7) names no common-mode control; a fully differential Gm-C filter's integrator nodes are high
   impedance and need their CM held. Each of the five node pairs has one `cmfb`: pair A compares vp,
   pair B vn, each with vcm, into a diode-connected NMOS whose gate `ctl` drives the cascoded 4u/2u
   CM trims of every gm on that node; each output's fixed CM path (a 32u/6u source on vbp and a
   fixed 4.2u/12u sink on vfn, about 10 uA) leaves the trim a few uA. The node itself is the
   dominant CM pole, with no capacitor on ctl; the C_C of the cells on the node add to it (item 7).
   Each output carries the difference of two copies of a_i²·I_B, so its DC balances by construction
   at every code and the trim covers only mismatch. Phase margin 81.2° worst (cmloop bench, ss_cold,
   bq_lq n1, extracted); start-up 6.93 us worst (startup bench, ss_cold, extracted): every
   integrator CM within 50 mV of vcm after a 2 us supply ramp, with the 10 uA reference already on.
   The tune bus settles well after the CM, so the cutoff is not at its final value at the start-up
   time: a faster ramp or a reference that rises with the supply lengthens the start-up, and the
   filter must not be used until the tune bus has settled. The bench writes the CM nodes only, and
   no run of the built design measures the tune bus's settling.
6. **Bidirectional tuning from a 6-bit code.** The original tunes one way from the balanced mirror
   (section 2, eq. 8: a_i ≥ 1 for I_T ≥ 0), with a continuous tune current of 1 to 25 uA (Table 2),
   2 MHz at I_T = 12.5 uA (Table 1) and a cutoff range of 2 MHz ±90 % (section 9). Here I_T = code ×
   0.5 uA from pins, and a fixed counter current I_T0 = 16 uA (32 LSB) flows the other way through
   R_T (each gm side both at 2:1), so a_i = 1 + R_T·sqrt(K/I_B)·(I_T − I_T0): below and above 1,
   balanced near code 32. Reasons: the rhigh corners move the fixed part 2/R_S' both ways, so the
   code must reach both ways (tt range 0.655 to 3.735 MHz; best codes 15 to 40, at least 15 codes
   from either end at every corner); at a_i ≈ 1 R_T carries no DC, so its mismatch makes no offset
   and the output DC is I_B; the specification asks for a code on pins with no logic. The tune
   references in `bias` and `tdac` are drawn as two fingers like the gm's copies, so that Gm rises
   at every code and corner (copy error 0.43 % tt, 0.50 % ff_hot; tdac_cell bench, extracted).
7. **The phase-delay capacitor C_C, on the outputs' fixed CM paths.** In the original C_C's zero is
   z = 1/(2·C_C·R_S) (section 4, eq. 15), a lead across R_S. Here the lag before C_C (the mirror's
   poles) is nearly flat over the corners, while a C_C across R_S leads as R_S and the MIM do (×1.7 at
   ss_cold, ×0.5 at ff_hot), so no value held the phase at all three corners once the mirror took
   more area. C_C is four MIMs a cell (each two 30u × 17.15u in parallel): from inn into the sources
   of outp's two fixed CM-path cascodes (cs, tr) and from inp into outn's. A cascode source is a
   low-impedance node with no signal of its own, so each capacitor's current s·C_C·v_in reaches the
   output: a lead C_S/(2·Gm), at the best code a ratio of MIMs, flat over the corners as the lag is:
   +0.12°, +0.53°, -0.52° at 2 MHz (gm_cell bench, tt, ss_cold, ff_hot, extracted). The planted fault
   `tests/faults/gm_no_cc.patch` (C_C left out) must fail the gm_integrator_phase row
   (doc/design_review.rst, the review of this plan).
8. **Cascoded NMOS outputs.** M7 and M7' and the CM paths are cascoded on vcn (16u/2u, 40u/1u), in
   addition to the original's cascoded PMOS mirrors, for Gm·r_out (36,550 at tt on the extracted gm,
   gm_cell bench) and the integrator's phase.
9. **The cell at twice the area and current, for offset (doc/failures.md, attempts 1 to 6).** The
   first cell read 17.2 mV (tt, 30 samples, extracted) against 8 mV at 5.74 mW; its split by device
   group put the mirror group M3/M7/M7' at 12.4 mV, bound by the 2 MHz phase. Mismatch-limited
   circuits trade offset squared against power at a fixed bandwidth ("Device mismatch and tradeoffs
   in the design of analog circuits", the speed-accuracy-power section): every width and current of
   the cell doubled at the same lengths (k = 2; R_S and R_T at twice the width, the integrating MIMs
   twice, I_T and I_T0 copied 2:1) keeps every pole and ratio and divides the offset by sqrt(2);
   with C_C moved onto the fixed CM paths (item 7) the mirror group could take area as well (M3
   17u/4.24u, twice M7's at the same W/L; PMOS mirrors 12u/2u). Result: 5.15 mV (offset bench, tt,
   code 32, 30 samples, extracted) at 11.66 mW (power bench, tt). The 5.15 mV is a low draw; the
   model's 6.02 mV (model bench, tt) is the figure to budget offset with.
