# Review table

Each finding of the plan's design review (R1 to R9) and of the review of the first cut (R10 to R14),
what the design does about it, and the bench run that shows it. Unless a row says otherwise, the
figures are from `signoff run signoff/snelltune.toml` with every leaf cell and bq_hq simulated from
its extracted layout; each names its bench and corner. Where a run shows a miss, the row is on
signoff/pending with its figure.

| # | Finding | What the design does | Shown by | Result |
|---|---|---|---|---|
| R1 | The mirror-gate pole behind R_T against offset sizing | M3/M7/M7' at 3u/1.5u (W/L 2), the D and G poles ≥ 15 × fc; C_C for the residual lag, now two cross-coupled halves of 15.5u × 15.5u (sp to inn, sn to inp, set on the extracted cell), whose lead goes as R_S·C_C and follows the corners (R11) | gm_cell bench, every corner: phase_2m_deg (project row `integrator_phase`, ±1.5°; `gm_integrator_phase` in signoff/gm.toml) | -0.29° tt, +1.42° ss_cold, -1.46° ff_hot (extracted gm, bias, tdac); -1.48° at the ff, 85 C, 3.0 V crossing |
| R2 | Offset terms left out or under-counted | Tuning bidirectional about a_i ≈ 1 at the typical best code; the offset table below, rewritten from the measured split (R10) | offset bench, tt, 30 samples (in CI); 300 samples once | 17.2 mV (30 samples), 17.4 mV (300 samples at code 26, extracted gm and cmfb) against 8 mV: missed; out of reach after three recorded attempts (doc/failures.md), pending |
| R3 | Gm = 2·a_i/R_S', not a_i/R_S | R_S = 11.5 kΩ (rhigh 3u/25u), gm1 = 207 uS, R_S' = 21.2 kΩ: Gm = 92 uS near code 28 | tune bench: code_best | 27 at tt, 37 at ss_cold, 7 at ff_hot |
| R4 | CM loops compensated on ctl | Each integrator node is the dominant CM pole; the cmfb is a differential-difference pair into a diode-connected NMOS | cmloop bench, every corner, five loops at the best code and at codes 0 and 63; startup bench | worst pm_deg 56.9° tt, 57.2° ss_cold, 56.1° ff_hot (bq_lq n1); startup 1.25 to 1.96 us |
| R5 | Noise binds at ss_cold | Tune devices at high overdrive (NMOS fn 16u/12u, tn 32u/24u, PMOS 12u/12u); a_i near 1 at the best code | noise bench, every corner; the first cut's contributions below | 0.310 mV tt, 0.410 mV ss_cold, 0.243 mV ff_hot |
| R6 | Outputs not cascoded | M7 and M7' cascoded on vcn, the CM trim cascoded; PMOS output mirror cascoded on vcp | gm_cell: gm_rout; filter, tt: function_tt | gm_rout 23,350 at tt (extracted; 27,400 on the schematic); -0.03 dB |
| R7 | Top codes break at ss_cold | Bidirectional law; every code simulates; the search checks each probed code's five CM nodes against vcm (100 mV); tdac keep-alive current (MK1..MK5) gives code 0 an operating point | tune bench, every corner and crossing | codes 0 and 63 simulate everywhere; cm_ok_edge = 1; no run log in the crossings or the corners shows the transient fallback for its operating point |
| R8 | Cutoff-spread arithmetic | rhigh R_S and R_T sized with the kit's mismatch; σ(Gm)/Gm target 1 % a cell | spread bench, tt, 30 samples (in CI) | 1.14 % against 1.5 % |
| R9 | Load and ratio | MIM values set from the node totals of each section's measured response; bq_hq's unit MIM again from its extracted nodes (R14) | tune bench, every corner: peaking_db (project row `shape`, at most 1 dB); bq_hq_ac (rows bq_hq_f0, bq_hq_q) | peaking 0.29 dB tt, 0 ss_cold (shape_err 0.25 dB), 0.76 dB ff_hot; bq_hq f0 2.006/2.019/2.009 MHz, Q 1.69/1.51/1.84 |
| R10 | The terms outside the mirror group already reach 8 mV | Split by device group before any change; the offset table below rewritten from it (both sides, half weights, CM rows, the kit's sigma(V_T)), with a budget a group | `make offset-split` (offset bench, tt, 30 samples, schematic, one group at a time) | groups outside the mirror 8.7 mV together: the finding holds; the row is out of reach |
| R11 | The 2 MHz phase window is almost used up | Estimated wire loads on gm's inner nodes first (they took ff_hot to -1.58°), then C_C as cross-coupled halves (lead ∝ R_S·C_C, ×1.71 and ×0.54 over the corners against the flat lag); gm drawn, its wire loads left to extraction, C_C re-set on the extracted cell | gm_cell, every corner and crossing, schematic with wire loads and extracted | extracted: -0.29°, +1.42°, -1.46°; window used to 0.04 to 0.08° at each end, so the mirror group can take no more area |
| R12 | Lower gm3 at the same I_B costs range or headroom | Not used as a lever | tune at every corner and crossing | ff_hot code 0 fc 1.77 MHz and ss_cold code 63 fc 3.03 MHz: the 2.0 MHz point stays inside the range everywhere (crossings: best codes 7 to 37) |
| R13 | Scaling and tune current cannot reach 8 mV alone | The arithmetic written into the attempts; three whole designs tried (doc/failures.md); scaling not taken (÷1.5 at most, 17 → 12 mV) | offset, gm_cell, spread, noise, power for each attempt | best 17.2 mV; row pending as out of reach |
| R14 | Node capacitance read from the netlist misses the gates and junctions | MIMs set from measured node responses; bq_hq's unit MIM (11.86u) set from its extracted nodes; the model takes each node's total from the nodes' impedance matrix in the whole filter (AC, the run's corner and code) | bq_hq_ac, every corner, extracted; model bench, every corner | f0 2.006 MHz at tt against 2.009 on the schematic; model cutoff within 0.44 % of the transistors at every corner (nodes at tt: 7.11, 11.72, 4.24, 4.44, 11.22 pF) |

The plan's minor points: the range_low stretch row is met at tt (fc_code0 0.85 MHz, tune bench); the
split tails are in the offset table and in the .noise run; the phase budget is ±1.5°.

## Offset table (R2, R10): the split by device group

Measured by `make offset-split` (snelltune/offset_split.py): the offset bench at tt, code 27 for the
first cut and 26 for the design, 30 fixed-seed samples, schematic netlists, mismatch on in one group
at a time (every other device at nominal, `mm_ok=0`). The hand column is a gm cell's sigma from
Pelgrom's law with the kit's coefficients (sigma(V_T) = 7 mV·um/sqrt(W·L) for an hv NMOS, 3.3 mV at
3u × 1.5u), both sides of the cell counted, each device that feeds one output at half weight (the
CMFB takes half of its error current back as common mode), and its multiplier to the input. Ten
cells at sqrt(10) scale a cell's sigma to the filter's. The budget is each group's share of a 6 mV
filter (an RSS of 5.4 mV leaves room for the 30-sample uncertainty); the last columns are what
meeting it would take and what that costs.

| Group | Devices (each side) | Multiplier, weight | Hand, a cell (mV) | First cut, filter (mV) | Design, filter (mV) | Budget, filter (mV) | Needed | Cost |
|---|---|---|---|---|---|---|---|---|
| Mirror group | M3, M7, M7' 3u/1.5u | gm3/Gm ≈ 0.84; M3 ×1, M7 and M7' ×½ | 4.8 | 12.40 | 12.30 | 3.5 | ÷3.5: area ×12 | 6 to 9° of lag at 2 MHz (D and G poles) against a ±1.5° window |
| PMOS output mirrors | MP1, MP2 3u/1u | (a_i/2)·I_B·R_S', ×½ each | 1.9 | 5.88 | 5.84 | 2.5 | ÷2.3: area ×5.5 | the y-node pole: 6u/2u alone cost 0.45 to 0.57° |
| Tune devices | tp, fp 12u/12u; tn 32u/24u (16u/12u first cut); fn 16u/12u | into G: (R_T + 1/gm3)·gm3·R_eff; into D: R_S'/2 | 1.1 (G), 0.5 (D) | 4.19 | 3.80 | 2.0 | ÷1.9: G's devices at area ×3.6 | drain junctions on G: lag |
| Input pair | M1 56u/0.7u ng=8 | 1 | 1.0 (1.4 with the kit's 3 nm L variation) | 3.37 | 3.37 | 2.0 | ÷1.7: width ×3 | 0.2 to 0.3° a doubling; best code moves |
| CM source and trim | MCS 8u/6u (4u/3u first cut), MTR 2u/2u | CM error current, ×½ | 0.6 | 1.93 | 1.83 | 1.2 | trim at 4× area (by L) | cmc gate load on each cmfb's ctl |
| Split tails | MTAIL 24u/3u | through R_S | 0.45 | 1.11 | 1.11 | 0.8 | area ×2 | source-node capacitance |
| R_S, R_T | rhigh 3u/25u, 2u/22u | R_T vanishes at a_i = 1 | — | 0.37 | 0.58 | 0.4 | — | — |
| Cascodes | MC7, MC7', MPC1, MPC2 | — | — | 0.05 | 0.05 | 0.05 | — | — |
| cmfb, bias and tdac, MIMs | | | — | 0 | 0 | — | — | — |
| **All groups at once** | | | 5.5 a cell, 17.4 filter | **21.10** | **19.80** | **5.4** | | |

The groups outside the mirror already come to 8.7 mV (RSS, design), above the 6 mV aim and the 8 mV
row, so no single lever reaches it; the mirror group is set by the 2 MHz phase. The offset bench's
own draw (extracted gm and cmfb, which number their devices otherwise) reads a different figure
from the same design: the attempts and their figures are in `doc/failures.md`, and the row stays on
`signoff/pending` with its best figure.

## Noise contributions of the first cut (R5)

From a .noise run of the whole filter (10 kHz to 2 MHz, input-referred, the noise bench's fixture)
at the typical corner's best code 27 (tt) and at ss_cold's best code 37 (3.0 V, -40 C), with
ngspice's per-device summary; each device's integrated contribution is summed over the ten gm cells
(both sides) and given as its share of the total noise power. Scratch runs outside CI, made with the
committed schematics and the bench's fixture.

| Group | tt share | ss_cold share |
|---|---|---|
| fn (I_T0 out of G, NMOS 16u/12u) | 26.0 % | 32.0 % |
| tp (I_T into G, PMOS 12u/12u) | 13.6 % | 20.6 % |
| M3 (mirror input diode) | 16.0 % | 12.1 % |
| rhigh R_S and R_T | 15.1 % | 14.9 % |
| tn (I_T out of D) | 5.0 % | 4.2 % |
| M7, M7' (output devices) | 8.4 % | 5.6 % |
| input pair M1 | 4.3 % | below 2 % |
| fp (I_T0 into D) | 2.8 % | 2.0 % |
| PMOS output mirrors | 5.2 % | 3.6 % |
| split tails | 2.4 % | 2.6 % |
| CM trim and CM source, cmfb, bias, tdac | below 2 % together | below 2 % together |
| **Total, input-referred** | **0.307 mV** | **0.399 mV** |

The tune devices that feed G (fn, tp) lead, as R5 foresaw: their current reaches the output through
(1 + gm3·R_T). The row (0.8 mV) is met at every corner with margin.
