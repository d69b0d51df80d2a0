# Design failures met, with their cause and fix

Short notes, newest block last. "Run" names the bench, corner and netlist (schematic unless said).

## Leaf cells

- **gm: phase at 2 MHz -5.7° in the first cut** (scratch gm-cell run, tt). Cause: the poles at D and
  G, with M3/M7 at 3.5u/3.5u. Fix: the mirror group to 3u/1.5u, input L to 0.7u, PMOS mirror L to
  1u; the lag before C_C fell to 2.3°.
- **gm: C_C alone could not hold ±1.5° over the corners** (scratch gm-cell runs, every corner). Before C_C the lag is nearly the same at
  every corner (-2.3° to -3.3°), but C_C's lead (MIM × rhigh) moves ×1.8 at ss_cold and ×0.55 at
  ff_hot: with 3° of lag and 0.6 pF, ss_cold read +2.1° and ff_hot -1.8°. Fix: cut the lag first
  (above), then C_C = 0.42 pF for the residual.
- **gm: Gm fell above code 53 at tt** (M7 in triode, Vov3 0.46 V against V_DS7 0.73 V). Fix: M3 group
  at W/L 2; Gm now rises at every code and corner (gm_cell bench, codes_ok = 64).
- **gm: HD3 -45.6 dBc at tt, -39.3 dBc at ff_hot against the cell budget of -50 dBc** (gm_cell bench,
  150 mV pk). Cause: the input device in weak to moderate inversion; its cubic is not suppressed
  enough by gm1·R_S = 2.4. A sweep of W1 from 10u to 160u (R_S re-set each time) gave at best -46.5
  dBc. Not fixed in the cell; the filter's THD row is met (thd bench, every cell extracted: -52.9 dBc
  at tt, -45.2 dBc at ff_hot; an earlier schematic run read -52.7 and -45.0).
- **bias: vbn floated** where the iref diode was first used as vbn. Fix: a separate 4u/4u diode at 5 uA.
- **bias: iunit and I_T0 copies were 1.3 to 2.2 % high** (tdac_cell bench with the bias cell, tt:
  err_max_pct 2.15). Cause: MU and MFPS uncascoded, their drains at the tdac pin (1.3 to 2.2 V) and at
  the vfp diode (about 2 V) against M0's 0.95 V. Fix: cascodes MUC and MFPC on vcn (err_max_pct 0.63).
- **tdac: uncascoded vtp copy MN2 +1.6 % at code 1** (tdac_cell, tt). Cause: its V_DS at vtp (2.46 V)
  against vtn (0.62 V). Fix: cascode MCN2 with an I_T/4 tracking bias.
- **tdac: a zero-current state at ss_cold, codes 52 and 54** (itp ≈ 0, mono = 0). Cause: the loop
  g2 → MCN2 → vtp → MP7 → g2 can rest at zero current. Fix: the start current MPS.
- **tdac: uncascoded units +0.3 % at code 1.** Fix: the self-biased cascode (rppd R1).
- **cmfb: the bench's own cascode bias put the replica trims near triode** and showed a 25 to 40 mV
  CM error (cmfb_cell bench, tt) that the cell did not make. Fix: the bench now takes its bias from the bias cell and its
  replica devices are the gm cell's.
- **xschem exited 10 with a netlist written** (cmfb, tdac). Cause: symbol pins in/out while the
  schematic used iopin for every port. Fix: ipin/opin/iopin matching the symbol.
- **Device names came out as "XXM1".** Cause: naming a device XM1 while spiceprefix=X adds an X. Fix:
  devices are named M1, MD and so on.

## Sections and benches

- **Passband peaking 0.85 dB at tt with the first MIM values** (tune bench, tt). Cause: the MIM values
  were the nominal node totals less an estimate; the gates, outputs and wiring on each node differ,
  and bq_lq's n2 (with the load) came out with its f0 7 % high and Q 0.644. Fix: each section's f0
  and Q fitted from the AC response of its own nodes at one code; the MIMs were set so that all
  three sections sit at one f0 with Q 1.620 and 0.618 (peaking 0.23 dB after).
- **ngspice: a vector made with `let const.x = ...` that did not exist yet in the const plot could
  not be read** ("no such variable"). Fix: each bench makes its result vectors in the const plot
  before the first analysis.
- **cmloop: single voltage injection read a second unity crossing near 1 GHz** (cmloop bench, tt). Cause: at hundreds
  of MHz the cmc gates' impedance is no longer far above the diode-loaded ctl's. Fix: Middlebrook's
  double injection (a voltage run and a current run a loop).
- **cmloop: the low-frequency phase of bq_lq n2 was -65° at 1 kHz** (cmloop bench, tt). Cause: its dominant pole (the
  2 pF load on the node's tens of Mohm) lies below 1 kHz. Fix: the sweep starts at 1 Hz.
- **noise: "no data saved for Noise analysis".** Cause: the search's `save` list. Fix: `save all`
  before the .noise run.

## Checks of the plan's second review

- **A missing C_C** (scratch copy of the gm cell without C_C, schematic): the tune bench at tt picks
  code 24 (not 27) and reads peaking_db 0.98 dB; at ff_hot code 6 and 0.99 dB. The passband row
  `shape` (at most 1 dB) therefore does not catch this slip by itself in this design, whose lag
  without C_C is 2.3 to 3.3° rather than the 3.8° of the review's case. The gm_cell bench reads
  phase_2m_deg -2.32° at tt without C_C, outside the row `integrator_phase` (±1.5°), which catches it.

## Noticed and left for the corner work

- **The mismatch rows moved between two runs of nearly the same design** (offset and spread
  benches, tt, 30 samples): 14.7 mV and 1.62 % before the bias cascodes MUC and MFPC, 21.1 mV and
  1.17 % after. Two devices more change every later device's random draw, and a 30-sample sigma is
  uncertain by about ±13 %; the offset row misses either way, the spread row sits near its limit.

- **ss_cold, code 0: the operating point converges only through ngspice's transient fallback**
  (tune, thd, noise, filter, startup and cmloop at ss_cold; every other code and corner converges by
  gmin stepping). At code 0 and -40 C the tune currents are zero and a_i is about 0.13, so the output
  devices and the tdac's diodes carry almost no current. The results there look sound (outputs at
  vcm, CM error 0.6 mV), but the signoff run notes it. Fixed: the tdac's keep-alive current
  (MK1..MK5, 0.26 to 0.33 nA into vtn) gives code 0 an operating point; no run log at the corners
  or crossings shows the fallback since (signoff run of every configuration; `make crossings`).

- **The CM loops' static error grew with the k = 2 trim's current** (cmfb_cell, the gm's CM paths
  at k = 2 as stand-ins, ntrim 3, open node): cm_err_mv +19.8 at tt, +17.4 at ss_cold, +21.6 at
  ff_hot on the schematic cmfb and bias, +51.6, +45.0 and +57.0 on the drawn ones, against -18.7 mV
  with the k = 1 stand-ins (tt). Cause: the trim 4u/2u carries the CM source's 9.8 uA less the
  fixed sink's 4.2 uA, 5.6 uA (6.2 uA on the drawn bias's vbp), against 2.5 uA in 2u/2u before, so
  ctl sits higher and the DDA further from balance (about 17 uA/V a trim, open-loop copy). Left for
  the cell: a sink that leaves the trim k times its first current (5 uA) holds ctl's first level.
  The replica's margin is not moved by it (84.0 to 85.7 deg).

## The offset redesign (three attempts; the row stays unmet)

The offset row asks for 8 mV sigma (offset bench, tt, 30 samples). The first cut read 21.1 mV. Its
split by device group (`make offset-split`: the offset bench at tt, code 27, 30 samples, schematic,
mismatch on in one group at a time; sigma in mV): mirror group M3/M7/M7' 12.40, PMOS output mirrors
5.88, tune devices 4.19, input pair 3.37, CM source and trim 1.93, split tails 1.11, R_S and R_T
0.37, cascodes 0.05; cmfb, bias and tdac, MIMs 0 (every sample equal). The groups outside the mirror
come to 8.7 mV by themselves (RSS), so no single lever reaches the row; the mirror group is held by
the integrator's 2 MHz phase (rows `integrator_phase`, `shape`). Each attempt below is a whole
design, run on the gm_cell bench at every corner before the filter benches.

- **Wire loads first** (first cut plus the estimated cap_cpara on D, G, y, the sources and the
  outputs; gm_cell, schematic): phase at 2 MHz -0.50° tt, +1.27° ss_cold, -1.58° ff_hot: ff_hot
  out of ±1.5°. Without C_C the lag is flat over the corners (-2.44°, -2.50°, -2.46°), while C_C
  across R_S leads as R_S²·C_C/R_S' (×1.91 at ss_cold, ×0.46 at ff_hot against tt): no value of
  C_C across R_S holds ±1.5° at all three corners.
- **Attempt 1: area wherever a node can take it** (input pair 112u/0.7u ng=16, PMOS output mirrors
  6u/2u, tn and fn 32u/24u, CM source 8u/6u, trim 3u/3u, with the wire loads). Offset 15.1 mV (tt,
  30 samples, schematic). Phase -1.52° tt, +0.46° ss_cold, -2.83° ff_hot (gm_cell, schematic); the
  lag without C_C grew to 3.6 to 3.8° (the input pair at twice the width costs about 0.3°, the PMOS
  mirror at 6u/2u 0.5 to 0.65°, most at ff_hot) and no C_C fits it. Spread, noise and power were
  not run: the phase rows fail at two corners. Cause: every femtofarad on D, G and y is lag that C_C
  must cancel, and C_C's lead does not follow the corners.
- **Attempt 2: cross-coupled feed-forward capacitors C_X** (inn to D_p, inp to D_n, 0.18 pF each,
  on attempt 1), meant as a lead of time constant C_X·R_S'/2 that follows the mirror's lag. Reviewed
  first (doc/design_review.rst, "Review of the offset redesign of the gm cell"). Phase -1.93° tt,
  +0.49° ss_cold, -3.52° ff_hot (gm_cell, schematic): a lag, not a lead, because D swings by -0.61
  of the input (gm3·R_S'/2 = 0.82 < 1), so C_X pulls D the wrong way. Offset, spread, noise and
  power were not run on transistors; the review estimates 8.8 to 10.8 mV even if the phase could be
  held. C_X was dropped.
- **Attempt 3, the design kept: C_C as two cross-coupled halves, tn and the CM source at four times
  the area** (CCp from sp to inn, CCn from sn to inp, bottom plate on the input; tn 32u/24u, MCS
  8u/6u; wire loads). The current that a half injects splits between the two sources in the ratio
  of R_S to R_S', so its lead goes as R_S·C_C (×1.71 at ss_cold, ×0.54 at ff_hot) and fits the flat
  lag. Phase -0.30° tt, +1.28° ss_cold, -1.35° ff_hot (gm_cell, schematic, C_C 15.2u); on the
  extracted gm, C_C re-set to 15.5u: -0.27° tt, +1.46° ss_cold, -1.44° ff_hot. Offset 13.7 mV (tt,
  30 samples, schematic gm, extracted cmfb); its split (schematic cmfb) 19.8 mV against the first
  cut's 21.1 under the same draw: mirror group 12.30, PMOS mirrors 5.84, tune 3.80, input pair 3.37,
  CM 1.83, tails 1.11, resistors 0.58, cascodes 0.05. Most of the gap between 13.7 and 19.8 mV is the
  draw (the extracted cmfb numbers its devices otherwise), not the design: attempt 3 is about 6 %
  better than the first cut. Spread 1.07 % (spread bench, tt, 30 samples), noise 0.309 mV tt, 0.402
  ss_cold, 0.245 ff_hot (noise bench), power 5.60 mW (power bench, tt), all schematic gm. With every
  cell drawn and extracted: offset 17.2 mV (tt, code 27, 30 samples) and 17.4 mV over 300 samples
  (code 26, extracted gm and cmfb), which puts the 13.7 mV above down to a lucky draw; phase -0.29°
  tt, +1.42° ss_cold, -1.46° ff_hot; spread 1.14 %; noise 0.310 mV tt, 0.410 ss_cold, 0.243 ff_hot;
  power 5.74 mW.

Why 8 mV is out of reach for this cell: the mirror group must fall from 12.3 to about 5 mV (6 to 12
times its area), which adds 4 to 8° of lag at 2 MHz against a window of ±1.5° that the phase rows
hold and that attempt 3 already uses to within 0.05°; the groups outside the mirror stay near 8 mV
by themselves; the levers that cost no lag (overdrive, I_B·R_S') give about ×0.6 together and are
bound by the ranges, headroom at 3.0 V and THD at ff_hot (design review, case 3). The row stays on
signoff/pending with the best figure and these attempts; the decision on it is the specification
owner's.

## The offset with the power budget (attempts 4 to 6; the row met)

Attempts 1 to 3 kept the filter at 5.74 mW, half of the power row. Each attempt below is a whole
design, judged first on the gm_cell bench at every corner, then on the filter.

- **Attempt 4, the power lever alone** (k = 2: every width and finger count of the gm cell twice,
  R_S and R_T at twice the width, C_C and the integrating MIMs twice, I_T, I_T0 and the CM path
  twice through 2:1 copies of the unchanged bias and tdac; scratch copy of the extracted gm with
  its widths doubled). Offset 12.0 mV (offset bench, tt, code 27, 30 samples), 11.65 mV by the
  model; phase -0.32° tt, +1.34° ss_cold, -1.44° ff_hot (gm_cell); power 10.4 mW at the operating
  point (tt). Spread, noise, THD and the CM loops were not run: the offset is 1.5 times the row.
  The same copy with each cell's ten instances as parallel instances (each its own draw) read
  14.19 mV over 29 of 30 samples (one sample found no operating point).
- **Attempt 5, overdrive at the same pole** (attempt 4 with the mirror group's overdrive raised
  ×1.3 at a fixed D/G pole). Model 10.75 mV (tt); phase -0.63° tt, +1.03° ss_cold, -1.74° ff_hot
  (gm_cell): ff_hot outside ±1.5°, and codes_ok 62 at ss_cold (the gm_cell bench's 64-code sweep
  of the time: Gm against the code not monotonic at two codes). Dropped; the offset bench, spread, noise, THD, CM loops and power were not run.
- **Attempt 6, the design kept: C_C on the outputs' fixed CM paths and the mirror group for
  offset** (k = 2 as in attempt 4; the four C_C on the CM source's node cs and the trim's node tr,
  which move with the integrator's lag and not with R_S and the MIM; each CM path at 10 uA through
  a wide cascode MCC/MTC 40u/1u; the trim at 4u/2u with a fixed sink MFS 4.2u/12u on vfn for the
  rest of the path's current; M3 17u/4.24u, twice M7's area at the same W/L; M7 and M7' 12u/3u;
  PMOS mirrors MP1, MP2 12u/2u; I_T0 32 LSB; reviewed first, doc/design_review.rst). Every cell
  extracted (gm, cmfb, bias, tdac, bq_hq), `.ci/run` on a clean clone of c1ee6af: offset 5.15 mV (offset
  bench, tt, code 32, 30 samples); phase +0.12° tt, +0.53° ss_cold, -0.52° ff_hot (gm_cell);
  spread 1.38 %; noise 0.206 mV tt, 0.267 ss_cold, 0.164 ff_hot; THD -46.1 dBc at ff_hot;
  worst CM loop margin 81.2° (cmloop, ss_cold, bq_lq n1); power 11.66 mW (power bench, tt).
- Failures met on the way to attempt 6: C_F across the mirror's node x8 as a lead (it follows a_i:
  +0.66°, +1.15°, +0.22° over the corners, gm_cell, schematic); C_C into cs alone with the CM path
  at 5 uA (the stopband fell from 48.1 to 42.3 dB); the trim carrying the whole CM path (the CM
  loops at 53.9° at ss_cold, the review's case 1); MFS at 6.4u and 5.3u (CM error 98 and 48 mV; 4.2u gives about 20 mV); the PMOS mirrors
  at twice the length at the same width (the CM balance lost at code 63 at ss_cold, 3.0 V, for
  headroom; codes_ok 55); KLU's transient fallback at tt, codes 27 and 30 (an unsettled tune bus,
  wrong cutoff; fixed by the default solver, see "Drawn cells"); C_C above 30u (the MIM generator's clamp, "Drawn
  cells").

## CI time

- **`.ci/run` at 273 core-minutes, two benches timed out** (clean clone of 5fe45cc, 8 cores: user
  272.6 + sys 1.3 minutes, 67 minutes of wall time; cmloop at ss_cold and the model bench at tt
  stopped at signoff's 30 minutes). Cause: the k = 2 filter, extracted, has some 2,500 MOS
  instances (one a finger), and each operating point found from zero takes ngspice's gmin
  stepping about 950 Newton iterations, about 20 s at tt; every AC run, noise run and transient
  finds its own. The runs were mostly operating points: the code search's eight probes in each of
  seven benches, the cmloop bench's thirty AC runs (five loops, two injections, three codes), the
  model bench's sensitivity runs (420 devices, two steps each) and impedance matrices. Neither a
  plain Newton step from the last solution nor one from a nodeset of a neighbouring code (one LSB
  away) converges (scratch runs, tt, code 32 to 33); from a nodeset of the same point it converges
  in 13 iterations. Fix: fewer operating points, each bench's figures unchanged (tt and ss_cold
  runs before and after, in the commits' messages): the search by the
  secant from code 32 (2 to 4 probes; tune 5 to 6 with codes 0 and 63); the model's and the
  cmloop's runs at one code from that code's operating point as nodesets; the sensitivity runs a
  group of parallel fingers at a time (92 runs); the CM loops at codes 0 and 63 outside CI (`make
  cmloop-edges`); gm_cell's 64-code sweep replaced by its own secant search; records of 2 periods
  (thd) and 1 (filter); the start-up transient from power-off (uic), where the operating point at
  zero supply failed every stepping at ss_cold; KLU in the two mismatch benches; thd, noise,
  filter and power in two stages (the search, then the main analysis from the best code's
  operating point as nodesets, benches/staged.py). `.ci/run`, clean clone, 8 cores: c1ee6af 175.5
  core-minutes (38 minutes of wall time), 6dea9e1 121.8 (25.9 minutes), ee52b6f 109.8 (22.7
  minutes).

- **gm_cell's CM balance missed its crossing at ss_rc_bcs** (crossings, after the CM balance went
  from one 2 mV sweep of 0.4 to 1.4 V to a 20 mV sweep and a 2 mV sweep over the step that held the
  crossing). Cause: the coarse sweep's linear interpolation of a curved icm put the crossing at
  0.8816 V, in the step above the true one, and the fine sweep over that step alone found nothing.
  Fix: the fine sweep over that step and one either side (0.88171 V at ss_rc_bcs; tt unchanged).

## Drawn cells

- **cmfb: dummies on node x cost 10° of replica margin** (cmfb_cell, extracted, tt). Cause: the
  dummy fingers' gates and junctions on the high-impedance node x. Fix: dummies on the tail net;
  59.5° at tt.
- **Benches probing devices failed on extracted cells.** Cause: the extracted netlist numbers its
  devices anew, so `@m...` probes miss. Fix: the benches probe nets (currents through the bench's
  own supplies); gm_cell's device probes were dropped.
- **Vias from Magic's via2_draw came out wrong in the cmfb script.** Fix: the scripts draw each via
  as a 0.2 um square of their own, with its metal landings.
- **gm LVS refused the estimated wire loads.** Cause: signoff's LVS fails ideal elements, and
  cparasitic is one. Fix: a drawn cell's wire loads leave its schematic (its extraction gives them).
- **gm: three drain fingers of M1p floated** (LVS). Cause: drain strips of the generator's fingers
  not joined. Fix: every drain strip joined.
- **gm: C_C's top plate open** (LVS). Cause: the TopVia1 under its 0.62 um. Fix: TopVia1 drawn at
  0.62 um (TV1.a).
- **gm: a side n-well reached vdd only through the well** (LVS: a source fed only through a well is
  open). Fix: the well's devices tied to vdd on metal.
- **gm: 70 M2.d and 27 M3.d errors** (DRC). Cause: the Metal2 gate contacts of short fingers and
  Metal3 landing squares under the minimum area. Fix: each grown to the rule (0.144 um² on Metal2,
  0.4 um squares on Metal3).
- **gm: NW.f1 and NW.e1** (DRC). Cause: guard rings too close to an n-well. Fix: the rings 0.62 um
  from the well.
- **gm: ff_hot phase -1.69° on the first floorplan** (gm_cell, extracted). Cause: long output
  wiring (25 fF a side). Fix: the outputs' devices on their own side and shorter trunks (11 fF);
  -1.49°, then C_C 15.5u for -1.44°.
- **gm extracted: Gm non-monotonic at one code at ss_cold** (gm_cell, extracted gm: codes_ok 63).
  Cause: the tune copies drawn as two fingers against single-finger references in bias and tdac (a
  systematic +0.7 % in tp and fp, -1.8 % in fn, -1.0 % in tn). Fix: the references as two fingers
  of the copies' size (tdac MN1 32u/24u like tn): codes_ok 64 at every corner (gm_cell, gm, bias and
  tdac extracted).
- **gm extracted: output resistance 247 Mohm against 307 on the schematic** (gm_cell, tt). Noted;
  gm_rout stays above its use in the filter (pass gain, filter bench).
- **tune at ss_cold timed out with every cell extracted** (tune bench, ss_cold, extracted gm, cmfb,
  bq_hq, bias and tdac: signoff's 30-minute limit after code 38). Cause: each operating point took
  80 s with ngspice's default solver (SPARSE 1.3), with dynamic gmin stepping. Fix: `.options klu`
  in the filter benches: one op of the same deck 6 s; the op agrees to 1 uV on every node and the
  AC response to 1e-4 dB (scratch run of the tune deck, ss_cold, code 0). KLU breaks .noise, so the
  noise bench searches its code on KLU and switches to the default solver (`option sparse`) for
  .noise: 0.309967 mV either way (scratch run of the noise deck, tt, extracted cells).
- **tdac_cell read 3.06 % copy error after the references became two-finger devices** (tdac_cell,
  tt, schematic). Cause: the bench's measured copies and loads were still one-finger 16u/12u and
  12u/12u, no longer the gm's tn and tp. Fix: the bench copies the gm's devices (tn 32u/24u, tp
  12u/12u, two fingers each): 0.43 % at tt.
- **tdac_cell stopped on the extracted tdac.** Cause: its headroom figures probed `@n.xdut.xmn2...`,
  and the extracted devices are renumbered. Fix: the bench prints V_DS from node voltages.
- **bias, tdac: LVS found no rppd.** Cause: Magic writes rppd without EXTBlock (111/0). Fix:
  `layout/rhigh_marks.py --rppd` adds EXTBlock, gaps under 0.32 um closed (the first try failed
  EXTB.b).
- **tdac: LVS short of devices.** Cause: the array rows were named R0..R3 and the resistor R1
  replaced row 1 in Magic. Fix: rows renamed A0..A3.
- **bias, tdac: M2.d (minimum Metal2 area)** on the switch gate pads (l = 0.45 um), one-finger
  0.5 um PMOS strips and rppd heads. Fix: each grown to 0.16 um².
- **tdac: M4.b and V3.b**, two stubs of one net 0.22 um apart from the two sides of a channel. Fix:
  one via and a Metal4 bridge.
- **bq_hq: extracted f0 3.4 % low with the first MIM values** (bq_hq_ac, tt, extracted: 1.984 MHz at
  code 29 against 2.054 on the schematic). Cause: the drawn wiring and bottom plates add about
  0.4 pF to C1 and 0.15 pF to C2 against the estimated 20 and 12.5 fF a side; 257 fF of it lies
  between the n1p and n1n lines. Fix: the unit MIM from 12.09u to 11.86u; code 28 reads 2.006 MHz.
- **bq_hq: M4.b and V4.b** (first DRC). Cause: a street line of the capacitor array 0.07 um from a
  trunk of the same net. Fix: the script places the array so that every line keeps 0.5 um from the
  trunks.
- **bq_hq: 54 fF between n1n and outp, 29 fF between cmi1 and cmi2** (signoff extract). Cause:
  neighbouring buses. Fix: vss buses between the n1 and out pairs, the cmi/cmo buses between bias
  lines, the street order swapped: 10 to 22 fF and 5 fF after.
- **gm_cell at ss_cold lost its operating point under KLU** (gm configuration, gm_cell, ss_cold,
  gm, bias and tdac extracted: "singular matrix" at an rppd mid-node of the extracted tdac and at
  PSP internal nodes, then the transient fallback, which failed). Cause: KLU's pivoting on the
  small cell deck; the default solver converges there by gmin stepping. Fix: the cell benches
  gm_cell and tdac_cell keep the default solver; KLU stays in the filter benches, where it is fast
  and converged.
- **KLU lost the k = 2 filter's operating point** (model bench's filter deck, tt, code 32; bq_hq_ac,
  tt, about code 23; schematic): "singular matrix: check node ...#NOI", both gmin steppings and
  source stepping failed, and ngspice's transient fallback (10 us) took its place, with the tune
  bus unsettled (bq_hq_ac: the fallback itself failed). The tune bench at HEAD passed its probes
  on KLU only after 70 to 86 singular-matrix warnings a run and source stepping at ff_hot. Cause:
  not found in full; the nodes it names are the PSP devices' inner nodes, and KLU failed again when
  started from a converged solution (a gshunt of 1e-10 S let it converge, moving vtp by 0.5 mV, and
  1e-11 S did not). Fix: the filter benches' operating points on the default
  solver with no transient fallback (`optran 0 1 1 0 1u 0` in benches/fixture.inc, and in
  bq_hq_ac): an operating point that no stepping reaches is an error. The default solver converged
  at all 64 codes at tt, ss_cold and ff_hot (scratch sweep of the operating point, schematic), to
  the same node voltages with and without the first plain Newton step.
- **No operating point at ss_cold, codes 56 to 63, with every cell extracted** (tune bench,
  ss_cold, gm, cmfb, bias, tdac and bq_hq extracted: code 63 failed, and with it every bench whose
  code search probes code 63 there). Dynamic and true gmin stepping and source stepping all fail
  ("singular matrix" at the lp1 input gm's CM source node csp); more gmin steps, a gmin factor down
  to 1.2, higher iteration limits, KLU, looser tolerances, a shunt resistance of 10 Gohm to 1 Tohm,
  pivot settings and nodesets of the integrator nodes at VDD/2 failed as well (scratch runs of one
  operating point, code 63). Codes 48 and below converge. A transient from power-on reaches a sound
  operating point (every CM within 15 mV of vcm), the same cutoff at code 63 after 30 and after
  60 us (3.821701 MHz). Cause: not found in full; the schematic gm converged at every code. Fix:
  ngspice's transient operating point where every stepping fails, over 60 us in steps of at most
  100 ns (benches/fixture.inc): tune at ss_cold, code 63 3.82 MHz, best code 40 at 2.017 MHz. The
  model bench still refuses a transient operating point (its filter runs sit at codes near its
  best).
- **The default solver's operating point took 8.8 s at ss_cold** (one op, code 39, schematic; KLU
  1.7 s). Cause: its first factorization, from the starting guess, picks off-diagonal pivots and
  the matrix fills to 31,558 non-zeroes; that order stays for the whole run (factor time 5.6 s of
  it). Fix: no first plain Newton step, so the first factorization has gmin on every diagonal:
  3,840 non-zeroes, 2.4 s, the same solution. Tune bench, schematic: 53, 64 and 48 s at tt,
  ss_cold and ff_hot (KLU at HEAD: 32, 51 and 55 s), the same figures.
- **cmfb_cell read a recovery time of 10 us (its window) at ff_hot** (cmfb configuration, extracted
  cmfb and bias). Cause: the bench timed the CM level into 20 mV of vcm, and the loop's static CM
  error at ff_hot is 22.7 mV. Fix: the time into 20 mV of the settled level.
- **gm at k = 2: fp, fn and tp drain strips mis-assigned** (LVS, `signoff run signoff/gm.toml
  --only drc,lvs`: 22 PMOS against 20, fp fingers with both ends on dn). Cause: the script took
  every strip between two fingers of one device as its drain, so a run of four fingers had three
  drains in a row. Fix: drains and supplies alternate within a run.
- **gm at k = 2: inn's two MIM bottom plates open** (LVS, same run). Cause: M1N's gate track
  stopped short of the input trunk. Fix: the track reaches the trunk.
- **gm at k = 2: M3.d on six ring taps, M4.d on the tail's sn via** (DRC, same run). Cause: taps of
  the rings under the MIMs with no track (Metal3 under the minimum area); the sn trunk began at
  R_S's end, above the tail's sn track (an isolated via, the tails' sn open). Fix: those taps
  dropped (the rings tie the substrate), the trunk from the tails' track.
- **gm: C_C above 30 um failed DRC and LVS** (MIM.e, TM1.b, top plates open, at 31.6u and 32.4u).
  Cause: the kit's Magic generator draws a cap_cmim 30 um a side at most (wmax, lmax in
  ihp-sg13g2-cap.tcl) and clamps a larger one without an error, so the script's tabs missed the
  plates. Fix: each C_C as two MIMs 30u wide in parallel (m = 2), one over the other, plates joined.
- **gm drawn: phase -1.09 deg tt, -0.80 ss_cold, -1.62 ff_hot at the schematic's C_C**
  (28.6u x 28.6u; gm_cell, gm, bias and tdac extracted; the schematic reads -0.45, -0.15, -0.96).
  Cause: the drawn cell's wiring and junctions, about 0.6 deg of flat lag. Fix: C_C 2 x 30u x
  17.15u (1.55 pF against 1.23), from two runs at 16.4u and 17.6u (mid-points -0.25 and +0.16 deg).
- **bq_hq around the k = 2 gm: Q 1.480 at tt with the schematic's first fit** (47 + 47 C1 and
  13 + 13 C2 units of 11.86u; bq_hq_ac, tt, extracted: f0 2.002 MHz at code 33). Cause: the drawn
  gm's C_C, 1.55 pF against the 1.23 pF of the fit, loads each node more and leads it (its load
  has a conductance through the cascode's 1/gm). Fix: 50 + 50 and 10 + 10 units (98/22 read
  1.546), unit 11.94u for f0 at the best code: Q 1.595, 1.601, 1.619 and f0 1.999, 1.986,
  1.996 MHz at tt, ss_cold, ff_hot (`signoff run signoff/bq_hq.toml`).
- **bq_hq: no pattern of 15 x 8 units puts each half of 13 + 13 C2 units on the centre** (the
  pattern search). Cause: point symmetry with an even row count leaves an odd count of a half's
  units on each side of the centre line, each at an odd half-pitch. Fix: moot at 10 + 10, where A,
  B, P and Q all sit on the centre.
- **The R_S-half fault no longer fails the cutoff row** (tune, ff_hot, patched copy, every drawn
  cell extracted: best code 1, 1.981 MHz; code 0 1.937 MHz). Cause: I_T0 at 32 LSB gives ff_hot
  room below its best code (15), and the tuner takes up the fault's Gm; no corner tunes higher at
  code 0. It shows in THD: -38.77 dBc at ff_hot against -46.14 (thd bench). Fix: the fault's entry
  in signoff/snelltune.toml fails the thd row; the design is not moved to catch it.

## The model bench

- **Gm at every code took 3.5 minutes a corner** (scratch run of a code sweep of the gm cell with
  the tdac, tt, extracted): each code step of the tdac cost 1.6 s of Newton iterations (0.9 s on
  KLU). Fix: Gm is read against I_T from the tune references fed by the bench (one smooth DC sweep,
  6 s), and the tdac's I_T at codes 0, 1, 2, 4, 8, 16, 32 and 63 (8 operating points); the model
  sums the bits' steps, and the sum at code 63 is within 0.11 % of the simulated one
  (model.it_sum_err_pct, model bench, every corner).
- **gm_it fell back to a transient operating point at ss_cold** (model bench, ss_cold, extracted).
  Cause: the DC sweep's step to I_T = 0, where the tune references carry no current. Fix: the sweep
  stops at 0.25 uA; code 0 (I_T under 1 nA) takes Gm on the line through 0.25 and 0.5 uA (tested
  against a known curve). A first try at that corner, the tdac at code 0 as the bias cell's iunit
  load, did not change it; the tdac now sits at code 32 there.
- **Sensitivity lines lost their numbers.** Cause: ngspice wrote a warning to stderr in the middle
  of a stdout line, both into one log. Fix: the bench keeps stdout and stderr apart and checks both
  for errors and for the transient fallback.
- **Control-block values came out empty.** Cause: `let const.x = ...` makes no new vector in the
  const plot, only assigns to one that exists. Fix: the vectors are made in const first (`let gb = 0`).
- **CI took 43 minutes with the model bench** (clean-clone `.ci/run`, 8 cores; snelltune's spec
  group 28 minutes). Cause: signoff starts the command bench after the deck benches, and at ss_cold
  it ran 15 minutes, 9 of them the sensitivity runs. Fix: the sensitivity runs (offset and cutoff
  sigma) only at tt, the corner of the specification's mismatch rows.
- **The model's cutoff 3.1 to 3.4 % above the transistors after the gm's C_C moved to the CM
  paths** (model bench, schematic, with the loss left out: 2.0545 against 1.9864 MHz at tt, code 30;
  3.09 % at ss_cold, 3.21 % at ff_hot). Cause: each gm input's C_C reaches a cascode source through
  its 1/gm, so it loads its node with a conductance that grows as ω² (2.4 uS at 2 MHz on a node with
  two inputs, read from the impedance matrix), which lowers both biquads' Q; the model kept Im(Y_mm)
  alone. Fix: each node's loss L = (Re Y_mm less its self-loading cells' Gm and its outputs' g_o)/ω²
  from the same matrix, in the node equations as -s²L. With it 0.87 % at tt, 0.80 % at ss_cold,
  0.79 % at ff_hot.
- **The rest of the model's error was its fit of Gm(f)** (model bench, schematic): the two-zero,
  two-pole fit lagged the cell's Gm by 0.18 to 0.22° at 2 MHz (3.7 % and 1° above 10 MHz), and the
  cell run's Gm was read on its 1 kohm loads, with the outputs' own capacitance, which the impedance
  matrix already holds. Fix: Gm at shorted outputs (loaded Gm less the output admittance times the
  outputs' swing), fitted with three zeros and four poles (0.001 % and 0.001° to 50 MHz); a fit with
  a pole in the right half-plane is refused. Cutoff error 0.42 % at tt, 0.14 % at ss_cold, 0.26 %
  at ff_hot; noise 2.1, 1.8 and 2.0 %.
- **The model's best code did not settle at ff_hot** (model bench, schematic: 11 then 10). Cause:
  the nodes' loads move with the code, and with two codes each pointing at the other the bench gave
  up after two filter runs. Fix: impedance-matrix runs until a code repeats, then of the codes in the
  cycle the one whose cutoff on its own loads lies nearest 2.0 MHz, and the whole filter's AC and
  .noise once, at that code.
- **The model bench fell back to transient operating points** (model bench, schematic, at the
  committed k = 2 cell): at tt the filter's matrix on KLU was singular at code 32 ("check node
  ...#NOI", every stepping failed); at ss_cold the cell fixture's cmc sweep failed at its first point
  (0.4 V), which a DC sweep solves with its own iteration limit itl2 = 50. Fix: the filter's decks on
  the default solver; itl2 = 200 in the cell fixture.

