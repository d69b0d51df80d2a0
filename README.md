# snelltune

snelltune is a tunable 2 MHz fifth-order Butterworth Gm-C low-pass filter on IHP SG13G2 (sg13_hv
devices, 3.0 to 3.6 V, -40 to 85 C), the baseband channel filter of one I or Q path of a zero-IF
sub-GHz receiver. Its ten transconductors are one cell, tuned through an unbalanced current mirror
(Gm = 2·a_i/R_S', a_i = 1 + R_T·sqrt(K/I_B)·(I_T − I_T0)); a 6-bit binary-weighted DAC sets I_T
from a 10 uA reference, so the code moves the cutoff from 0.85 to 3.39 MHz at typical (tune
bench, tt, extracted). The sections run single pole, then the Q 1.62 biquad, then the Q 0.62
biquad, with floating cap_cmim integrating capacitors and one differential-difference CM feedback
amplifier per integrator node.
The whole filter runs on transistors, with the leaf cells and the high-Q biquad drawn and simulated
from their extracted layouts.

## Block diagram

```
  iref (10 uA) ─► bias ──── vbp vcp vcn (tails, cascodes), vfp vfn (I_T0 = 14 uA), vbn, vcm = VDD/2
                    │ iunit (5 uA)
  d5..d0 ───────► tdac ──── vtp vtn (I_T = code × 0.5 uA)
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

From `signoff run signoff/snelltune.toml` with every leaf cell and bq_hq drawn and simulated from
its extracted layout (gm, cmfb, bias, tdac and bq_hq; lp1 and bq_lq are SPICE levels made of the
extracted gm and cmfb), each row at its best code at the corners of the locked limits: tt (3.3 V,
27 C), ss_cold (ss, rhigh and MIM wcs, 3.0 V, -40 C), ff_hot (ff, bcs, 3.6 V, 85 C). "Worst" is the
worst corner's figure. Mismatch rows: 30 fixed-seed samples at tt, code 27. Best codes: 27 at tt,
37 at ss_cold, 7 at ff_hot (tune bench).

| Row | Limit | Typical (tt) | Worst (corner) | Status | Bench | Netlist |
|---|---|---|---|---|---|---|
| cutoff, MHz | 1.94 to 2.06 | 2.008 | 1.980 (ss_cold) | met | tune | extracted |
| thd, dBc | ≤ -40 | -52.9 | -45.2 (ff_hot) | met | thd | extracted |
| noise, mV | ≤ 0.8 | 0.310 | 0.410 (ss_cold) | met | noise | extracted |
| offset sigma, mV | ≤ 8 | 17.2 (17.4 over 300 samples) | (tt only) | **missed: out of reach, pending** | offset | extracted |
| cutoff_spread, sigma/mean | ≤ 0.015 | 0.0114 | (tt only) | met | spread | extracted |
| cmfb_pm, deg | ≥ 55 | 56.9 | 56.1 (ff_hot) | met | cmloop | extracted |
| power, mW | ≤ 12 | 5.74 | (tt only) | met | power | extracted |
| function_tt, dB | -1 to 1 | -0.03 | (tt only) | met | filter | extracted |
| function, dB | ≥ 40 | 48.5 | 46.5 (ss_cold) | met | filter | extracted |
| startup, us | ≤ 20 | 1.62 | 1.96 (ff_hot) | met | startup | extracted |
| model_cutoff, % | ≤ 3 | 0.35 | 0.44 (ss_cold) | met | model | model and extracted |
| model_noise, % | ≤ 20 | 2.4 | 3.2 (ss_cold) | met | model | model and extracted |
| range_low (stretch), MHz | ≤ 1.0 | 0.850 | (tt only) | met | tune | extracted |
| range_high (stretch), MHz | ≥ 3.5 | 3.394 | (tt only) | missed (stretch, gates nothing) | tune | extracted |
| stopband (stretch), dB | ≥ 44 | 48.1 | 46.1 (ss_cold) | met | tune | extracted |
| shape (project), dB | ≤ 1 | 0.29 | 0.76 (ff_hot) | met | tune | extracted |
| integrator_phase (project), deg | -1.5 to 1.5 | -0.29 | -1.46 (ff_hot); +1.42 at ss_cold | met | gm_cell | extracted |
| cmfb_replica_pm (project), deg | ≥ 55 | 58.2 | 56.6 (ss_cold) | met | cmfb_cell | extracted |
| tdac_monotonic (project) | 1 | 1 | 1 | met | tdac_cell | extracted |
| tdac_error (project), % | ≤ 1 | 0.43 | 0.48 (ff_hot) | met | tdac_cell | extracted |

The drawn cells' own configurations, each with one row on its cell (extracted, with the drawn cells
that its bench needs around it), DRC zero and an LVS match:

| Configuration | Row | Limit | tt | ss_cold | ff_hot | Area |
|---|---|---|---|---|---|---|
| signoff/gm.toml | gm_integrator_phase, deg | -1.5 to 1.5 | -0.29 | +1.42 | -1.46 | 11,904 um² |
| signoff/cmfb.toml | cmfb_replica_pm, deg | ≥ 55 | 58.2 | 56.6 | 59.3 | 854 um² |
| signoff/bq_hq.toml | bq_hq_f0, MHz | 1.94 to 2.06 | 2.006 | 2.019 | 2.009 | 0.109 mm² |
| signoff/bq_hq.toml | bq_hq_q | 1.327 to 1.909 | 1.690 | 1.510 | 1.840 | |

bias (9,602 um²) and tdac (25,810 um²) are drawn too and checked inside those configurations.
The CM loops' margins at codes 0 and 63 (pm_edge_deg, printed, no row) are 56.4° and 57.5° at tt,
the worst loop bq_lq's n1. The mismatch rows hang on a 30-sample sigma, itself uncertain by about
±13 %: the offset over 300 samples (offset bench, tt, code 26, extracted gm and cmfb, schematic
bias and tdac) reads 17.4 mV. Figures from `.ci/run` on a clean clone (its `signoff run` of each
configuration, whole; 30 to 38 minutes on 8 cores in two runs, with the same figures).

The crossings of the specification's ranges (ss at -40 C and 3.6 V; ff at 85 C and 3.0 V; ss
transistors with bcs rhigh and MIM, ff transistors with wcs rhigh and MIM, both at 27 C and 3.3 V)
are run outside CI by `make crossings`: every binding and project row met there (the stretch range
rows, locked at tt only, read outside their limits at some crossings), and no run needed ngspice's
transient fallback for its operating point (`doc/crossings.md`).

Everything not met is in `signoff/pending`, which CI prints: only the offset row (out of reach
after three recorded attempts, `doc/failures.md`). The review of the plan's findings (R1 to R14) and what the
design does about them is `doc/review.md` (with the offset split and its budget, and the noise
contributions); design failures met on the way are `doc/failures.md`.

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
| tt | 27 | 2.015 / 2.008 (0.35 %) | 0.303 / 0.310 (2.4 %) | -53.0 | -48.1 | 17.0 | 0.93 |
| ss_cold | 37 | 1.989 / 1.981 (0.44 %) | 0.397 / 0.410 (3.2 %) | -64.8 | -60.6 | (23.3) | (0.91) |
| ff_hot | 7 | 2.013 / 2.010 (0.16 %) | 0.239 / 0.243 (1.8 %) | -45.3 | -39.8 | (13.6) | (0.97) |

Model bench of `signoff run signoff/snelltune.toml`, every drawn cell extracted; THD at 100 mV pk
and 200 kHz, third and fifth harmonics (the thd bench reads -52.9, -65.4 and -45.2 dBc); IM3 of
two 50 mV pk tones at 0.9 and 1.1 MHz. The bench runs the sensitivities at tt alone, the corner of
the mismatch rows; the figures in brackets come from one earlier run of the model bench with them
at every corner (`signoff run signoff/snelltune.toml` on the working tree that became commit fd51cbb). At
codes 0 and 63 the model's cutoff lies within 2.6 % of
the tune bench's at every corner (`doc/model_records.md`). The offset sigma at tt, 17.0 mV, was
checked once against the offset bench's 30 samples (17.2 mV, tt, code 27, extracted). The cutoff
sigma leaves out the bias and tdac cells' mismatch (common to all ten cells), the MIMs' and the
3 nm width and length terms of the MOS: 0.93 % against the spread bench's 1.14 %. Records too long
for CI come from the model: `make records` (THD and IM3 against amplitude, the response at every
code, two large tones out of band) writes `doc/model_records.md` from a finished run, and `make
plots` the datasheet's curves. The datasheet is `doc/datasheet.md`.

## Layout

![bq_hq](doc/bq_hq_layout.png)

`bq_hq` (289.9 × 374.6 um): four gm cells (each 103.8 × 114.8 um: the input pair, the mirror group
and the tune devices common-centroid, dummies at every row end) and two cmfb at the top, C1 and C2
below as one array of an 11.86 um unit cap_cmim, 25 + 25 units for C1's anti-parallel halves and 8 +
8 for C2's, common-centroid, in a ring of dummy units. Drawn by `layout/bq_hq.tcl` (Magic, batch,
the kit's device generators; `make layout`), as are `gm.tcl`, `cmfb.tcl`, `bias.tcl` and
`tdac.tcl`. `layout/rules.py` measures two of the kit's rules on every drawn cell as well (LU.b,
wide-metal spacing). The picture of one gm cell is `doc/gm_layout.png`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's machines (`signoff
help`). Only its last line `SIGNOFF PASS` is signed off. Four configurations: `signoff/snelltune.toml`
(kind models: the whole filter, every locked row; it includes `signoff/snelltune.limits.toml`, an
equal copy of the specification's locked rows, and plants two circuit faults:
`tests/faults/gm_no_cc.patch`, C_C left out, caught by integrator_phase; and
`tests/faults/gm_rs_half.patch`, R_S drawn at half its length, which moves the model's Gm against
I_T, best code and cutoff and is caught by the cutoff row at ff_hot), and one of kind analog for each drawn cell with its own row:
`signoff/gm.toml`, `signoff/cmfb.toml` and `signoff/bq_hq.toml` (which plants the layout fault
`tests/faults/bq_hq_cap_swap.patch`). snelltune ends `SIGNOFF OPEN`, with what is open listed in
`signoff/pending`; the three cell configurations end `SIGNOFF PASS`.

## Use

On a fresh machine of the project's kind (ngspice, xschem, Magic, KLayout, signoff and the IHP kit
under $PDK_ROOT installed), from the repository's root:

```
make tune          # the main job: the filter at tt, its AC response and best code
make test          # the tests: pytest, the layout rules, then signoff run on every configuration
make layout        # the drawn cells into build/layout/ (also part of tune and test)
make crossings     # outside CI: every block's bench and the tune bench at the four crossings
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
at the fixed code 27, the typical corner's best code with the drawn cells.

## Files

`xschem/` leaf cells and symbols; `spice/` the levels above; `layout/` one Magic script a drawn cell
(`layout.mk`, included by the Makefile), the rules script and its marks helper; `benches/` one ngspice
deck a bench, with `fixture.inc` (the outside world: supply, 10 uA reference, 1 kohm differential
source at vdd/2, 2 pF loads, code pins through 1 kohm) and `bestcode.inc` (the bisection for the best
code) that the decks include, the post scripts, and the crossings' configuration and summary
script, and `benches/model/` the model bench's decks; `snelltune/` the measurement code, the offset
split, the model (`model.py`), its bench (`model_bench.py`) and records (`model_records.py`);
`tests/` their tests and the planted faults; `signoff/` the configurations and the pending list; `doc/` the datasheet
(`datasheet.md`, its curves and their generator `plots.py`), the model's records, the review table,
the failure notes, the interfaces, the crossings' record, the layout pictures, and `doc/design_review.rst`, the
cases of the plan's reviews.
