.subckt bq_hq inp inn outp outn cmo1 cmi1 cmo2 cmi2 vtp vtn vfp vfn vbp vcp vcn vbn vcm vdd vss
xg1 inn inp n1p n1n cmi1 vtp vtn vfp vfn vbp vcp vcn vdd vss gm
xg2 n1p n1n n1p n1n cmi1 vtp vtn vfp vfn vbp vcp vcn vdd vss gm
xg4 outp outn n1p n1n cmi1 vtp vtn vfp vfn vbp vcp vcn vdd vss gm
xg3 n1n n1p outp outn cmi2 vtp vtn vfp vfn vbp vcp vcn vdd vss gm
xcm1 n1p n1n vcm cmo1 vbn vdd vss cmfb
xcm2 outp outn vcm cmo2 vbn vdd vss cmfb
* C1: node total 23.6 pF, C2: 9.0 pF at k = 2 (totals in the ratio 21:8, Q = 1.620); MIM = total less
* the node's gates, wiring (half of each per-side part) and the driven cells' C_C loads (0.75 pF a gm
* input, from the nodes' impedance matrix): 47 and 13 units of 11.86u a half at first. Set again on
* the drawn section (bq_hq_ac, extracted): the drawn gm's C_C (1.55 pF) loads and leads the nodes
* more, and 47/13 read Q 1.480 at tt; one array of an 11.94u unit, 50 a C1 half and 10 a C2 half,
* in anti-parallel halves. The units of one half share one mismatch draw here (m); the extracted
* netlist has one a unit.
xc1a n1p n1n cap_cmim w=11.94u l=11.94u m=50
xc1b n1n n1p cap_cmim w=11.94u l=11.94u m=50
xc2a outp outn cap_cmim w=11.94u l=11.94u m=10
xc2b outn outp cap_cmim w=11.94u l=11.94u m=10
.ends bq_hq
