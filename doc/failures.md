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
  dBc. Not fixed in the cell; the filter's THD row is met (thd bench: -52.7 dBc at tt, -45.0 dBc at ff_hot).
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
  vcm, CM error 0.6 mV), but the signoff run notes it.
