Second review of the plan: cases that held
==========================================

Cases found by reading the plan and the specification, each checked here against the design as it
now stands, with the shortest run that shows it. The first review's findings (R1 to R9) and what the
design does about them are in ``doc/review.md``.

1. A peaking filter passes every row
------------------------------------

The locked rows hold the cutoff at the best code, the gain of a 200 kHz tone, the 6 MHz
attenuation and the selectivity, but none of them holds the passband's shape. An integrator that
lags at 2 MHz (a missing or ineffective phase-delay capacitor C_C) raises the Q of the 1.62 biquad;
the search for the best code then picks a lower code that puts the -3 dB point back at 2.0 MHz, and
the passband peaks near 1.5 MHz while the cutoff, function and stopband rows still pass.

The case held for the plan: no row or bench judged the shape. The design now has its own row
``shape`` in ``signoff/snelltune.toml``: the tune bench compares, at every corner's best code, ``|H|``
from 10 kHz to the cutoff with an ideal fifth-order Butterworth of the same cutoff (both normalised
at 10 kHz) and prints the largest excess as ``peaking_db`` (at most 1 dB) and the largest deviation
either way as ``shape_err_db``. ``tests/test_measure.py`` shows that a set 1.2 dB peak near 1.5 MHz
reads as 1.2 dB and an ideal Butterworth as zero. A run of the tune bench at tt with C_C taken out
of a copy of the gm cell is recorded in ``doc/failures.md``.

2. Signed model errors pass one-sided rows
------------------------------------------

The model rows have upper limits only (fc_err_pct at most 3, noise_err_pct at most 20). A bench that
prints 100 × (model/transistors − 1) passes a model that is 15 % or 50 % low, and a model that leaves
out a noise source or a term of Gm errs just that way.

The case held for the plan. The model is not built yet; its entry on ``signoff/pending`` carries the
rule: both figures are the absolute percentage difference against the transistors' figure, and the
model's tests take a model above and below the transistors.

Review of the offset redesign of the gm cell
============================================

The plan reviewed here changes the gm cell for the offset row: cross-coupled feed-forward capacitors
C_X (cap_cmim, inn to the p side's mirror input D_p, inp to D_n), meant as a lead of time constant
C_X·R_S'/2 that tracks the mirror's lag; the mirror group M3, M7, M7' at four times the area
(6u/3u); the input pair at twice the width (112u/0.7u); the PMOS output mirrors at 6u/2u; the fixed
CM source at 8u/6u; estimated wire loads on D, G, y, the source nodes and the outputs; and the
integrating MIMs re-fitted afterwards to node totals in the ratio 21:8.

How the review was done. By reading (``xschem/gm.sch`` with the reason beside each device, the
section netlists, the gm_cell, offset and cmloop benches, ``snelltune/offset_split.py``, the results
table in ``README.md``, ``doc/review.md``, ``doc/failures.md``, and the frequency analysis of
"Enhanced wide range tunable CMOS transconductor for signal processing", sections 2 to 4) and by
hand calculation. To put numbers on the cases, short scratch runs were made outside the project, one
ngspice process at a time: one gm cell on the fixture of the gm_cell bench (the bias and tdac cells,
a 1 kohm source, the next gm's input and 0.3 pF on each output held at VDD/2 through 1 kohm), best
code by the bench's bisection on 92 uS, with cmc held at 0.822 V instead of balanced and 40 points a
decade. The scratch deck reads -0.39 deg at tt and -1.48 deg at ff_hot where the gm_cell bench reads
-0.38 and -1.47. Each variant (C_X, areas, wire loads, C_C, input admittance) was an edit of a copy
of the built netlist. No design file was changed. No project bench was run, and no filter-level run
was made (tune, thd, noise, offset, spread, cmloop, startup): every filter-level figure below is a
hand estimate from the measured split and the cell runs. Conditions: tt, ss_cold, ff_hot, and the
crossings ss at -40 C and 3.6 V, ff at 85 C and 3.0 V, ss transistors with bcs rhigh and MIM at 27 C
and 3.3 V, ff transistors with wcs rhigh and MIM at 27 C and 3.3 V.

The operating points at each condition's best code (scratch runs, today's cell). R_S' is read from
the D-node gain v(D_p)/v_d = -1/(gm3·R_S') at 10 kHz:

==================== ==== ====== ======= ====== ======= ======= ========
Condition            Code gm1    2/gm1   gm3    1/gm3   R_S'    gm3·R_S'
                          (uS)   (kohm)  (uS)   (kohm)  (kohm)
==================== ==== ====== ======= ====== ======= ======= ========
tt                   30   206.7  9.68    77.6   12.88   21.67   1.68
ss_cold              35   234.9  8.51    85.9   11.64   25.84   2.22
ff_hot               20   186.4  10.73   70.8   14.13   18.69   1.32
ss, -40 C, 3.6 V     35   236.6  8.45    86.5   11.56   25.77   2.23
ff, 85 C, 3.0 V      20   185.2  10.80   70.4   14.20   18.77   1.32
ss, bcs, 27 C        22   202.4  9.88    75.5   13.25   18.93   1.43
ff, wcs, 27 C        34   211.0  9.48    79.9   12.52   24.43   1.95
==================== ==== ====== ======= ====== ======= ======= ========

gm1 (PMOS, moderate to weak inversion, gm/I 13.6 /V) rises 14 % at -40 C and falls 10 % at 85 C; gm3
(NMOS, moderate inversion, gm/I 5.1 /V) moves +11 % and -9 %; R_S moves x1.44 and x0.66 with rhigh.
The cases follow in order of risk.

1. C_X adds lag at tt and ff_hot: D is not a virtual ground
-----------------------------------------------------------

The plan takes D_p as a quiet node. It is the diode node of M3, and it swings more than the input
that drives C_X: v(D_p) = -v_d/(gm3·R_S'), -0.594·v_d at tt, against v(inn) = -v_d/2. C_X carries
s·C_X·(v_inn - v_Dp), and its load on D (C_X/gm3) belongs to the lag it is meant to cancel. To first
order it adds to the phase of Gm the time constant

    tau_X = C_X·(R_S'/2 - 1/gm3) = C_X·(R_S/2 + 1/gm1 - 1/gm3)

not C_X·R_S'/2. This is a lead only where gm3·R_S' > 2, and it is the difference of two near-equal
terms that move in opposite directions over the corners (R_S/2 and 1/gm1 up at ss_cold, 1/gm3 down):

==================== =============== ================ ===================
Condition            R_S'/2 - 1/gm3  Hand, C_X 0.6 pF Scratch, C_X 0.6 pF
                     (kohm)          (deg at 2 MHz)   (deg at 2 MHz)
==================== =============== ================ ===================
tt                   -2.05           -0.88            -0.88
ss_cold              +1.28           +0.61            +0.53
ff_hot               -4.78           -1.86            -1.82
ss, -40 C, 3.6 V     +1.32           +0.63            +0.55
ff, 85 C, 3.0 V      -4.82           -1.87            -1.83
ss, bcs, 27 C        -3.79           -1.47            -1.44
ff, wcs, 27 C        -0.30           -0.14            -0.18
==================== =============== ================ ===================

(the hand column takes the MIM corner, +10 % for wcs, -10 % for bcs). So C_X lags where today's
phase is already lowest (ff_hot -1.48 deg, ff at 85 C and 3.0 V, ss with bcs passives) and leads
only where it is highest (ss_cold +1.39 deg): it widens the spread that it was meant to close. With
the whole plan in place (4x mirror, input x2, PMOS mirror 6u/2u, CM source 8u/6u, wire loads, C_X
0.45 pF, R_S re-set for the input width), the C_C that centres tt (1.0 pF, -0.32 deg) leaves ss_cold
at +5.58 deg and ff_hot at -4.24 deg; no C_C holds both ends. Placed on the same side (inp to D_p),
the capacitor is a plain lag (0.6 pF reads -10.5 deg at tt). The claim that C_X neutralises M1's
C_gd does not hold either: the kit's model gives M1 about 0.1 fF of C_gd in saturation (operating
point, tt), and C_gd's current s·C_gd·(v_inp - v_Dp) has the same sign as C_X's at tt, so C_X adds
to it.

The plan's lag figure is also off: the 4x mirror takes the lag before C_C from 2.3 deg to 4.4 to 4.9
deg (scratch, the three corners), and items 2 to 4 together to 5.2 to 5.9 deg, not 6 to 9 deg.

Fix: drop C_X, and do not size the mirror on its premise. A cross-coupled capacitor into D becomes a
tracking lead only if gm3·R_S' stays well above 2 at every corner (about twice today's gm3 at the
same I_B at ff_hot), which the overdrive limit (about 1.3x, for ff_hot's code-0 range and ss_cold's
headroom) forbids. Shown by: the gm_cell bench on a scratch copy with C_X at 0.3 and 0.6 pF, at
every corner and the four crossings, printing the D-node gain v(D_p)/v_d beside the phase.

2. The phase row has no room for more lag, and wire loads alone take today's cell out of it
-------------------------------------------------------------------------------------------

With C_C removed, the cell's lag at 2 MHz is flat over the corners: -2.32 deg tt, -2.35 ss_cold,
-2.35 ff_hot, and -2.33, -2.37, -2.25, -2.43 at the four crossings (scratch). With the 4x mirror and
items 2 to 4 it is -5.23 to -5.86 deg, still flat to +-0.3 deg. The spread comes from C_C alone, not
from a lag that moves with the corner: its lead is tau_C = C_C·R_S²/R_S' (MIM x rhigh x R_S/R_S',
the last 0.67 at ss_cold, 0.55 tt, 0.43 ff_hot), measured at 0.42 pF as +1.93 deg tt, +3.74 ss_cold,
+0.87 ff_hot, +3.75, +0.87, +1.12 and +2.93 at the crossings: x1.94 and x0.45 about tt. With a ratio
r = 4.3 between the ends, C_C holds +-1.5 deg only while the lag before it is at most
1.5·(r+1)/(r-1) = 2.4 deg. Today's is 2.35.

- Today's cell at the crossing ff, 85 C, 3.0 V reads -1.51 deg (scratch; the bench decides the last
  hundredth).
- Estimated wire loads alone (item 4: 5 fF on D, G and each source node, 3 fF on y) add 0.16 deg of
  lag at every corner, and then no C_C holds both ends: at 0.45 pF ss_cold reads +1.50, ss at -40 C
  and 3.6 V +1.53, ff_hot -1.58, ff at 85 C and 3.0 V -1.60 deg. The specification requires the wire
  loads, and extraction will add more: at these estimates the row is lost with or without the offset
  work.
- M3 alone at 4x (6u/3u) adds 0.31 deg; with 0.42 pF: -0.70 tt, +1.10 ss_cold, -1.81 ff_hot, and no
  C_C holds both ends.
- The plan without C_X (items 2 to 4), C_C 0.9 pF: +4.37 ss_cold, -2.98 ff_hot, -1.97 ss with bcs
  passives, +2.17 ff with wcs passives.

A femtofarad costs 0.009 deg on D (1/gm3) and 0.020 deg on G (R_T + 1/gm3) at tt; the area of M3
sits on D, that of M7 and M7' on G.

Fix: while the row is held against zero with C_C as the only lead, nothing that adds capacitance on
G, D or y can be built, and the margin that the wire loads take must be found first. Candidates, in
order: capacitance on G and D that is not the mirror (the tune devices' drains, tp 12u and fn 16u
wide on G, tn and fp on D; a scratch try with cascodes on vcp and vcn put them out of saturation, so
they need their own bias and no figure is claimed here); a lead whose corner ratio is flat (none was
found among passive capacitors in this cell: at D, at G, on the same side and at the source nodes,
each gives an rhigh term minus a 1/gm term, or a lag). Since the lag before C_C is flat and the MIMs
are re-fitted from the sections' measured responses, a flat lag is largely taken up by the re-fit
(uncompensated it raises the Q 1.62 section by the factor 1/(1 - 2·Q·phi): 1.15 at 2.35 deg, 1.45 at
5.5 deg), and what harms the shape is the spread. Judging the phase about the value the sections are
fitted for, not about zero, would let the mirror grow with C_C small; it changes the meaning of a
met row, so it is the owner's decision, with ``shape`` at every corner and crossing as its evidence;
this review does not take it. Shown by: the gm_cell bench with C_C removed and with the wire loads,
at every corner and crossing; the tune bench's ``peaking_db`` at every corner.

3. The offset after the plan: about 9 to 11 mV, not 8
-----------------------------------------------------

Even if the phase could be held, the plan does not reach the row. From the measured split (filter
sigma, tt, 30 samples a group), group by group:

====================== ============ ============ ========================================
Group                  Today (mV)   Plan (mV)    Reason
====================== ============ ============ ========================================
Mirror M3, M7, M7'     12.4 to 17.7 6.2 to 8.9   4x area; gm3 almost the same (75.8 uS)
PMOS output mirrors    6.4          3.2          4x area at the same W/L
Input pair             4.4          3.2          x0.73: the V_T part falls by sqrt(2), the
                                                 3 nm L variation a device (0.43 % of its
                                                 current at 0.7 um) stays; only I/gm1 falls
Tune devices           3.3          3.3          not touched by the plan
CM source and trim     2.3          2.25         case 4
Tails                  1.3          1.3
R_S, R_T               0.4          0.4
All but the mirror     8.85         6.2
Filter                 14.7, 21.1   8.8 to 10.8  +-13 % for 30 samples: 7.6 to 12.2
====================== ============ ============ ========================================

Without the 4x mirror (cases 1 and 2) the same items give 13.9 to 18.7 mV. For 8 mV the mirror group
must fall to 5.1 mV, 6 to 12 times today's area; at about 0.75 deg of lag for each added unit of
area that is 4 to 8 deg more. The aim of 6 mV is out of reach while the other groups alone read 6.2
mV. The cell's own offset from C_X is none at DC (the plan holds there), so C_X buys nothing for the
row either way.

What else would be needed, with its size: M3 before M7 and M7' (M3's error moves both copies of its
side and carries two thirds of the group's variance, and it sits on D where a femtofarad costs half
the lag: M3 alone at 4x gives x0.71 for 0.31 deg, the whole group x0.5 for 2.25 deg); the trim
device, not the CM source (case 4); the PMOS mirror by L (case 6); the input pair's L against the 3
nm term; the tune group, which the plan leaves at 3.3 mV. The multiplier of the mirror group is
gm3·R_S'/2 = I_B·R_S'/V_ov,eff with V_ov,eff = 2·I_B/gm3 (0.84 at tt): the overdrive (capped at
about 1.3x by range and headroom) and I_B·R_S' (all of THD's 5 dB of margin at ff_hot) are the only
levers that cost no lag, and together they give about x0.6. Without a phase scheme that admits more
lag (case 2) the row is likely out of reach for this cell; the specification's path is analysis plus
three recorded attempts in ``doc/failures.md``, each with its figure, and the owner's decision. The
mismatch benches run at the fixed code 27, written once: any change that moves the typical best code
(the input at twice the width without R_S re-set moves the gm_cell best code from 30 to 26) must
re-write it, or R_T carries DC and its mismatch enters the row. Shown by: the split run
(``snelltune/offset_split.py``) after each attempt, with case 4's split, and the offset bench at the
re-written code.

4. The CM source is the wrong device to enlarge
-----------------------------------------------

At tt the CM source MCS (4u/3u PMOS) runs at gm/I 5.2 /V with sigma(V_T) 1.3 mV: 0.67 % of its
current a device. The trim MTR (2u/2u NMOS) runs at 7.8 /V with 3.5 mV: 2.7 %. The CM source is
about 6 % of its group's variance, so 8u/6u takes the group from 2.3 to 2.25 mV. The trim at four
times the area would take it to about 1.25 mV; at 2u/4u (at a fixed W and current the V_T part of
sigma(dI/I) goes as 1/L in strong inversion, less in moderate inversion) it halves the gate load of
the 4x version. Its cost is gate capacitance on cmc, which each cmfb's diode-loaded ctl drives for
two or three cells with two trims each; the worst loop has 61.7 deg at ff_hot against 55. The CM
source at L = 6u is no longer a copy of the vbp diode's L; its current moves (2.43 against 2.57 uA
at ss_cold in the scratch run) and the trim takes it up: harmless, and it buys nothing. Fix: enlarge
the trim by its L, leave the CM source. Shown by: the split run with MCS/MCC and MTR/MTC as two
groups; cmloop and cmfb_cell at every corner.

5. What C_X does to the previous integrator node
------------------------------------------------

Input admittance of one gm at 2 MHz (scratch, at each corner's best code), DM as the equivalent
floating capacitance between inp and inn, CM per side:

=========== ================ ================= ================= ================
Condition   DM today (fF)    DM, C_X 0.45 pF   G_in, C_X (uS)    CM, C_X (fF)
=========== ================ ================= ================= ================
tt          35.3             -7.7              -0.003            461 (today 9.8)
ss_cold     27.3             +50.3             +0.136            505
ff_hot      44.7             -58.9             -0.120            417
=========== ================ ================= ================= ================

C_X adds C_X·(1 - 2/(gm3·R_S'))/2 to the DM capacitance: a negative capacitance at tt and ff_hot,
since D follows the input with a gain above one. A node with two gm inputs (lp1's node, both bq_hq
nodes, bq_lq n1) moves by -86 fF at tt, +46 fF at ss_cold and -208 fF at ff_hot. A re-fit at tt
leaves +132 fF at ss_cold and -122 fF at ff_hot: +2.9 and -2.7 % of C2 = 4.51 pF, +1.1 and -1.0 % of
C1 = 11.82 pF. The sections' f0 move by about 2 % together (the best code takes that) and bq_hq's Q
by about 1 %; the 21:8 ratio of node totals holds at tt only. The input conductance is a loss of the
wrong sign at ff_hot: -0.24 uS on a two-input node is 0.24 deg more lag at 2 MHz on C2
(G/(omega·C)), and +0.27 deg of lead at ss_cold, on the node and not in the gm_cell's phase figure.
For CM, each node side gains 0.45 to 0.5 pF per gm input: the two-input nodes about 1 pF, bq_lq n2
(one input and the 2 pF load) about 2.5 to 2.6 pF, above the 2.5 pF top of the range that the
``cmfb_replica_pm`` row covers. The node-dominant CM loops slow by 3 to 4 times: margin rises,
settling slows (start-up 1.0 to 1.5 us today against 20 us leaves room). The CM current through C_X
enters D_p and D_n and cancels at the outputs only as far as the y node's pole allows: a small CM
path from each node to the next. Fix: moot once C_X is dropped (case 1); any capacitor that stays on
the input side is measured in the sections at every corner, and the replica row's range is extended
to the largest node. Shown by: the tune bench's ``peaking_db`` and ``shape_err_db`` at every corner,
cmloop, cmfb_cell, startup.

6. The PMOS output mirror at 6u/2u adds lag that is not flat
------------------------------------------------------------

The y node's pole is gm_p/C_y, with gm_p set by a_i²·I_B: the 6u/2u mirror adds -0.45 deg at tt,
-0.33 at ss_cold and -0.57 at ff_hot (scratch), most where a_i at the best code is lowest (ff_hot,
about 0.7), the end where C_C's lead is weakest. At code 0 at ss_cold (a_i about 0.1, gm_p about 10
uS) the y pole sits about 3.5 times lower than today; the plan's cell reads -7.3 deg at 2 MHz there
against -4.2 today (no row, but the low codes' shape and the tune law's monotonic fc run through
it). Fix: L before W. At a fixed W and current the V_T part of the mirror's current error goes as
1/L in strong inversion, so 3u/2u gains about what 6u/2u gains for half the gate area and about 0.7
of its lag; its V_dsat rises by about sqrt(2), so MP1 and MP2's margin at ss_cold 3.0 V is checked
first. Shown by: gm_cell at every corner (phase and headroom); tune at ss_cold (fc_code0 and the
monotonic law).

7. The input pair at twice the width
------------------------------------

gm1 rises from 207 to 253 uS (x1.22, not sqrt(2), in moderate inversion). R_S' falls by 1.8 kohm, so
Gm rises: without R_S re-set the gm_cell best code moves from 30 to 26 at tt and from 20 to 13 at
ff_hot. With R_S re-set to about 13.3 kohm (rhigh 3u/28.9u) the plan's scratch runs find the best
codes 29, 35 and 17. The lag grows by 0.18 deg at tt, 0.06 at ss_cold and 0.29 at ff_hot (scratch,
before R_S re-set), again most at ff_hot. The offset falls by x0.73, not x0.71 (case 3). The first
cut's sweep of W1 from 10u to 160u reached -46.5 dBc of HD3 at best, so no THD gain is to be
expected. The gate capacitance that the previous node sees is bootstrapped by the source through
gm1·R_S, which moves with the corner, so the re-fit at tt takes it at tt only. Fix: re-set R_S with
the width, and weigh L (the 3 nm term falls as 1/L) against the Cgs lag. Shown by: gm_cell best code
and phase at every corner; the input pair's group in the split run.

8. Cases that held
------------------

- C_X makes no offset at DC; its mismatch only turns input CM into DM at high frequency.
- Codes 0 and 63: C_X's term depends on R_S' and gm3, and M3 carries I_B + i at every code (gm3 85.9
  and 85.5 uS at codes 0 and 63 at ss_cold), so it is the same at every code; only its degrees scale
  with the code's cutoff.
- Noise: C_X returns D's noise voltage to the previous node as s·C_X·v_nD, at 2 MHz about 0.07 of
  that noise's own current at the output (omega·C_X/(a_i·gm3)), 0.5 % of its power, falling as f²:
  negligible against 0.40 mV at ss_cold (row 0.8 mV). The larger M3, M7, MP1/MP2 and input devices
  lower flicker noise.
- HD3: C_X's current is about 0.1 % of the signal current at 200 kHz.
- Cutoff spread: the current-ratio errors of the mirror and the PMOS mirror halve at four times the
  area, so the spread (1.17 % today) should fall; nothing in the plan raises it.
- Headroom at ss_cold 3.0 V, best code: 6u/3u at the same W/L keeps V_GS3 (1.06 V) and V_dsat (0.34
  V); the least margin in the plan's scratch run is 360 mV at ss_cold (MPC1) and 200 mV at ff_hot
  and at ff, 85 C, 3.0 V. At code 63 at ss_cold MP2 is out of saturation by about 130 mV both today
  and after (the case of the top codes, not made worse).
- The cascode nodes x7 and x8: MC7's gate (8u/2u) dominates them; M7's drain at 6u adds a few fF,
  included in the 4x scratch runs. Output resistance rises with M7' at L = 3u.
- The D node's pole: M3 at 4x adds about 39 fF (cgg 13 to 52 fF), 0.31 deg: case 2's lag.
- Power and function rows: no current changes. C_X would put a pole at gm3/(C_D + C_X), about 25
  MHz, and a zero at 2/(C_X·R_S'), 25 to 38 MHz, above the 6 MHz stopband point.

9. Layout and extraction
------------------------

- The kit's cap_cmim is the plate capacitance and 55 mohm only, with no bottom-plate parasitic. The
  bottom plate sees the substrate: about 6 aF/um² (the estimate already used for the integrating
  MIMs, 2300 um² for about 15 fF) plus fringe, a few fF for a 0.3 to 0.6 pF MIM (200 to 400 um²). On
  D it adds lag (5 fF, about 0.05 deg) and lets substrate noise into the mirror; on the input side
  it is lost in the node. Any C_X: bottom plate on the input node, top plate to D.
- C_C today is one MIM between sp and sn, so its bottom plate sits on one source node only: the two
  sides differ by a few fF on the source nodes (input CM turns into DM at high frequency, and the
  two sides' phases differ). Split C_C into two anti-parallel halves, as the integrating MIMs are,
  and put its bottom-plate estimate into ``xschem/gm.sch`` as cap_cpara with the other wire loads.
- The cross-coupled routes (inn to D_p across the cell's axis, inp to D_n) pass over G, y and the
  source nodes; a femtofarad from an input to G moves the phase by about 0.02 deg, and the two
  crossings must mirror each other.
- Common-centroid mirrors at four times the area lengthen D and G; the wire-load estimate of item 4
  should come from the array's routing, and the gm_cell phase bench runs on the extracted cell once
  bq_hq is drawn.

What the design does about the review of the first cut (R10 to R14)
===================================================================

The review of the first cut raised five findings on the offset row and its limits, named R10 to
R14. What the design does about each, and the run that shows it (``doc/review.md`` has the table and
the offset split; ``doc/failures.md`` the three attempts):

R10, the terms outside the mirror group already reach 8 mV
   The offset was split by device group before any change (``make offset-split``: the offset bench
   at tt, 30 samples, schematic, mismatch on in one group at a time). Outside the mirror group the
   groups come to 8.7 mV together (PMOS output mirrors 5.84, tune devices 3.80, input pair 3.37, CM
   source and trim 1.83, tails 1.11, resistors 0.58 mV), so the finding holds as measured. The
   offset table in ``doc/review.md`` was rewritten from the split with both sides, the half weight of
   each single-output device, the CM rows and the kit's sigma(V_T), and each group has a budget for
   6 mV with what meeting it would cost.

R11, the 2 MHz phase window is almost used up
   Estimated wire loads were put on D, G, y, the sources and the outputs first: they took ff_hot out
   of the window (-1.58 deg) and showed that C_C across R_S cannot fit the flat lag at any value.
   C_C became two cross-coupled halves (each from one input to the other side's source node), whose
   lead goes as R_S·C_C and follows the corners closely enough: with gm, bias and tdac drawn and
   extracted (wire loads from the layout) the phase reads -0.29 deg tt, +1.42 deg ss_cold, -1.46 deg
   ff_hot (gm_cell bench), with C_C re-set to 15.5u x 15.5u on the extracted cell, and -1.48 deg at
   the ff, 85 C, 3.0 V crossing. The window is used to within 0.02 to 0.08 deg at its ends, so no
   area can be added to the mirror group.

R12, lower gm3 at the same I_B costs range or headroom
   Not used as a lever. The crossings (``doc/crossings.md``, ``make crossings``) hold ff_hot's range
   and ss_cold's headroom at 3.0 V and 3.6 V for the design as it stands.

R13, scaling and tune current cannot reach 8 mV alone
   Not taken: the whole cell at k = 2.26 would take the offset by 1/1.5 at most, and the tune-current
   lever trades the mirror group against the tune devices. With the three attempts (area where the
   nodes can take it; cross-coupled feed-forward capacitors; the cross-coupled C_C with tn and the CM
   source at four times the area) the row stays unmet: best figure 17.2 mV sigma (offset bench, tt,
   code 27, 30 samples, every cell extracted; 17.4 mV over 300 samples). It stays on
   ``signoff/pending`` as out of reach.

R14, node capacitance read from the netlist misses gates and junctions
   The integrating MIMs were set from the measured responses of each section's own nodes, and
   bq_hq's unit MIM again from its extracted nodes (unit 11.86u: f0 2.006 MHz at code 28 against
   2.009 MHz on the schematic, bq_hq_ac bench, tt). The model that must take the node totals from
   an AC simulation comes next, with its rows model_cutoff and model_noise.

Review of the plan for the offset with the power budget
=======================================================

The plan under review
---------------------

The offset row (8 mV sigma, tt, 30 samples) reads 17.2 mV on the landed design (offset bench, tt,
code 27, every cell extracted). The review after the specification was built (R15, R22) left three
levers: whole-cell scaling by k, overdrive at a fixed pole, and a lead that follows the corner-flat
lag of the mirror. The plan below takes the first and the third together; the second is a record.

Numbers marked "scratch" come from runs outside the project (``/work/scratch``), each one ngspice
process: ``signoff sim`` of the project's benches with ``--schematic``, where the "schematic" of gm
is the extracted netlist of the drawn gm cell (``signoff extract signoff/gm.toml gm``) with the
change edited into its text (so the wire loads are the drawn cell's), and bias, tdac, cmfb and
bq_hq are schematic. "Model" numbers are the model bench (``signoff sim signoff/snelltune.toml
model --corner tt --schematic``) on such a netlist: its offset is the sum of each device's
sensitivity times the kit's sigma (it read 17.01 mV on today's cell against the offset bench's
17.2 and 17.4 mV). No file of the project was changed for these runs.

1. Whole-cell scaling, k = 2 (R15, R22). Every device of gm at twice its width at the same
   length (the matched rows with twice the fingers of the same finger), R_S and R_T at twice the
   width (half the resistance), C_C at twice the area, the tails 30 uA a side. The tune devices
   become 2:1 copies of the tune references: tdac and bias keep I_LSB = 0.5 uA and their reference
   devices, each gm side takes 2·I_T and 2·I_T0. Every pole and every ratio stays; Gm doubles, so
   the integrating node totals double (lp1 14.62 pF; bq_hq C1 23.64 and C2 9.02 pF; bq_lq C1 9.02
   and C2 23.64 pF, of which the 2 pF a side load is still 1 pF differential), and the gm_cell
   bench's target Gm and load become 184 uS and 0.6 pF. k = 2 rather than 2.2: integer copy
   ratios, and the power below. Scratch, k = 2 alone: model offset 11.65 mV (17.01 at k = 1);
   model noise 0.216 mV; tune at tt: best code 25, stopband 49.2 dB, peaking 0.32 dB; supply
   current at the operating point 3.15 mA at 3.3 V (10.4 mW, two gm instances in parallel for
   each gm, cmfb, bias and tdac unchanged). This is attempt 4.

2. Overdrive at a fixed pole (attempt 5, a record): the mirror group at 1.3 times the overdrive
   (W/L / 1.69, W·L / 1.3) and R_T x 1.3, so that C_G·(R_T + 1/gm3) holds; by hand x0.88 on the
   mirror group's share, less the R_T term's growth. Scratch on the k = 2 cell.

3. C_C moved to the output's fixed CM paths: the lead that follows the lag (attempt 6). Each
   output has two DC paths that carry no differential signal: the fixed CM source (MCS on vbp,
   its cascode MCC on vcp) and the CM trim (MTR on cmc, its cascode MTC on vcn). The cascodes'
   sources, cs (MCS-MCC) and tr (MTR-MTC), are low-impedance nodes (1/gm of the cascode) with no
   signal of their own, and a current injected into either leaves the cascode's drain at the
   output. C_C becomes four equal MIMs a cell: from inn to cs_p and to tr_p (outp's paths), from
   inp to cs_n and to tr_n. Into the output flows s·C_C·v(other input), so with C_S the two
   capacitors of one side::

       Gm(s) = Gm·(1 - s·tau_m) + s·C_S/2,   lead tau = C_S/(2·Gm).

   At the best code Gm = 2·pi·fc·C_node, so the lead at fc is a ratio of MIMs (C_S over the
   integrating capacitance), flat over the corners as the mirror's lag is; in the gm_cell bench,
   where Gm is held at its target, it follows the MIM corner (+-10 %). The cross-coupled C_C across
   R_S (sp to inn, sn to inp) goes. Why not a simpler node: the cascode sources of the signal
   paths (x8 under MC7', z2 under MPC2) swing with the path's own signal, in phase with the input
   that must feed them, by Gm/gm_c; a C_F of 0.6 pF from inp to x8p led by +0.66 deg tt, +1.15
   ss_cold, +0.22 ff_hot (scratch, k = 1): a_i-dependent, no use.
   Scratch, k = 1 cell: lag without C_C -2.64 deg tt, -2.61 ss_cold, -2.74 ff_hot; 0.6 pF into cs
   alone with the path as today (2.5 uA, MCC 2u/1u): +2.09, +2.33, +1.90 deg of lead (the ratio
   ss_cold/ff_hot 1.23 is the MIM corners' 1.1/0.9); with the path at 5 uA and MCC 10u/1u: +2.29,
   +2.56, +2.08.

4. The fixed CM path at a higher current, with wide cascodes. Each C_C sees the cascode's 1/gm_x in
   series: above f_x = gm_x/(2·pi·C_C) its load on the driving node fades and its current gains an
   in-phase part, both of which raise ``|H|`` in the stopband. With C_C into cs alone at 1.18 pF and
   the path at 5 uA, 6 MHz attenuation fell from 48.1 to 42.3 dB (tune, tt, scratch, k = 1, the
   mirror of item 5). Fix: C_C split over cs and tr (the same current serves both cascodes), the
   path's current I_X at 6 uA a side at k = 1 (12 uA at k = 2, against 2.5 and 5 today), MCC and
   MTC wide and short (20u/1u at k = 1) so that f_x >= 30 MHz; the trim carries I_X (its W/L
   scaled with its current, so cmc's balance level stays). Scratch, k = 1, item 5's mirror,
   C_C 4 x 0.655 pF: stopband 47.6 dB at tt, phase +0.20 tt, +0.45 ss_cold, -0.19 ff_hot.

5. The mirror group M3, M7, M7' at four times the area at the same W/L (k = 1: 3u/3u fingers for
   1.5u/1.5u), since its lag is flat and C_C now cancels a flat lag. Scratch, k = 1: lag without C_C
   -4.88 tt, -5.13 ss_cold, -4.80 ff_hot; with C_C into cs alone 1.18 pF: -0.51, -0.33, -0.82.
   Model offset of k = 2 with items 3 to 5 (C_C into cs alone, the path at 5 uA): 7.20 mV, with
   this split a cell (model's device breakdown): M3 34 %, PMOS output mirrors 20 %, M7 and M7' 17
   %, fn (I_T0 out of G) 10.5 %, trims 5 %, the rest 13 %.

6. Further levers from that breakdown, each to be taken only where its run holds: the PMOS output
   mirrors MP1, MP2 at twice the length at the same width (the V_T part of their current error
   halves twice over; the y pole slows, MP's V_dsat rises by sqrt(2): headroom at ss_cold 3.0 V);
   fn at twice the length with its reference MDFN in bias (the same); M3 above four times.
   Estimate with the first two: about 6.3 mV (model arithmetic, not run).

7. R17 (the 2.0 MHz point at least 10 codes from either end of the range): scratch, k = 2 with
   items 3 to 5: best codes 32 tt, 39 ss_cold, 16 ff_hot; fc at code 0 0.73, 0.20, 1.48 MHz;
   code 63 3.54, 3.67, 3.68 MHz. The mismatch benches' fixed code is written again from tt's
   best code.

8. R16 (margins). CM loops: the C_C of the next cells adds CM capacitance to each node (it goes
   from the node to a low-impedance node), so the node-dominant pole falls: scratch, k = 2 with C_C
   into cs: pm_deg 82 to 104 deg at tt, 81 to 103 at ff_hot, pm_edge 81 to 82 (against 56.1 today).
   Phase: within +-0.5 deg at the three corners in the scratch runs above (aim +-1.2 deg).

9. Power and area (R22): supply at tt about 10.4 mW (item 1) plus the CM path's extra 7 uA a side
   at k = 2, about +0.46 mW: about 10.9 mW (cap 11.4 mW). Area, by hand: gm cell about 2.3 times
   today's 11,904 um2 (devices twice as wide, mirror four times, C_C 4 x about 1.3 pF), ten of them
   about 0.27 mm2; integrating MIMs about 80 pF; the whole filter about 0.5 mm2 (budget 0.65).

10. What changes with it: gm schematic and layout; bq_hq's layout (four larger gm cells, a unit
   MIM array twice the size); lp1 and bq_lq MIM values; bias (if fn's L changes; and I_T0 if the
   range needs it); the benches' stand-ins of the gm's devices (cmfb_cell's CM source and trims,
   tdac_cell's copies, the model's cell fixture and target); the planted faults re-cut against the
   new files (C_C left out; R_S at half its length; C1's halves not anti-parallel). The model's
   cutoff differs from the transistors' by 8.4 % (k = 1) and 10.1 % (k = 2) with C_C at cs (model
   bench, tt, scratch): its node capacitances and the cell's Gm(f) are taken on fixtures that do
   not hold the new load of C_C on the driving node; the model must learn that load.

Expected: offset about 6.3 to 7.2 mV (model; the row's 30 fixed seeds are uncertain by about
+-13 %), noise about 0.21 mV at tt, THD unchanged (I_B·R_S' and the cell's cubic are those of
today's cell), power about 10.9 mW.

How the review was done
-----------------------

By reading the specification and its locked rows, the architecture's blocks and budgets, the earlier
findings R1 to R22, the tool notes, section 4 (frequency analysis) of "Enhanced wide range tunable
CMOS transconductor for signal processing", the README, ``doc/review.md``, ``doc/failures.md``,
``doc/interfaces.md``, ``doc/crossings.md``, this file's earlier rounds, the plan above and its
scratch tools (``mkvar.sh``, ``cfsplit.py``, ``cspath2.py``, ``mirror.py``, ``scale.py``, ``k2.py``,
``mim2.py``, ``sensbreak.py``), the gm, cmfb and bias netlists, the benches (gm_cell, tune,
bestcode, cmloop, cmfb_cell, startup, offset, spread, noise, the model's decks) and
``snelltune/model.py`` and ``model_bench.py``; and by short scratch runs outside the project, at
most three ngspice processes at a time, one thread each. No project file other than this one was
changed. Every scratch netlist starts from the drawn gm cell's extracted netlist, edited in its
text:

- netlist A, the plan at k = 1: the plan's own k = 1 netlist (items 3 to 5: M3, M7, M7' fingers at
  3u/3u; C_C as four 20.9u x 20.9u MIMs, 0.655 pF each, inn to cs_p and tr_p, inp to cs_n and tr_n,
  4 fF of bottom plate on each input; the CM path at 2.4 times its current, MCS 8u+11.2u/6u, trim
  2u+2.8u/2u, MCC and MTC with a 20u/1u device in parallel), copied, not re-made;
- netlist B, the plan at k = 2: A as two instances in parallel for each gm, the integrating MIMs
  doubled (m = 2), the gm_cell bench at 184 uS and 0.6 pF; the mismatch benches' fixed code
  re-written to B's tt best code, 31;
- netlist B', the same plan scaled inside the cell (every MOS and rhigh width x2, MIM sides and
  extracted wire loads x1.41, ``scale.py``), for the model bench, which reads one cell's devices and
  stops on two instances ("gm: fewer devices than the cell has");
- netlist C, B with its integrating MIMs re-fitted by hand: each MIM less 0.752 pF for each gm input
  on its node (the C_C load measured in case 5): lp1 43.31u, bq_hq unit 11.43u for C1 and 10.47u for
  C2, bq_lq 31.57u and 56.2u. A hand re-fit from one cell's input admittance, not a fit to the
  sections' responses; C with the fixture's iref at 9 uA and at 11 uA; C with R_S at half its length
  (the planted fault's slip);
- netlist D, B with the trim's added part (2.8u/2u on cmc) replaced by a fixed sink of 4u/12u on vfn
  (a quarter copy of bias's MDFN, 3.5 uA), so that cmc carries today's trim area times k;
- netlist F, today's cell, unchanged;
- the cmfb_cell bench edited for the plan at k = 2 (E): CM source 38.4u/6u, its cascode 4u/1u and
  40u/1u, trim cascode 4u/2u and 40u/1u, trim 9.6u/2u, the open-loop copy's trims 9.6u/2u; node
  cases 0.14, 2.44 and 6 pF, recovery on 6 pF.

Two small decks of the review's own, built from the gm_cell bench's fixture at its best code with
cmc balanced: ``yin`` (the cell's input admittance at 2 MHz, differential as the equivalent floating
capacitance and conductance, common mode per side, and the CM current passed to the outputs) and
``hr`` (the operating point: node voltages, and vdss and current of the added devices). The startup
bench was also run with vtn and vtp written and a 60 us window (C and F).

Runs (bench, corner, netlist): gm_cell tt, ss_cold, ff_hot and the four crossings (B); gm_cell
ss_cold, ff_hot (D); tune tt, ss_cold, ff_hot (B); tune tt, ss_cold, ff_hot, ss_cold_3v6,
ff_hot_3v0, ss_rc_bcs, ff_rc_wcs (C); tune ff_hot with iref 9 and 11 uA (C); tune and thd ff_hot (C
with R_S at half length); power tt (B, C); cmloop tt, ss_cold, ff_hot (B), ss_cold (D); cmfb_cell
tt, ss_cold, ff_hot (E); offset and spread tt, 30 seeds (B); thd ff_hot (B); filter ss_cold, ff_hot
(B), tt (C); startup ss_cold, ff_hot (B), ff_hot with vtn and vtp (C, F); model tt, ss_cold, ff_hot
(B'); yin tt, ss_cold, ff_hot (A, F); hr ss_cold, ff_hot (A). The noise bench at ss_cold (B) did not
finish (case 8), and D's cmloop ended at code 0 (case 1). Not run: the offset split by group (the
model's per-device breakdown stands in for it), thd at tt and ss_cold, cmloop on C and at the
crossings, startup at the crossings, item 2 (attempt 5) and item 6's levers, bq_hq_ac, any layout or
extraction. The figures marked "hand" are estimates from the runs' numbers. The machine was shared
with other runs throughout.

The plan's figures at k = 2 (the model offset 7.20 mV, item 7's best codes, item 8's margins) were
made on a netlist with C_C into cs alone and the path at twice its current, not on the plan's own
form (items 3 to 5 with C_C split over cs and tr and the path at 2.4 times), which no run of the
plan simulated at k = 2. The cases below are on that form. In order of risk:

1. The CM loops miss 55 degrees at ss_cold
------------------------------------------

Netlist B, cmloop bench, five loops at the best code and at codes 0 and 63:

=========== ======== ======== ======== ======== ======== =============================
Corner      lp1 n    hq n1    hq n2    lq n1    lq n2    pm_edge (codes 0, 63)
=========== ======== ======== ======== ======== ======== =============================
tt          81.0     59.7     92.7     55.1     92.5     54.3 (lq n1, code 0)
ss_cold     81.0     59.3     92.7     53.9     93.0     53.0 (lq n1, code 0)
ff_hot      80.4     58.8     92.5     55.5     92.0     55.4
=========== ======== ======== ======== ======== ======== =============================

The locked row cmfb_pm (at least 55 deg) is missed at ss_cold, met by 0.06 deg at tt and 0.48 at
ff_hot; R16's aim of 60 deg is missed by both n1 loops at every corner. Today's figures are 56.9,
57.2 and 56.1 deg; the plan's "82 to 104 deg" came from the other netlist. The n1 loops cross unity
at 10.2 to 11.6 MHz. Two causes, the first of item 4, the second of item 3:

- The trim carries I_X, so its gate on ctl grows by 2.4 x k = 4.8: an n1 node's ctl drives six trims
  of 9.6u/2u (115 um² of gate) against six of 2u/2u (24 um²) today, and ctl's own pole falls towards
  the crossing.
- The C_C passes each node's CM into the next node: the cell's CM input capacitance is 1.34 pF a
  side at k = 1 (yin, A, tt; 1.47 ss_cold, 1.21 ff_hot; today 21 fF), and 1.31 pF of it leaves at
  the outputs as CM current. n1 and n2 of each biquad so form a CM loop of their own, positive, of
  gain about (2.62/3.0)·(2.62/5.0) ≈ 0.45 at k = 2 above n2's own crossing (1.2 to 1.5 MHz) (hand),
  which lowers n1's effective CM capacitance and raises its crossing.

The replica cannot see the second cause: cmfb_cell with the plan's stand-ins (E) reads 70.6 deg at
2.44 pF with three cells at ss_cold where the filter's lq n1 (about 3 pF a side) reads 53.9, and its
row (cmfb_replica_pm, 0.2 to 2.5 pF) reads 22.0 deg at ss_cold, 21.2 at tt and 20.3 at ff_hot, in
its 0.14 pF case, a node that no longer exists in the filter (every node now carries at least 2.7 pF
a side of C_C; the two-input node bq_hq n2 about 5.4 pF, bq_lq n2 about 4.7 pF with the load).

Fix in the plan: keep the trim at k times today's (2u/2u a finger, gate load on ctl x2) and carry
I_X's extra in a fixed sink on a bias line beside it in tr (MTC's gm stays, the balance level of cmc
stays). Netlist D does this with a 4u/12u copy on vfn: cmloop at ss_cold, best code 38, reads 87.3
(lp1 n), 81.6 (hq n1), 93.9, 78.8 (lq n1) and 95.0 deg, unity 5.1 to 5.8 MHz for the n1 loops; cmc
balances at 0.893 V at ss_cold and 0.735 V at ff_hot (B: 0.896 and 0.736; gm_cell, D), phase
unchanged (+0.42, -0.21 deg). D changes the trim alone, so the ctl's gate load was the larger cause;
the coupling stays (the n1 loops 6 to 9 deg below lp1's). Its code-0 pass at ss_cold then lost its
operating point (gmin and source stepping failed, a transient operating point, and signoff's 30
minute limit), so the fix is shown at the best code only and must be run at codes 0 and 63 and at
the corners and crossings before it is taken. The vfn sink's mismatch is about a quarter of the trim
part it replaces (hand, case 4). The cmfb_cell row needs stand-ins of the new trims and node range
(about 2.5 to 6 pF), and since it cannot see the coupling of the nodes, the loops are judged on the
filter (cmloop) at every corner and crossing. Shown by: cmloop at every corner and crossing, codes
0, best and 63; cmfb_cell with the new stand-ins.

2. Power and the range share the last 0.3 mW
--------------------------------------------

Power bench at tt: 12.004 mW on B (best code 31), the locked 12 mW row missed; 11.106 mW on C (best
code 27), met, 0.29 mW under the plan's cap of 11.4 mW. The plan's 10.9 mW starts from 3.15 mA "at
the operating point", which is the ten gm cells alone (10 x 2 x 157.7 uA, the gm_cell bench's
i_cell_ua for today's cell); the cmfb, bias and tdac cells draw about 0.37 mA more (1.2 mW). The
supply also moves with the best code, since each output carries a_i²·I_B: B's four codes above C
cost 0.9 mW. The re-fit of the MIMs is therefore a condition of the power row, and the range's fix
(case 3) costs about 0.14 mW for each LSB of I_T0 (hand: fp's 2·I_LSB a side and tp's one code more,
both sides, ten cells, with the tdac). Fix: write power(k) with every cell and at the re-fitted best
code into the plan (item 9), and hold the CM path's extra current to what case 1's fix needs; any
further current (a boost for case 7, I_T0 for case 3) comes out of the same 0.3 mW. Shown by: the
power bench at tt on each candidate, with its best code.

3. The 2.0 MHz point is nine codes from the bottom at ff_hot once the MIMs are re-fitted
-----------------------------------------------------------------------------------------

The plan's R17 figures (16 at ff_hot) come from MIMs not re-fitted for the C_C's load (case 5),
which hold every best code 3 to 5 codes high. Tune bench:

================== ========= ======= ============ ============= =============
Corner             B: code   C: code C: fc code 0 C: fc code 63 C: fc at best
                                     (MHz)        (MHz)         (MHz)
================== ========= ======= ============ ============= =============
tt                 31        27      0.808        3.967         2.0005
ss_cold            38        35      0.221        4.086         1.984
ff_hot             14        9       1.665        4.126         1.989
ss_cold_3v6        (not run) 35      0.224        4.102         1.988
ff_hot_3v0         (not run) 10      1.655        4.113         2.016
ss_rc_bcs          (not run) 14      1.425        4.571         2.015
ff_rc_wcs          (not run) 35      0.428        3.209         2.000
ff_hot, iref 11 uA           8       1.674        4.281         1.986
ff_hot, iref 9 uA            11      1.648        3.928         2.011
================== ========= ======= ============ ============= =============

At ff_hot the point is 9 codes from code 0 (8 with iref 10 % high); R17 asks for 10 at every corner
and crossing. A reference 10 % low moves it up (11 codes), not down: a lower I_B lowers gm1 and the
fixed part of Gm, so a higher a_i is needed. The top is far (ss_cold 35 of 63, fc at code 63 above
3.9 MHz everywhere but ff_rc_wcs, 3.21). Fix: move every code up together by I_T0 (30 or 31 LSB
against 28: ff_hot about 11 to 12, ss_cold 37 to 38, tt 29 to 30 with a_i unchanged at each best
code, the range_low stretch row about 0.7 MHz at tt; hand), at 0.14 mW an LSB (case 2); or by a
higher R_S, which costs no tune current but puts the typical best code above balance, and each code
there costs about 0.2 mW at the outputs (a_i²·I_B), so it does not fit case 2. The mismatch benches'
fixed code is C's 27, today's, and moves with I_T0. Shown by: tune at every corner and crossing, and
at ff_hot with iref at 11 uA.

4. The offset: 7.43 mV, met by 7 %
----------------------------------

Offset bench on B, tt, code 31, 30 seeds: 7.43 mV (limit 8 mV). The model bench on B' reads 7.23 mV
(the plan's 7.20 was the other netlist). The model's per-device breakdown of B', grouped by role
(filter sigma, share of the variance): M3 4.17 mV (33 %), PMOS output mirrors 3.24 (20 %), M7 and
M7' 2.97 (17 %), fn 2.31 (10 %), input pair 2.29 (10 %), trim 1.80 (6.2 %), tp 0.82, tails 0.78, tn
0.55, fp 0.37, CM source 0.22, R_T 0.09 mV. A 30-sample sigma is uncertain by about +-13 %, so at a
true 7.2 to 7.4 mV one fixed draw in five reads above 8 mV; a landing must hold 8 mV on its own 30
seeds, and every later device change re-draws them. The trim's share grew with I_X (error current x
sqrt(2.4)); case 1's fix takes it to about 1.2 mV and the filter to about 7.1 mV (hand: the vfn sink
at 4u/12u has about a quarter of the 2.8u/2u trim part's error current). Item 6's levers (MP1, MP2
and fn at twice the length, about 6.3 mV by the plan's arithmetic) were not run; each adds a pole
(y) or capacitance on G and must be run on the gm_cell phase at every corner and crossing before it
counts. Fix: take item 6 or M3 alone above four times (M3 is a third of the variance) to reach 6.5
mV or less, so that the row does not hang on one draw; re-check the fixed code. Shown by: the offset
bench at tt (30 seeds) and the split by group after each change.

5. What C_C does to the node it loads
-------------------------------------

Input admittance of one cell at 2 MHz, at the gm_cell bench's best code (yin, k = 1; the plan at k =
2 doubles every figure):

=========== =============== ============== =============== ============== ===============
Corner      DM C, today     DM C, plan     DM G, today     DM G, plan     CM C a side,
            (fF, F)         (fF, A)        (uS, F)         (uS, A)        plan (fF, A)
=========== =============== ============== =============== ============== ===============
tt          316             692            0.031           0.600          1339
ss_cold     361             751            0.045           0.647          1470
ff_hot      274             634            0.019           0.534          1208
=========== =============== ============== =============== ============== ===============

Each gm input adds 0.38 pF of DM capacitance (0.75 pF at k = 2) to its driving node; with two inputs
on lp1's node, both bq_hq nodes and bq_lq n1, and one on bq_lq n2, the totals move by 3 to 17 % and
unequally (bq_hq's Q about -5 %, bq_lq's +6 % by hand if nothing is re-fitted). The re-fit of
netlist C (each MIM less 0.752 pF a gm input) gives peaking 0 to 0.011 dB and shape errors 0.13 to
0.23 dB at the three corners and four crossings, and brings the tt best code back to 27; B,
unfitted, read 0.34 to 0.40 dB. The re-fit must be done on the sections' responses (R14), not from
this hand subtraction.

The C_C's current sees the cascode's 1/gm_x in series, so the load has a conductance,
omega²·C_C²/gm_x: 0.60 uS a gm input at tt (k = 1), twenty times today's. On a node it acts as a
lead of G/(omega·C) (hand, tt): lp1 n 0.75 deg, bq_hq n1 0.46, bq_hq n2 1.21, bq_lq n1 1.21, bq_lq
n2 0.23 deg, on top of the cell's own +0.17 deg. The gm_cell bench, which reads Gm against the input
pins' voltage, does not see it, so the row integrator_phase no longer holds the integrators' phase:
two of them sit at about +1.4 deg. The ratio G/C of the input moves only from 0.867 to 0.843 uS/pF
over the corners (it follows the MIM and gm_x together), so this lead is flat and the re-fit takes
it up: the shape holds in C. It matters for R18 (the tuner's replica must be loaded as the filter's
nodes are) and for the model (case 6). Stopband at 6 MHz: B 47.2, 48.0 and 47.6 dB at tt, ss_cold
and ff_hot; C 46.5, 47.4, 46.7, and 47.3, 46.2, 46.1, 46.9 dB at the four crossings (stretch row at
least 44; today 48.1 at tt and 46.1 at ss_cold): the worst corner's figure is unchanged and the
stretch row holds. Selectivity (filter bench, function row at least 40 dB): 48.2 dB ss_cold and 48.0
ff_hot (B), 46.8 dB tt (C); pass gain -0.03 dB at tt (C). Fix: re-fit the MIMs to the sections'
measured responses; add the node's conductance to the gm_cell figure or judge the integrator's phase
on the section (bq_hq_ac) as well. Shown by: tune (shape) at every corner and crossing; bq_hq_ac.

6. The model agrees within 3 % by a quarter of a per cent
----------------------------------------------------------

Model bench on B' (MIMs not re-fitted): model_cutoff 2.70 % at tt, 2.50 % at ss_cold, 2.75 % at
ff_hot (row at most 3 %; today 0.16 to 0.44 %), and the model is high at every corner (2.018 vs
1.969 MHz at ss_cold's code 38). model_noise 3.4, 3.1 and 3.5 %. The fit of the cell's Gm(f) is good
(0.55 % and 0.11 deg at tt), so the plan's 8.4 and 10.1 % are not this netlist's. What is left is
most likely (a reading of the code, not a run) what the model drops: ``node_capacitance`` keeps
Im(Y_mm) only, so the input conductance of case 5 (a lead of up to 1.2 deg a node, a lower Q in both
biquads) is missing from the model's filter, which predicts a higher Q and cutoff. What the model
must learn: each node's conductance from the same impedance matrix (Re of Y_mm less the self-loading
cells' Gm, at the matrix's frequencies), or each cell's input admittance from the cell fixture (C_in
and G_in against f), carried into the node equations; and the CM injection of case 1 is not needed
for the DM model. Its test takes a known lossy node both ways. Shown by: the model bench at every
corner on the re-fitted netlist.

7. The tune bus at start-up: twice the gates
--------------------------------------------

At k = 2 each gm side copies 2·I_T and 2·I_T0 from references that stay as they are, so vtn and vtp
carry twice the gates (R19's 57 pF on vtn becomes about 114 pF). Startup bench at ff_hot, vtn and
vtp written: on C (code 9) every CM node is within 50 mV 1.53 us after the ramp (the locked row
holds), but vtn is within 5 mV (about 0.1 LSB) of its final value only after 23.0 us and vtp after
27.7 us; today's cell (F, code 5) reads 1.99, 15.4 and 18.5 us. The project's own start-up figure,
which R20 ends with the tune bus, then misses 20 us. Fix: the boost current of R20 sized for the
doubled gates, counted in case 2's power (it acts only at start-up and wake). Shown by: the startup
bench with the tune-bus condition at every corner.

8. The noise bench does not finish at k = 2
-------------------------------------------

The noise bench at ss_cold on B found its code (38) in five minutes on KLU, then did not finish its
.noise on the default solver within signoff's 30 minutes ("not measured"); the extracted k = 2 cell
has twice the fingers, as B has, and a check that cannot run fails. The row itself holds: the model
bench's own transistor .noise (B', one cell's devices) reads 0.205 mV at tt, 0.262 at ss_cold and
0.165 at ff_hot (row 0.8 mV), model within 3.1 to 3.5 %. Fix: time the noise bench on the k = 2
netlist at ss_cold before the layout work and make its .noise operating point fast (R14's fix was
KLU, which .noise cannot use); keep CI within its 30 minute aim with the model bench's growth. Shown
by: the noise bench at every corner, with its run time.

9. The planted faults after the change
--------------------------------------

- R_S at half its length (C, ff_hot): code 0 tunes to 2.1685 MHz, outside 1.94 to 2.06 MHz, so the
  cutoff row still catches it, by 0.11 MHz; the thd row does not (-40.08 dBc against -40), and the
  stretch stopband reads 43.7 dB. Case 3's fix lowers code 0's cutoff at ff_hot by one step for each
  LSB of I_T0 (0.052 MHz, the fault run's mean step): at 30 LSB about 2.06 MHz, at 31 about 2.01
  (hand), so the fault slips with the fix. It is re-run after case 3's fix and re-aimed (a larger
  slip, or another figure of the model); the design is not moved to catch it.
- C_C left out: the patch must take out the four MIMs on cs and tr (today it takes the two across
  the inputs and sources). Without them the lag reads -4.8 to -5.1 deg at k = 1 (the plan's scratch
  runs; not run here), far outside integrator_phase: held, after the re-cut.
- C1's halves not anti-parallel (layout): re-cut against the new bq_hq; not run here.

10. Cases that held
-------------------

- The moved C_C's lead (gm_cell, B): +0.17 deg tt, +0.42 ss_cold, -0.21 ff_hot; +0.44 at ss, -40 C,
  3.6 V; -0.28 at ff, 85 C, 3.0 V; -0.02 with ss and bcs passives; +0.37 with ff and wcs passives
  (today -1.49 to +1.45 deg). The spread is 0.72 deg against 2.94 today. codes_ok 64 everywhere but
  ff_rc_wcs (62, as today in ``doc/crossings.md``).
- Headroom at ss_cold 3.0 V, the gm_cell bench's best code 34 (hr, A): MCC and its 20u/1u part V_SD
  0.53 V against a vdss of 0.13, MTC 0.51 against 0.10, MCS 0.97 against 0.23, MTR 0.99 against
  0.19; M7 at 3u/3u V_DS 0.77 V at V_GS 1.12 V; the cascodes MPC1 and MPC2 V_SD 0.55 and 0.68 V.
  ff_hot at 3.6 V is wider (MCS 0.77 V against 0.29).
- THD at ff_hot (thd, B): -46.6 dBc (today -45.2; model -46.3); the cell's HD3 at 150 mV is -39.3
  dBc at ff_hot, as today.
- Cutoff spread (spread, B, code 31, 30 seeds): 0.96 % (today 1.14 %).
- Noise: case 8's figures, 0.262 mV at ss_cold.
- CM start-up (startup, B): 2.35 us at ss_cold, 1.53 at ff_hot.
- cmc balance at codes 0, best and 63 within 2 mV at each corner (gm_cell, B), so the trim's span is
  not used up by the code.
- Area (hand): the cell about 2.3 times today's 11,904 um² (the C_C is 5.2 pF a cell at k = 2, 52 pF
  of MIM for ten cells), ten cells about 0.27 mm², the integrating MIMs (about 73 pF once C_C's load
  is taken off) about 0.15 mm² at bq_hq's drawn density with its ring, bias and tdac 0.035, the cmfb
  0.004, the routing as today's: about 0.56 to 0.60 mm² against 0.65; the plan's 0.5 leaves out the
  MIM arrays' growth.
- The technique: the paper's C_C sits across R_S (its zero 1/(2·C_C·R_S), section 4); the plan's C_C
  is still each transconductor's phase-delay capacitor, as the specification lists it, but its lead
  is now C_S/(2·Gm), a ratio of capacitors. The datasheet's list of changes from the 180 nm original
  must carry the move and its reason (the lead's corner ratio).

What the design does about this review
--------------------------------------

Each case's fix as the design takes it; figures from scratch runs on the schematic (bench, corner;
"schematic" is the gm cell's schematic netlist with the change, no wire loads) until the drawn cells
replace them. No limit was eased.

1. CM loops. The trim stays at k times its first size (4u/2u, two fingers of the contract's 2u/2u)
   and the fixed path's extra current goes through a fixed sink MFS on vfn in tr (long, 12u). The
   loops are judged on the filter (cmloop) at every corner and at codes 0, best and 63; the
   cmfb_cell bench's stand-ins and node range follow the new node (its CM capacitance is now that
   of the next cells' C_C). With the trim at k x and a sink: cmloop, ss_cold, schematic: 80.3 to
   94.9 deg at the best code, 79.8 to 81.0 at codes 0 and 63.
2. Power. I_X is 10 uA a side at k = 2, not 12: its purpose is the pole of C_C's series 1/gm, which
   the split over cs and tr already doubles. Power is measured on the power bench with every cell
   at the re-fitted best code; the budget stays 11.4 mW at tt.
3. R17. I_T0 rises to 32 LSB (bias MFPS and its cascode 12.8u, from 11.2u), and every best code
   with it: tune, schematic, re-fitted MIMs: 30 at tt, 39 at ss_cold, 12 at ff_hot, 11 at ff_hot
   with iref 10 % high.
4. Offset. M3 at twice M7's area at the same W/L (17u/4.24u against 12u/3u) and the PMOS output
   mirrors at 12u/2u (the first W/L at four times the area; twice the length at the same width lost
   the CM balance at code 63 at ss_cold 3.0 V: headroom). fn stays at 12u length (twice the length
   gave 0.27 mV of the filter's 7.38 for a change of bias's vfn reference). Model bench, tt,
   schematic: 5.91 mV.
5. The node's load. The integrating MIMs are re-fitted: each node's total less the C_C loads of
   the cells it drives, read from the nodes' impedance matrix (model bench), then the tune bench's
   shape at every corner and crossing; on bq_hq, its drawn array on bq_hq_ac as before (R14).
6. The model learns each node's conductance from the same impedance matrix, and its test takes a
   known lossy node both ways.
7. The tune bus at start-up belongs to the power-down work (R20's boost current, and the project's
   start-up figure ended by the tune bus), which is the next item of the plan, after this one; the
   boost is sized there for the doubled gates.
8. The noise bench is timed on the extracted k = 2 cell at ss_cold and made to finish well inside
   its limit before the whole run.
9. The planted faults are re-cut against the new files (C_C's four MIMs out of schematic and
   layout) and the R_S fault re-run after the range's fix; if it slips, it is re-aimed, and the
   design is not moved to catch it.

The built design against R15 to R17 and R22
-------------------------------------------

What the plan above became, and the run that shows each finding's answer. Runs: ``.ci/run`` on a
clean clone of ee52b6f (``signoff run`` of each configuration, whole, every leaf cell and bq_hq
extracted; the same figures as c1ee6af's run but startup's), unless a line names another; the review table ``doc/review.md`` holds the same rows.

- R15 (offset held at half the power budget). Attempts 4 to 6 are in ``doc/failures.md``; the
  design is attempt 6, this plan (k = 2, C_C on cs and tr, the mirror group for offset). Offset
  bench, tt, code 32, 30 samples: 5.15 mV against 8 mV (aim 7 mV): met. Power bench, tt:
  11.66 mW, the row's 12 mW met, the plan's 11.4 mW budget missed by 0.26 mW (item 9 estimated
  about 10.9 mW; the difference was not split by block).
- R16 (phase and CM margins at their limits). gm_cell, extracted: +0.12° tt, +0.53° ss_cold,
  -0.52° ff_hot (aim ±1.2°); at the crossings -0.53° to +0.55° (``make crossings``,
  ``doc/crossings.md``). cmloop, every corner, best code: worst 81.2° (ss_cold, bq_lq n1); the
  replica (cmfb_cell, signoff/cmfb.toml): 84.5°, 83.8°, 84.9° (aim 60°). Item 1's loops at codes 0
  and 63 run outside CI since (``make cmloop-edges``): worst 82.4° tt, 81.0° ss_cold, 83.1°
  ff_hot (bq_lq n1 at code 0 each).
- R17 (the 2.0 MHz point near the bottom of the range at ff, hot). Tune bench: best codes 32 tt,
  40 ss_cold, 15 ff_hot, so at least 15 codes from either end at every corner (aim 10); at the
  crossings 40, 15, 18 and 40 (ss_cold_3v6, ff_hot_3v0, ss_rc_bcs, ff_rc_wcs). A scratch run of
  the tune bench at ff_hot with the reference at 9 uA (every drawn cell extracted, outside the
  project): best code 16, 1.997 MHz.
- R22 (area). Drawn: gm 31,078 um² (155.1 × 200.4 um), bq_hq 0.226 mm², bias and tdac
  0.035 mm² together (signoff's area figures). lp1 and bq_lq are not drawn yet; by hand from the
  drawn cells about 0.57 mm² of cells before the top's routing, against the 0.65 mm² budget.
