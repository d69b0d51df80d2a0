# Review table

Each finding of the plan's design review (R1 to R9), what the design does about it, and the bench
run that shows it. Figures are from the schematic netlists (leaf cells from xschem, the SPICE levels
above them); each names its bench and corner. Where a run shows a miss, the row is on
signoff/pending with its figure.

| # | Finding | What the design does | Shown by | Result of the first cut |
|---|---|---|---|---|
| R1 | The mirror-gate pole behind R_T against offset sizing | M3/M7/M7' at 3u/1.5u (W/L 2) so that C_G ≈ 59 fF and p2 = 1/(C_G (R_T + 1/gm3)) ≈ 97 MHz at tt (about 80 MHz at ss_cold, 112 MHz at ff_hot), ≥ 15 × fc before C_C; C_C = 0.42 pF (cap_cmim 16.8u × 16.8u) across R_S for the residual 2.3° lag only, its reason beside it in xschem/gm.sch | gm_cell bench, every corner: phase_2m_deg (project row `integrator_phase`, ±1.5°) | tt -0.38°, ss_cold +1.41°, ff_hot -1.47°: within ±1.5°, with almost no margin at ff_hot |
| R2 | Offset terms left out or under-counted | Tuning bidirectional about a_i ≈ 1 at the typical best code (R_T carries I_T − I_T0 ≈ 0 there); the offset table below | offset bench, tt, 30 samples (in CI) | 21.1 mV sigma against 8 mV: missed, pending |
| R3 | Gm = 2·a_i/R_S', not a_i/R_S | R_S = 11.5 kΩ (rhigh 3u/25u), gm1 = 207 uS, R_S' = 21.2 kΩ: Gm = 92 uS near code 28 | tune bench, tt: code_best | code_best 27 at tt (plan: about 28); 37 at ss_cold, 7 at ff_hot |
| R4 | CM loops compensated on ctl | Each integrator node is the dominant CM pole; the cmfb is a differential-difference pair into a diode-connected NMOS (low impedance, no capacitor on ctl) | cmloop bench, every corner, five loops at the best code and at codes 0 and 63; startup bench, every corner | cmloop: worst pm_deg 63.2° tt, 64.3° ss_cold, 61.7° ff_hot (bq_hq n1 and bq_lq n1 at every corner); pm_edge_deg 61.7° to 65.4°; startup 1.00 to 1.49 us |
| R5 | Noise binds at ss_cold | Tune devices at high overdrive (NMOS 16u/12u, PMOS 12u/12u); a_i near 1 at the best code | noise bench, every corner; contributions below | tt 0.31 mV, ss_cold 0.40 mV, ff_hot 0.24 mV |
| R6 | Outputs not cascoded | M7 and M7' both cascoded on vcn, the CM trim cascoded; PMOS output mirror cascoded on vcp | gm_cell bench: gm_rout; filter bench, tt: pass_gain_db | gm_rout 27,400 at tt (one cell's output); pass_gain_db -0.02 dB at tt |
| R7 | Top codes break at ss_cold | Bidirectional law; every code simulates; the search checks each probed code's five CM nodes against vcm (100 mV) and fails where not; cm_ok_edge at codes 0 and 63 | tune bench, every corner | codes 0 and 63 simulate at tt, ss_cold and ff_hot; CM errors ≤ 16 mV; cm_ok_edge = 1 at every corner |
| R8 | Cutoff-spread arithmetic | rhigh R_S and R_T sized with the kit's mismatch; σ(Gm)/Gm target 1 % a cell | spread bench, tt, 30 samples (in CI) | 1.17 % against 1.5 %: met (an earlier draw of the same design, before the bias cascodes, read 1.62 %) |
| R9 | Load and ratio | MIM values set from the node totals: each section's f0 and Q were fitted from its own nodes' AC response at one code, so that all three sections share one f0 with Q 1.620 and 0.618, the 2 pF a side load counted at half | tune bench, every corner: peaking_db against an ideal Butterworth of the same fc (project row `shape`, at most 1 dB) | peaking 0.23 dB at tt, 0.63 dB at ff_hot, 0 dB at ss_cold (shape_err_db 0.32) |

The plan's minor points: the range_low stretch row is met at tt (fc_code0 0.83 MHz, tune bench); the
split tails are in the offset table and in the .noise run; the phase budget is ±1.5°.

## Offset table of the first cut (R2)

Input-referred sigma a gm cell, from the first-cut sizes by hand (Pelgrom with A_VT 7 mV·um NMOS,
4.5 mV·um PMOS, rhigh 5 %·um), with the capacitance that each group adds to its node. These are hand
figures, not simulated term by term; the offset bench gives the filter's total.

| Term | Devices | Multiplier to the input | Sigma (mV) | Capacitance added |
|---|---|---|---|---|
| Input pair ΔV_T | M1 56u/0.7u ng=8 | 1 | 0.7 | gates on the previous integrator node |
| Error at the output gate G: ΔV_GS3, ΔV_T7, ΔV_T7' | M3, M7, M7' 3u/1.5u (σV_T 2.33 mV each) | gm3·R_eff ≈ 0.84 (M3 ×1, M7 and M7' ×½ each) | 3.4 | C_G ≈ 59 fF at G (with R_T's) |
| ΔR_T·(I_T − I_T0) | R_T rhigh 2u/22u | vanishes at a_i = 1 (best code) | ≈ 0 at tt | distributed on D–G |
| Tune devices' error current into D | tn 16u/12u, fp 12u/12u | R_S'/2 | 0.4 | drain junctions at D |
| Tune devices' error current into G | tp 12u/12u, fn 16u/12u | (R_T + 1/gm3)·gm3·R_eff | 0.5 | drain junctions at G |
| The two sides' copies of a_i²·I_B at each output | PMOS mirrors MP1/MP2 3u/1u, cascodes 12u/1u | (a_i/2)·I_B·R_S' | 1.0 | the mirror node (pole about 0.3° at 2 MHz) |
| Split tails | MTAIL 24u/3u | through R_S | 0.3 | the source nodes |
| **Sum (RSS) a cell** | | | **3.7** | |

Ten cells at √10 give about 11.7 mV; the offset bench reads 21.1 mV (tt, 30 samples; 14.7 mV in an earlier draw of the same design before the bias cascodes were added). The
dominant term is the mirror group, which R1 holds small for the 2 MHz phase; five times its area would
bring it to about 1.5 mV and the 2 MHz lag back to 6 to 7°.

## Noise contributions (R5)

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
