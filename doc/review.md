# Review table

Each finding of the plan's design review (R1 to R9), of the review of the first cut (R10 to R14) and
of the review after the specification was built (R15 to R17, R22), what the design does about it,
and the bench run that shows it. Unless a row says otherwise, the figures are from `.ci/run` on a
clean clone of ee52b6f (`signoff run` of each configuration, whole; the same figures as c1ee6af's
run but startup's, whose transient now starts from power-off) with every leaf cell and bq_hq
simulated from its extracted layout; each names its bench and corner. The cell is the k = 2 design
(`doc/failures.md`, attempt 6). Where a run shows a miss, the row is on signoff/pending with its
figure.

| # | Finding | What the design does | Shown by | Result |
|---|---|---|---|---|
| R1 | The mirror-gate pole behind R_T against offset sizing | The mirror group sized for offset (M3 17u/4.24u, twice M7's 12u/3u area at the same W/L); its lag, flat over the corners, cancelled by C_C on the outputs' fixed CM paths, whose lead is a ratio of MIMs and flat as well (R11, R15) | gm_cell bench, every corner: phase_2m_deg (row `gm_integrator_phase` in signoff/gm.toml, ±1.5°) | +0.12° tt, +0.53° ss_cold, -0.52° ff_hot (extracted gm, bias, tdac) |
| R2 | Offset terms left out or under-counted | Tuning bidirectional about a_i ≈ 1 at the typical best code; the split by device group (R10, table below, for the first cell); the cell at k = 2 (R15) | offset bench, tt, 30 samples | 5.15 mV against 8 mV: met |
| R3 | Gm = 2·a_i/R_S', not a_i/R_S | R_S 6u/25u (about 5.8 kΩ), gm1 about 0.41 mS, R_S' about 10.6 kΩ: Gm 184 uS near code 33 | gm_cell: gm_us, code_best; tune: code_best | 183.7 uS at code 33 (gm_cell, tt); best codes 32 tt, 40 ss_cold, 15 ff_hot (tune) |
| R4 | CM loops compensated on ctl | Each integrator node is the dominant CM pole (the next cells' C_C add to it); the cmfb is a differential-difference pair into a diode-connected NMOS | cmloop bench, every corner, five loops at the best code; startup bench | worst pm_deg 82.6° tt, 81.2° ss_cold, 83.1° ff_hot (bq_lq n1); startup 6.62 to 6.93 us (every CM within 50 mV of vcm after the startup bench's 2 us supply ramp; the tune bus settles later) |
| R5 | Noise binds at ss_cold | Tune devices long and at high overdrive, 2:1 copies of their references (fn 32u/12u, tn 64u/24u, tp and fp 24u/12u); a_i near 1 at the best code | noise bench, every corner; the first cut's contributions below | 0.206 mV tt, 0.267 mV ss_cold, 0.164 mV ff_hot |
| R6 | Outputs not cascoded | M7 and M7' cascoded on vcn, the CM paths cascoded (40u/1u); PMOS output mirrors cascoded on vcp | gm_cell: gm_rout; filter, tt: function_tt | gm_rout 36,550 at tt (extracted); -0.02 dB |
| R7 | Top codes break at ss_cold | Bidirectional law; the search checks each probed code's five CM nodes against vcm (100 mV); tdac keep-alive current (MK1..MK5) gives code 0 an operating point; where every stepping fails (ss_cold, codes 56 to 63, every cell extracted) a transient operating point of 60 us, settled (benches/fixture.inc) | tune bench, every corner: cm_ok_code0, cm_ok_code63 | codes 0 and 63 simulate at every corner and crossing, CM within 100 mV; at ss_cold and at the crossing ss_rc_bcs, code 63, only by the transient operating point (3.821 MHz at ss_cold, the same after 30 and 60 us) |
| R8 | Cutoff-spread arithmetic | rhigh R_S and R_T sized with the kit's mismatch; σ(Gm)/Gm target 1 % a cell | spread bench, tt, 30 samples | 1.38 % against 1.5 % |
| R9 | Load and ratio | MIM values set from the node totals, less the C_C loads of the cells each node drives; bq_hq's unit MIM again from its extracted nodes (R14) | tune bench, every corner: peaking_db (row `shape`, at most 1 dB); bq_hq_ac (rows bq_hq_f0, bq_hq_q) | peaking 0.16 dB tt, 0.17 ss_cold, 0.24 ff_hot; bq_hq f0 1.999/1.986/1.996 MHz, Q 1.595/1.601/1.619 |
| R10 | The terms outside the mirror group already reach 8 mV | Split by device group before any change (table below, the first cell); the cell at k = 2 divides every group by sqrt(2) and the mirror group took more area | `make offset-split` (first cell); offset bench (k = 2) | first cell: groups outside the mirror 8.7 mV together; k = 2: 5.15 mV in all |
| R11 | The 2 MHz phase window is almost used up | C_C moved from across R_S (lead ∝ R_S·C_C, ×1.71 and ×0.54 over the corners) onto the fixed CM paths (lead C_S/(2·Gm), flat); set on the extracted cell | gm_cell, every corner, extracted | +0.12°, +0.53°, -0.52°: 0.97° of the 1.5° window left at the worst corner |
| R12 | Lower gm3 at the same I_B costs range or headroom | Not used as a lever; I_T0 raised to 32 LSB for the range (R17) | tune at every corner | fc at code 0: 0.655 tt, 0.124 ss_cold, 1.493 ff_hot MHz; at code 63: 3.735, 3.821, 3.945 MHz |
| R13 | Scaling and tune current cannot reach 8 mV alone | Scaling taken with the power budget (k = 2) together with the CM-path C_C that freed the mirror group's area (R15) | offset, gm_cell, spread, noise, power for each attempt (doc/failures.md) | 5.15 mV; row met |
| R14 | Node capacitance read from the netlist misses the gates and junctions | MIMs set from measured node responses; bq_hq's unit MIM (11.94u) set from its extracted nodes; the model takes each node's total and loss from the nodes' impedance matrix in the whole filter | bq_hq_ac, every corner, extracted; model bench, every corner | bq_hq f0 1.999 MHz at tt; model cutoff within 0.11 % of the transistors at every corner (node totals at tt: 14.81, 25.69, 7.89, 9.50, 21.78 pF) |
| R15 | Offset held at half the power budget: the power lever and a lead that tracks the lag not tried | Attempts 4 to 6 (doc/failures.md): the whole cell at k = 2 (11.4 mW plan, R22), overdrive at a fixed pole (dropped: -1.74° at ff_hot), and C_C on the fixed CM paths with the mirror group for offset (kept; reviewed first, doc/design_review.rst) | offset bench, tt, code 32, 30 samples; gm_cell, spread, noise, thd, cmloop, power at every corner | 5.15 mV (row 8 mV, aim 7 mV: met); 11.66 mW |
| R16 | Integrator phase and CM margins within 0.02° and 1.1° of their limits at a corner | The lead now follows the lag (R11); each node's CM pole lower with the next cells' C_C | gm_cell and cmfb_cell at the three corners and the four crossings (`make crossings`); cmloop at the three corners | phase +0.12/+0.53/-0.52° (aim ±1.2°), -0.53 to +0.55° at the crossings; loops worst 81.2° (ss_cold), 81.0° at code 0 (`make cmloop-edges`); replica 83.8° or more at corners and crossings (aim 60°) |
| R17 | The 2.0 MHz point seven codes above the bottom of the range at ff, hot | I_T0 from 28 to 32 LSB (bias MFPS and its cascode 12.8u) | tune at the corners and crossings; tune at ff_hot with iref at 9 uA (scratch) | best codes 32 tt, 40 ss_cold, 15 ff_hot; 40, 15, 18, 40 at the crossings: 15 codes or more from either end (aim 10); iref 9 uA at ff_hot: code 16, 1.997 MHz |
| R22 | Area of the scaled filter against 0.65 mm² | k = 2 rather than 2.2 (integer copy ratios, power); MIMs less the C_C loads | drawn areas (signoff figures): gm 31,078 um², bq_hq 0.226 mm², bias and tdac 0.035 mm² | about 0.57 mm² of cells by hand (lp1 and bq_lq not drawn; README, Layout): within the budget, not yet measured |

The plan's minor points: the range_low stretch row is met at tt (fc_code0 0.655 MHz, tune bench); the
split tails are in the offset table and in the .noise run; the phase budget is ±1.5°.

## Offset table (R2, R10): the split by device group, first cell (k = 1)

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
