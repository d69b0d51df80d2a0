.subckt bq_lq inp inn outp outn cmo1 cmi1 cmo2 cmi2 vtp vtn vfp vfn vbp vcp vcn vbn vcm vdd vss
xg1 inn inp n1p n1n cmi1 vtp vtn vfp vfn vbp vcp vcn vdd vss gm
xg2 n1p n1n n1p n1n cmi1 vtp vtn vfp vfn vbp vcp vcn vdd vss gm
xg4 outp outn n1p n1n cmi1 vtp vtn vfp vfn vbp vcp vcn vdd vss gm
xg3 n1n n1p outp outn cmi2 vtp vtn vfp vfn vbp vcp vcn vdd vss gm
xcm1 n1p n1n vcm cmo1 vbn vdd vss cmfb
xcm2 outp outn vcm cmo2 vbn vdd vss cmfb
* C1: node total 9.0 pF, C2: 23.6 pF at k = 2 (totals in the ratio 8:21, Q = 0.618); MIM = total less
* the node's gates, wire loads (half of each per-side part) and the driven cells' C_C loads (taken as
* 0.75 pF a gm input; none on the output); anti-parallel halves. The nodes' impedance matrix reads
* the totals back as 9.51 and 21.77 pF (model bench, tt): f0 and Q are within the shape row (passband
* peaking 0.17 to 0.25 dB, tune bench at the three corners), and the tuner takes up f0.
xc1a n1p n1n cap_cmim w=45.1u l=45.1u
xc1b n1n n1p cap_cmim w=45.1u l=45.1u
xc2a outp outn cap_cmim w=79.7u l=79.7u
xc2b outn outp cap_cmim w=79.7u l=79.7u
* estimated wire loads: n1 joins four cells and the C1 pair (about 80 um, 20 fF) plus a 2030 um2
* bottom plate (45.1u square, about 12 fF); n2 joins three cells and the C2 pair (about 60 um,
* 15 fF) plus a 6350 um2 bottom plate (79.7u square, about 37 fF)
xw1p n1p vss cparasitic c=32f
xw1n n1n vss cparasitic c=32f
xw2p outp vss cparasitic c=52f
xw2n outn vss cparasitic c=52f
xwcm1 cmi1 vss cparasitic c=5f
xwcm2 cmi2 vss cparasitic c=5f
.ends bq_lq
