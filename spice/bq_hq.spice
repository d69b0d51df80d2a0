.subckt bq_hq inp inn outp outn cmo1 cmi1 cmo2 cmi2 vtp vtn vfp vfn vbp vcp vcn vbn vcm vdd vss
xg1 inn inp n1p n1n cmi1 vtp vtn vfp vfn vbp vcp vcn vdd vss gm
xg2 n1p n1n n1p n1n cmi1 vtp vtn vfp vfn vbp vcp vcn vdd vss gm
xg4 outp outn n1p n1n cmi1 vtp vtn vfp vfn vbp vcp vcn vdd vss gm
xg3 n1n n1p outp outn cmi2 vtp vtn vfp vfn vbp vcp vcn vdd vss gm
xcm1 n1p n1n vcm cmo1 vbn vdd vss cmfb
xcm2 outp outn vcm cmo2 vbn vdd vss cmfb
* C1: node total 11.82 pF, C2: 4.51 pF (totals in the ratio 21:8, Q = 1.620); MIM = total less the
* node's gates and wiring (half of each per-side part). Drawn (layout/bq_hq.tcl) as one array of an
* 11.86u unit, 25 a C1 half and 8 a C2 half, in anti-parallel halves; the unit is set so that the
* extracted section's f0 matches the first cut's at the same code (bq_hq_ac, tt). The units of one
* half share one mismatch draw here (m); the extracted netlist has one a unit.
xc1a n1p n1n cap_cmim w=11.86u l=11.86u m=25
xc1b n1n n1p cap_cmim w=11.86u l=11.86u m=25
xc2a outp outn cap_cmim w=11.86u l=11.86u m=8
xc2b outn outp cap_cmim w=11.86u l=11.86u m=8
.ends bq_hq
