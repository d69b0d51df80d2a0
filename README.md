# snelltune

snelltune is a tunable 2 MHz fifth-order Butterworth Gm-C low-pass filter on IHP SG13G2 (sg13_hv
devices, 3.0 to 3.6 V, -40 to 85 C), the baseband channel filter of one I or Q path of a zero-IF
sub-GHz receiver. Its ten transconductors are one cell, tuned through an unbalanced current mirror
(Gm = 2·a_i/R_S', a_i = 1 + R_T·sqrt(K/I_B)·(I_T − I_T0)); a 6-bit binary-weighted DAC sets I_T
from a 10 uA reference, so the code moves the cutoff from 0.65 to 3.73 MHz at typical (tune
bench, tt, extracted). The sections run single pole, then the Q 1.62 biquad, then the Q 0.62
biquad, with floating cap_cmim integrating capacitors and one differential-difference CM feedback
amplifier per integrator node.
The whole filter runs on transistors, with the leaf cells and the high-Q biquad drawn and simulated
from their extracted layouts.

## Block diagram

```
  iref (10 uA) ─► bias ──── vbp vcp vcn (tails, cascodes), vfp vfn (I_T0 = 16 uA), vbn, vcm = VDD/2
                    │ iunit (5 uA)
  d5..d0 ───────► tdac ──── vtp vtn (I_T = code × 0.5 uA; each gm side copies I_T and I_T0 at 2:1)
                                     │ bias bus to every gm and cmfb
                                     ▼
  inp/inn ─► lp1 ─────────► bq_hq ───────────────► bq_lq ───────────────► outp/outn
            Gm1 Gm2, C       Gm1..Gm4, C1 C2        Gm1..Gm4, C1 C2        (2 pF a side)
            1 cmfb           Q 1.620, 2 cmfb        Q 0.618, 2 cmfb
```

Leaf cells (xschem, `xschem/`): `gm`, `cmfb`, `tdac`, `bias`. Levels above (hand-written SPICE,
`spice/`): `lp1`, `bq_hq`, `bq_lq`, `lpf5` (every CM loop open between a port pair, for the loop-gain
bench only) and `snelltune` (the IP, loops closed). The bus contract between the cells is
`doc/interfaces.md`.

## Results

From `.ci/run` on a clean clone of ee52b6f (its `signoff run signoff/snelltune.toml`, whole) with every leaf
cell and bq_hq drawn and simulated from its extracted layout (gm, cmfb, bias, tdac and bq_hq; lp1
and bq_lq are SPICE levels made of the extracted gm and cmfb), each row at its best code at the
corners of the locked limits: tt (3.3 V, 27 C), ss_cold (ss, rhigh and MIM wcs, 3.0 V, -40 C),
ff_hot (ff, bcs, 3.6 V, 85 C). "Worst" is the worst corner's figure. Mismatch rows: 30 fixed-seed
samples at tt, code 32. Best codes: 32 at tt, 40 at ss_cold, 15 at ff_hot (tune bench). The gm
cell is the k = 2 design (`doc/failures.md`, attempt 6): every width of the first cell doubled,
C_C on the outputs' fixed CM paths, the mirror group sized for offset.

| Row | Limit | Typical (tt) | Worst (corner) | Status | Bench | Netlist |
|---|---|---|---|---|---|---|
| cutoff, MHz | 1.94 to 2.06 | 2.010 | 2.017 (ss_cold) | met | tune | extracted |
| thd, dBc | ≤ -40 | -53.0 | -46.1 (ff_hot) | met | thd | extracted |
| noise, mV | ≤ 0.8 | 0.206 | 0.267 (ss_cold) | met | noise | extracted |
| offset sigma, mV | ≤ 8 | 5.15 (30 samples: a low draw; budget with the model's 6.02) | (tt only) | met | offset | extracted |
| cutoff_spread, sigma/mean | ≤ 0.015 | 0.0138 | (tt only) | met | spread | extracted |
| cmfb_pm, deg | ≥ 55 | 82.6 | 81.2 (ss_cold, bq_lq n1) | met | cmloop | extracted |
| power, mW | ≤ 12 | 11.66 | (tt only) | met | power | extracted |
| function_tt, dB | -1 to 1 | -0.02 | (tt only) | met | filter | extracted |
| function, dB | ≥ 40 | 47.0 | 47.0 (tt) | met | filter | extracted |
| startup, us (every integrator CM within 50 mV of vcm, from the end of a 2 us supply ramp, with the 10 uA reference, the code pins and the input CM on from the start) | ≤ 20 | 6.90 | 6.93 (ss_cold) | met | startup | extracted |
| model_cutoff, % | ≤ 3 | 0.01 | 0.11 (ff_hot) | met | model | model and extracted |
| model_noise, % | ≤ 20 | 2.3 | 2.3 (tt) | met | model | model and extracted |
| range_low (stretch), MHz | ≤ 1.0 | 0.655 | (tt only) | met | tune | extracted |
| range_high (stretch), MHz | ≥ 3.5 | 3.735 | (tt only) | met | tune | extracted |
| stopband (stretch), dB | ≥ 44 | 46.7 | 46.7 (tt) | met | tune | extracted |
| shape (project), dB | ≤ 1 | 0.16 | 0.24 (ff_hot) | met | tune | extracted |
| cmfb_replica_pm (project, signoff/cmfb.toml), deg | ≥ 55 | 84.5 | 83.8 (ss_cold) | met | cmfb_cell | extracted |
| tdac_monotonic (project) | 1 | 1 | 1 | met | tdac_cell | extracted |
| tdac_error (project), % | ≤ 1 | 0.43 | 0.50 (ff_hot) | met | tdac_cell | extracted |

The drawn cells' own configurations, each with one row on its cell (extracted, with the drawn cells
that its bench needs around it), DRC zero and an LVS match:

| Configuration | Row | Limit | tt | ss_cold | ff_hot | Area |
|---|---|---|---|---|---|---|
| signoff/gm.toml | gm_integrator_phase, deg | -1.5 to 1.5 | +0.12 | +0.53 | -0.52 | 31,078 um² (155.1 × 200.4 um) |
| signoff/cmfb.toml | cmfb_replica_pm, deg | ≥ 55 | 84.5 | 83.8 | 84.9 | 854 um² |
| signoff/bq_hq.toml | bq_hq_f0, MHz | 1.94 to 2.06 | 1.999 | 1.986 | 1.996 | 0.226 mm² (392.7 × 574.8 um) |
| signoff/bq_hq.toml | bq_hq_q | 1.327 to 1.909 | 1.595 | 1.601 | 1.619 | |

bias (9,689 um²) and tdac (25,810 um²) are drawn too and checked inside those configurations.
Power is 11.66 mW at tt (power bench, from a transient): the row's 12 mW is met; the plan's own
budget of 11.4 mW (a 5 % margin) is missed by 0.26 mW. The row is stated at tt alone; the same
bench read 12.94 mW at ss_cold and 10.06 mW at ff_hot (one run outside CI, ee52b6f). The mismatch rows hang on a 30-sample
sigma, itself uncertain by about ±13 %: the spread's 0.0138 is 8 % under its limit, inside that
uncertainty. The offset's 5.15 mV is a low draw: the model's 6.02 mV (model bench, tt, code 32)
lies 17 % above it, outside that uncertainty, and is the figure to budget offset with.

The start-up figure is the startup bench's: vdd held at 0 until 1 us and ramped to full by 3 us,
the 10 uA reference, the code pins and the input CM at their final values from t = 0, and the time
from the ramp's end until every integrator node's CM is within 50 mV of vcm. The tune bus settles
well after the CM, so the cutoff is not at its final value at the start-up time: a faster ramp or a
reference that rises with the supply lengthens the start-up, and the filter must not be used until
the tune bus has settled. The bench writes the CM nodes only, and no run of the built design
measures the tune bus's settling.

**Margins.** Aims for the rows that the corners' own spread could break (no gate; each is
recorded here beside its row's limit, met or not):

| Row | Limit | Aim | Figure | Aim met | Run |
|---|---|---|---|---|---|
| integrator phase (gm_integrator_phase), deg | ±1.5 | ±1.2 at every corner and crossing | +0.12 tt, +0.53 ss_cold, -0.52 ff_hot; +0.55 ss_cold_3v6, -0.53 ff_hot_3v0, -0.20 ss_rc_bcs, +0.29 ff_rc_wcs at the crossings | yes | gm_cell, extracted gm, bias, tdac |
| CM loop margin (cmfb_pm, cmfb_replica_pm), deg | ≥ 55 | 60 at every corner | loops: worst 81.2 (ss_cold, bq_lq n1); replica: worst 83.8 (ss_cold); 83.8 to 85.0 at the crossings (replica) | yes | cmloop, cmfb_cell |
| tuning range | the cutoff row at the best code | the best code at least 10 codes from each end at every corner and crossing | 32 tt, 40 ss_cold (23 from the top), 15 ff_hot (15 from the bottom); 40, 15, 18, 40 at the crossings (ss_cold_3v6, ff_hot_3v0, ss_rc_bcs, ff_rc_wcs) | yes: 15 codes or more from either end | tune |

The phase spread over the three corners is 1.05° (-0.52 to +0.53); a Gm/C replica for the start-up
tuning loop of the specification's later work wants about ±0.3° (design review R18): not reached.
With the reference current 10 % low (9 uA) at ff_hot the best code is 16 (1.997 MHz; scratch run of
the tune bench, every drawn cell extracted), one code above its 15 at 10 uA. The CM loops at codes
0 and 63 (`make cmloop-edges`, outside CI; pm_edge_deg, printed, no row): worst 82.4° tt, 81.0°
ss_cold, 83.1° ff_hot, each bq_lq n1 at code 0.

**CI time.** `.ci/run` on a clean clone of ee52b6f with an empty HOME, 8 cores: 22 minutes 40 s of
wall time, 109.8 core-minutes (user 108.8 + sys 1.0 minutes, `time`), within CI's 120. By its run
folders, the benches' runs took about (core-minutes, the three corners or the 30 samples): model
11.3, filter 10.9, tune 10.2, offset 9.9, spread 9.6, cmloop 8.7, startup 7.9, thd 7.9, noise 5.4,
bq_hq_ac 4.6, gm_cell 3.1, tdac_cell 2.0, power 1.5, cmfb_cell 1.4; the three faults' reruns about
10 more (thd and gm_cell at three corners each, bq_hq's LVS); extraction, DRC, LVS, the netlists,
the layouts and pytest the rest. Nearly all of it is operating points: the extracted filter has some 2,500 MOS instances (one a finger), and
ngspice's gmin stepping takes about 950 Newton iterations (20 s at tt) to find one from zero,
while no plain Newton step from a neighbouring code's solution, even one LSB away, converges
(`doc/failures.md`, "CI time"). The figure moves with the host: on a later 8-core host (the same
kind, another day) `.ci/run` on a clean clone of c00a3cd, the same benches, read 129.8 core-minutes
(user 128.7 + sys 1.1; 25 minutes 46 s of wall time), over CI's 120, and the same tree with the
start-up loop's rows in the locked file (27fcb97) read 143.5 (31 minutes 19 s) on that host in the
run just before it, and 130.3 (25 minutes 55 s) at 42a72ca, which changed the README alone.

The crossings of the specification's ranges (ss at -40 C and 3.6 V; ff at 85 C and 3.0 V; ss
transistors with bcs rhigh and MIM, ff transistors with wcs rhigh and MIM, both at 27 C and 3.3 V)
are run outside CI by `make crossings` (`doc/crossings.md`): every binding and project row that
their benches print is met there (cutoff 1.981 to 2.022 MHz, phase -0.53 to +0.55°, replica margin 83.8° or more), and the
stretch range rows, locked at tt only, read outside their limits at three crossings (range_low
1.48 MHz at ff_hot_3v0). At ss_rc_bcs, code 63, no stepping found the operating point and ngspice's
transient one stood in, as at ss_cold (`doc/failures.md`). The other filter benches (thd, noise,
offset, spread, cmloop, power, filter, startup, model) were not run at the crossings.

Everything not met or not built is in `signoff/pending`, which CI prints: today only the
specification's later work, the I and Q pair with its start-up tuning loop, and that loop's locked
rows (auto_cutoff_i, auto_cutoff_q, logic_bench, logic_reset, logic_setup_slack, logic_hold_slack,
logic_violations), none of them built yet. The review findings
(R1 to R17, R22) and what the design does about them are `doc/review.md` (with the offset split
and the noise contributions of the first cut); design failures met on the way are
`doc/failures.md`; the reviews of the plans, with their cases, are `doc/design_review.rst`.

## The model

`snelltune/model.py` is the filter on paper: ten equal transconductors on five integrator nodes,
each node its total capacitance, the output conductances of the cells on it and the loss of the
gm inputs on it (each input's C_C reaches a cascode source through its 1/gm: a conductance that
grows as ω²), each cell Gm(s) = Gm(I_T)·(rational fit, three zeros and four poles, of its Gm at
shorted outputs). From it come the response at every code,
THD and two-tone IM3 (the cell's third- and fifth-order terms carried through the sections), the
input-referred noise (each cell's density carried to the output and back), and the offset and
cutoff sigma (each cell's sigma, from its sensitivity to every device's threshold, current factor
and resistor length and the kit's mismatch coefficients, carried through the filter). Its
parameters come from block simulations that the command bench `model` (`snelltune/model_bench.py`,
decks `benches/model/`) runs at the corner of each sign-off run, on the run's netlists (every drawn
cell extracted): the tdac's I_T at the bit codes, one gm cell loaded as in the filter (Gm against
I_T, Gm(f) from 10 kHz to 50 MHz with the output admittance, r_out, DC transfer, noise density,
sensitivities), and each integrator node's capacitance and loss from the nodes' impedance matrix
in the whole filter at 2 MHz (R14: the netlist's capacitors miss the gates and junctions). The same bench then runs the whole filter's AC
and .noise at the model's best code; the model_cutoff and model_noise rows are the absolute
differences.

| Corner | Best code | fc model / transistors, MHz | noise model / transistors, mV | THD, dBc | IM3, dBc | offset sigma, mV | cutoff sigma, % |
|---|---|---|---|---|---|---|---|
| tt | 32 | 2.010 / 2.010 (0.01 %) | 0.201 / 0.206 (2.3 %) | -53.3 | -48.6 | 6.02 | 0.34 |
| ss_cold | 40 | 2.019 / 2.017 (0.09 %) | 0.261 / 0.267 (2.1 %) | -63.3 | -58.8 | (tt only) | (tt only) |
| ff_hot | 15 | 2.014 / 2.016 (0.11 %) | 0.160 / 0.164 (2.2 %) | -46.5 | -41.6 | (tt only) | (tt only) |

Model bench of `.ci/run`'s `signoff run signoff/snelltune.toml` (c1ee6af), every drawn cell
extracted; THD at 100 mV pk and 200 kHz, third and fifth harmonics (the thd bench reads -53.0,
-63.0 and -46.1 dBc); IM3 of two 50 mV pk tones at 0.9 and 1.1 MHz. The bench runs the
sensitivities at tt alone, the corner of the mismatch rows. The model's offset, 6.02 mV, lies 17 %
above the offset bench's 5.15 mV (30 samples, themselves uncertain by about ±13 %); its cutoff sigma leaves out the bias
and tdac cells' mismatch (common to all ten cells), the MIMs' and the 3 nm width and length terms
of the MOS: 0.34 % against the spread bench's 1.38 %, so the model is no stand-in for the spread
row. The model holds near the best code and not at the range's ends: at codes 0 and 63 its cutoff
lies 4 to 18 % from the tune bench's (0.728 against 0.655 MHz and 3.315 against 3.735 MHz at tt;
`doc/model_records.md`). It takes the nodes' capacitances and losses at the best code for every
code; whether that is the whole cause of the ends' error was not run down.
Records too long for CI come from the model: `make records` (THD and IM3 against amplitude, the
response at every code, two large tones out of band) writes `doc/model_records.md` from a finished
run, and `make plots` the datasheet's curves. The datasheet is `doc/datasheet.md`.

## Layout

![bq_hq](doc/bq_hq_layout.png)

`bq_hq` (392.7 × 574.8 um, 0.226 mm²): four gm cells (each 155.1 × 200.4 um: the input pair, the
mirror group and the tune devices common-centroid, dummies at every row end, the four C_C MIMs over
the outputs' fixed CM paths) and two cmfb at the top, C1 and C2 below as one 17 × 10 array of an
11.94 um unit cap_cmim, 50 + 50 units for C1's anti-parallel halves and 10 + 10 for C2's,
common-centroid, in a ring of dummy units. Drawn by `layout/bq_hq.tcl` (Magic, batch,
the kit's device generators; `make layout`), as are `gm.tcl`, `cmfb.tcl`, `bias.tcl` and
`tdac.tcl`. `layout/rules.py` measures two of the kit's rules on every drawn cell as well (LU.b,
wide-metal spacing). The picture of one gm cell is `doc/gm_layout.png`.

Area (R22; budget 0.65 mm² for the whole filter): the drawn cells 0.226 mm² (bq_hq) + 0.035 mm²
(bias and tdac); lp1 and bq_lq are not drawn yet. By hand from the drawn cells: bq_lq as bq_hq
(the same four gm, two cmfb and 120 MIM units of its own size) about 0.23 mm², lp1 (two gm, one
cmfb, two 61.6u MIMs) about 0.08 mm², so about 0.57 mm² of cells before the top's routing, supply
straps and guard rings: within the budget by about 10 %, to be measured when the whole is drawn.
Left for the next work: bq_hq's routing is not mirrored yet (its output pair and n1 pair were 58
and 25 fF apart on the k = 1 layout; not re-measured on this one), and `layout/bq_hq.tcl` still
holds the gm and cmfb port spots as numbers printed by their scripts, not read from the cells.

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's machines (`signoff
help`). Only its last line `SIGNOFF PASS` is signed off. Four configurations:
`signoff/snelltune.toml` (kind models: the whole filter, every locked row; it includes
`signoff/snelltune.limits.toml`, an equal copy of the specification's locked rows, and plants the
circuit fault `tests/faults/gm_rs_half.patch`, R_S drawn at half its length in schematic and layout:
the tuner takes up its Gm inside the cutoff row, and the thd row catches it at ff_hot), and one of
kind analog for each drawn cell with its own row: `signoff/gm.toml` (which plants
`tests/faults/gm_no_cc.patch`, C_C left out of schematic and layout, caught by
gm_integrator_phase), `signoff/cmfb.toml` and `signoff/bq_hq.toml` (which plants the layout fault
`tests/faults/bq_hq_cap_swap.patch`, caught by LVS). In CI the three of kind analog end `SIGNOFF
PASS`, and `signoff/snelltune.toml` ends `SIGNOFF OPEN`: its only failing items are the start-up
loop's seven locked rows, not built yet, which stand in `signoff/pending` with every other open
item.

## Use

On a fresh machine of the project's kind (ngspice, xschem, Magic, KLayout, signoff and the IHP kit
under $PDK_ROOT installed), from the repository's root:

```
make tune          # the main job: the filter at tt, its AC response and best code
make test          # the tests: pytest, the layout rules, then signoff run on every configuration
make layout        # the drawn cells into build/layout/ (also part of tune and test)
make crossings     # outside CI: every block's bench and the tune bench at the four crossings
make cmloop-edges  # outside CI: the CM loops at codes 0 and 63 as well as the best code
make offset-split  # outside CI: the offset bench with mismatch on one device group at a time
make records       # outside CI, after make test: the model's long records into doc/model_records.md
make plots         # the datasheet's curves (doc/*.png) from the same run and records
```

`make tune` and `make test` first install the Python packages that the code imports (numpy, scipy,
pytest, matplotlib), build the leaf netlists from the schematics and draw the layouts. `make tune`
prints the best code, its cutoff, the range and the passband shape; the AC records are in
`build/signoff/snelltune.sim.tune/spec/tune/tt/`. `make test` is the command that CI (`.ci/run`)
runs after installing what it uses. One bench at one corner while designing:
`signoff sim signoff/snelltune.toml BENCH --corner tt`. The mismatch benches (offset, spread) run
at the fixed code 32, the typical corner's best code with the drawn cells.

## Files

`xschem/` leaf cells and symbols; `spice/` the levels above; `layout/` one Magic script a drawn cell
(`layout.mk`, included by the Makefile), the rules script and its marks helper; `benches/` one ngspice
deck a bench, with `fixture.inc` (the outside world: supply, 10 uA reference, 1 kohm differential
source at vdd/2, 2 pF loads, code pins through 1 kohm), `bestcode.inc` (the search for the best
code) and `codepins.inc` (a code's bits onto the pins) that the decks include, the post scripts, the
cmloop bench's command (`cmloop.py`) and `staged.py`, which runs the thd, noise, filter and power
decks in two stages (the search, then the deck's own block from the best code's operating point as
nodesets), and the crossings' configuration and summary
script, and `benches/model/` the model bench's decks; `snelltune/` the measurement code, the offset
split, the model (`model.py`), its bench (`model_bench.py`) and records (`model_records.py`);
`tests/` their tests and the planted faults; `signoff/` the configurations and the pending list; `doc/` the datasheet
(`datasheet.md`, its curves and their generator `plots.py`), the model's records, the review table,
the failure notes, the interfaces, the crossings' record, the layout pictures, and `doc/design_review.rst`, the
cases of the plan's reviews.
