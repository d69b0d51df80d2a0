# Interfaces between the leaf cells

The leaf cells meet on gate voltages and on a few currents. A gate voltage means a current only
together with the device that reads it, so each bus line names its reference device: a consumer that
copies the line 1:1 uses that device (same w, l, ng, same source rail); a ratio is a width ratio
at the same l. Ports are in the order of the architecture.

| Line | Made by | Kind | Reference device | Current in the reference |
|---|---|---|---|---|
| iref | bench | 10 uA into the `bias` pin (sinks to a diode in bias) | — | 10 uA |
| iunit | bias | current that `bias` sinks out of the `tdac` pin | tdac's own input diode | 5 uA |
| vtn | tdac | NMOS gate, source at vss | sg13_hv_nmos w=32u l=24u ng=2 (tdac MN1; the gm's tn is two of it, 64u/24u ng=4) | I_T = code x 0.5 uA; each gm side takes 2·I_T |
| vtp | tdac | PMOS gate, source at vdd | sg13_hv_pmos w=12u l=12u ng=2 (tdac MP6; the gm's tp is two of it) | I_T = code x 0.5 uA; each gm side takes 2·I_T |
| vfn | bias | NMOS gate, source at vss | sg13_hv_nmos w=16u l=12u ng=2 (bias MDFN; the gm's fn is two of it, and its fixed CM sink MFS 4.2u/12u a quarter) | I_T0 = 16 uA (32 LSB); each gm side takes 2·I_T0 in fn and about 4.2 uA in MFS |
| vfp | bias | PMOS gate, source at vdd | sg13_hv_pmos w=12u l=12u ng=2 (bias MDFP; the gm's fp is two of it) | I_T0 = 16 uA; each gm side takes 2·I_T0 |
| vbn | bias | NMOS gate, source at vss | sg13_hv_nmos w=4u l=4u | 5 uA |
| vbp | bias | PMOS gate, source at vdd: the gm tails (48u/3u, 30 uA) and CM sources (32u/6u, about 10 uA: at twice the reference's L not an exact copy, the CM trim takes up the difference) | sg13_hv_pmos w=8u l=3u | 5 uA |
| vcp | bias | PMOS cascode gate: the gm's output-mirror cascodes (24u/1u) and CM-source cascodes (40u/1u) | sg13_hv_pmos w=4u l=1u on a 20u/1u diode from vdd | 5 uA |
| vcn | bias | NMOS cascode gate: the gm's M7/M7' cascodes (16u/2u) and trim-path cascodes (40u/1u); bias's own iunit and I_T0 cascodes | sg13_hv_nmos w=2u l=2u on a 10u/1u diode at vss | 5 uA |
| vcm | bias | VDD/2 from an rppd divider; drives gates only | — | no DC load |
| cmc (gm) / ctl (cmfb) | cmfb | NMOS gate, source at vss, of the gm's cascoded CM trim devices | sg13_hv_nmos w=2u l=2u (the gm's trim is two of it, 4u/2u ng=2) | about 6 uA a trim at balance (cmc near 0.81 V at tt); one cmfb drives up to 3 gm cells (6 trim devices) |

Tuning: I_LSB = 0.5 uA, I_T = code x I_LSB (0 to 31.5 uA), I_T0 = 32 x I_LSB = 16 uA; each gm side
copies both at 2:1 (the cell at k = 2), so the mirror is balanced (a_i = 1) near code 32.

The four tune references are drawn with the gm's finger, two fingers of the same W and L, and each
gm copy is four of them: the copy error is then the V_DS difference alone (the tdac_cell bench with
its measured copies and loads of the gm's size; at 1:1 copies, the cell at k = 1, it read 0.5 % or
less over codes and corners, schematic and extracted, tt/ss_cold/ff_hot). With one-finger references the gm's copies read +0.3 to +0.8 % (tp, fp),
-1.1 to -1.9 % (fn) and 0 to +4.6 % (tn, then 16u/12u against 32u/24u) against them (finger width
and L; a reference diode and a copy at 0.5, 14 and 31.5 uA, drain at 1.1 V, the three corners).

Sign of the transconductor: `gm` is inverting. With vd = v(inp) - v(inn), the current into the
node on `outp` is -Gm·vd and the current into the node on `outn` is +Gm·vd, with Gm = 2·a_i/R_S'
(R_S' = R_S + 2/gm1). A floating capacitor C between the two output nodes then integrates with
unity-gain frequency Gm/C (2 pF grounded a side counts as 1 pF floating).

## The sections and the levels above the cells

The gm cell is inverting, so a cell whose inputs are crossed passes the signal with its sign kept.
Each integrating capacitor is floating across its node pair, split into two anti-parallel halves
so that each node carries one bottom plate. Every section's DC gain is +1.

| Level | Cells | Transfer | CM loops (cmfb ctl → the cmc of the gm cells on that node) |
|---|---|---|---|
| `lp1` | Gm1 in → n (crossed), Gm2 n → n (straight, its own load), C across n | H(s) = Gm/(sC + Gm) | one: node n, two gm outputs |
| `bq_hq` | Gm1 in → n1 (crossed), Gm2 n1 → n1, Gm3 n1 → n2 (crossed), Gm4 n2 → n1 (straight) | H(s) = Gm²/(s²C1C2 + sGmC2 + Gm²): ω0 = Gm/√(C1C2), Q = √(C1/C2) = 1.620 | n1 (three gm outputs) and n2 (the section's output, one) |
| `bq_lq` | as `bq_hq` | Q = 0.618 | n1 and n2, the filter's output with its 2 pF a side (1 pF differential, counted at half against the floating C2) |
| `lpf5` | bias, tdac, lp1, bq_hq, bq_lq | the fifth-order Butterworth low-pass | every loop open between cmoK and cmiK: 1 lp1 n, 2 bq_hq n1, 3 bq_hq n2, 4 bq_lq n1, 5 bq_lq n2 |
| `snelltune` | lpf5 with every cmoK tied to cmiK | the IP | closed |

Ports of the levels: `lp1` inp inn outp outn cmo cmi vtp vtn vfp vfn vbp vcp vcn vbn vcm vdd vss;
`bq_hq` and `bq_lq` inp inn outp outn cmo1 cmi1 cmo2 cmi2 (bias bus) vdd vss; `lpf5` inp inn outp
outn d5..d0 iref vcm cmo1..cmo5 cmi1..cmi5 vdd vss; `snelltune` inp inn outp outn d5..d0 iref vcm
vdd vss.
