# snelltune

snelltune is a tunable 2 MHz fifth-order Butterworth Gm-C low-pass filter on IHP SG13G2 (sg13_hv
devices, 3.0 to 3.6 V, -40 to 85 C), the baseband channel filter of one I or Q path of a zero-IF
sub-GHz receiver. Its ten transconductors are one cell, tuned through an unbalanced current mirror
(Gm = 2·a_i/R_S', a_i = 1 + R_T·sqrt(K/I_B)·(I_T − I_T0)); a 6-bit binary-weighted DAC sets I_T
from a 10 uA reference, so the code moves the cutoff from about 0.8 to 3.5 MHz at typical. The
sections run single pole, then the Q 1.62 biquad, then the Q 0.62 biquad, with floating cap_cmim
integrating capacitors and one differential-difference CM feedback amplifier per integrator node.
This is the first cut: the whole filter on transistors, at the schematic level.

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

From `signoff run signoff/snelltune.toml` on the schematic netlists (leaf cells from xschem, with
junction areas and estimated wire loads), each row at its best code at the corners of the locked
limits: tt (3.3 V, 27 C), ss_cold (ss, rhigh and MIM wcs, 3.0 V, -40 C), ff_hot (ff, bcs, 3.6 V,
85 C). "Worst" is the worst corner's figure. Mismatch rows: 30 fixed-seed samples at tt, code 27.

| Row | Limit | Typical (tt) | Worst (corner) | Status | Bench | Netlist |
|---|---|---|---|---|---|---|
| cutoff, MHz | 1.94 to 2.06 | 2.013 | 1.986 (ff_hot) | met | tune | schematic |
| thd, dBc | ≤ -40 | -52.7 | -45.0 (ff_hot) | met | thd | schematic |
| noise, mV | ≤ 0.8 | 0.307 | 0.399 (ss_cold) | met | noise | schematic |
| offset sigma, mV | ≤ 8 | 21.1 | (tt only) | **pending** | offset | schematic |
| cutoff_spread, sigma/mean | ≤ 0.015 | 0.0117 | (tt only) | met | spread | schematic |
| cmfb_pm, deg | ≥ 55 | 63.2 | 61.7 (ff_hot) | met | cmloop | schematic |
| power, mW | ≤ 12 | 5.74 | (tt only) | met | power | schematic |
| function_tt, dB | -1 to 1 | -0.03 | (tt only) | met | filter | schematic |
| function, dB | ≥ 40 | 48.1 | 45.5 (ss_cold) | met | filter | schematic |
| startup, us | ≤ 20 | 1.24 | 1.49 (ff_hot) | met | startup | schematic |
| model_cutoff, % | ≤ 3 | — | — | **pending** (model not built) | model | — |
| model_noise, % | ≤ 20 | — | — | **pending** (model not built) | model | — |
| range_low (stretch), MHz | ≤ 1.0 | 0.845 | (tt only) | met | tune | schematic |
| range_high (stretch), MHz | ≥ 3.5 | 3.499 | (tt only) | missed (stretch, gates nothing) | tune | schematic |
| stopband (stretch), dB | ≥ 44 | 47.7 | 45.2 (ss_cold) | met | tune | schematic |
| shape (project), dB | ≤ 1 | 0.23 | 0.63 (ff_hot) | met | tune | schematic |
| integrator_phase (project), deg | -1.5 to 1.5 | -0.38 | -1.47 (ff_hot) | met | gm_cell | schematic |
| cmfb_replica_pm (project), deg | ≥ 55 | 61.1 | 59.9 (ss_cold) | met | cmfb_cell | schematic |
| tdac_monotonic (project) | 1 | 1 | 1 | met | tdac_cell | schematic |
| tdac_error (project), % | ≤ 1 | 0.63 | 0.72 (ff_hot) | met | tdac_cell | schematic |

The CM loops' margins at codes 0 and 63 (pm_edge_deg, printed, no row): 63.2 / 63.9° at tt, 64.4 /
65.4° at ss_cold, 61.7 / 62.3° at ff_hot. Best codes: 27 at tt, 37 at ss_cold, 7 at ff_hot. The
mismatch rows hang on a 30-sample sigma, itself uncertain by about ±13 %: the same schematic before
the bias cascodes MUC and MFPC were added (which changes every later device's draw) read 14.7 mV and
1.62 %. Figures from `.ci/run` on a clean clone (its signoff run, whole).

Everything not met or not built yet is in `signoff/pending`, which CI prints: the offset row, the
model and its two rows, the datasheet, the drawn bq_hq, and the three planted faults.
The review of the plan's findings and what the design does about them is `doc/review.md` (with the
offset table and the noise contributions); design failures met on the way are `doc/failures.md`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's machines (`signoff
help`). Only its last line `SIGNOFF PASS` is signed off; this first cut ends `SIGNOFF OPEN`, with
what is open listed in `signoff/pending`. The configuration is `signoff/snelltune.toml`; it
includes `signoff/snelltune.limits.toml`, an equal copy of the specification's locked rows.

## Use

On a fresh machine of the project's kind (ngspice, xschem, signoff and the IHP kit under
$PDK_ROOT installed), from the repository's root:

```
make tune    # the main job: the filter at tt, its AC response and best code
make test    # the tests: pytest, then signoff run, whole
```

Both first install the Python packages that the code imports (numpy, scipy, pytest, matplotlib)
and build the leaf netlists from the schematics. `make tune` prints the best code, its cutoff, the range and the passband shape; the AC records are
in `build/signoff/snelltune.sim.tune/spec/tune/tt/`. `make test` is the command that CI (`.ci/run`)
runs after installing what it uses. One bench at one corner while designing:
`signoff sim signoff/snelltune.toml BENCH --corner tt`.

## Files

`xschem/` leaf cells and symbols; `spice/` the levels above; `benches/` one ngspice deck a bench,
with `fixture.inc` (the outside world: supply, 10 uA reference, 1 kohm differential source at vdd/2,
2 pF loads, code pins through 1 kohm) and `bestcode.inc` (the bisection for the best code) that the
decks include, and the post scripts; `snelltune/measure.py` the measurement code; `tests/` its tests;
`signoff/` the configuration and the pending list; `doc/` the review table, the failure notes and
the interfaces; `doc/design_review.rst` the cases of the plan's second review.
