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
